"""Shared test helpers: a test that needs the kit and finds none fails with 'nokit'."""
import os
import shutil
from pathlib import Path

import pytest


def need_kit(*tools):
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        pytest.fail("nokit: $PDK_ROOT does not hold ihp-sg13g2", pytrace=False)
    for t in tools:
        if shutil.which(t) is None:
            pytest.fail(f"nokit: {t} not on PATH", pytrace=False)


def listed_miss(row_id: str, test: str) -> bool:
    """A test case that fails stays in, as a SHORTFALLS.md row: True when the row ``row_id``
    stands and names ``test`` (so the case is a listed miss, not a pass)."""
    rows = [l for l in (Path(__file__).resolve().parents[1] / "SHORTFALLS.md").read_text()
            .splitlines() if l.startswith(f"| {row_id} |")]
    return bool(rows) and test in rows[0]



def unlisted(problems, row_id: str, test: str, text: str | None = None) -> list[str]:
    """What a comparison found that SHORTFALLS.md does not list as a miss of ``test``.  The row
    ``row_id`` says "`test`: `key`, `key` ...; `other test`: ..." where a key is a problem's
    words before its first ': '.  A key listed for ``test`` that the comparison no longer finds
    is returned too: a row may not name something that now agrees."""
    import re
    if text is None:
        text = (Path(__file__).resolve().parents[1] / "SHORTFALLS.md").read_text()
    rows = [l for l in text.splitlines() if l.startswith(f"| {row_id} |")]
    listed = set()
    for part in (rows[0] if rows else "").split(";"):
        if f"`{test}`:" in part:
            listed |= set(re.findall(r"`([^`]+)`", part.split(f"`{test}`:", 1)[1]))
    found = {p.split(": ", 1)[0]: p for p in problems}
    return ([p for k, p in found.items() if k not in listed]
            + [f"{k}: listed in SHORTFALLS.md {row_id} as a miss of {test}, but no longer found"
               for k in sorted(listed - set(found))])
