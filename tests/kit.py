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
