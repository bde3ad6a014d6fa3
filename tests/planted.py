"""Planted bugs: a patch from tests/cases/bugs/ applied to a copy of the package, never a switch
in the product.  Each patch says in its first lines that it is a deliberate test bug.

A patch that no longer applies (the code it damages has moved) is a failure of the test that
uses it, never a pass or a skip: the test then proves nothing until the patch is brought up to
date."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUGS = ROOT / "tests" / "cases" / "bugs"


def patched_copy(name: str | Path, dest: Path) -> Path:
    """A copy of pinch_shift/ under ``dest`` with the planted bug ``name`` (a file of
    tests/cases/bugs/, or a path) applied; returns the folder to put first on PYTHONPATH."""
    patch = BUGS / name
    head = patch.read_text().splitlines()[0]
    assert head.startswith("DELIBERATE TEST BUG"), f"{patch}: first line must say it is a test bug"
    shutil.copytree(ROOT / "pinch_shift", dest / "pinch_shift",
                    ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=dest,
                       capture_output=True, text=True)
    if r.returncode != 0:
        pytest.fail(f"planted bug {name} no longer applies: {r.stderr.strip()}", pytrace=False)
    return dest


def run_patched(copy: Path, code: str) -> subprocess.CompletedProcess:
    """Run ``code`` in a fresh interpreter that imports pinch_shift from ``copy`` (checked:
    the test fails if the installed package was imported instead)."""
    env = dict(os.environ, PYTHONPATH=str(copy) + os.pathsep + os.environ.get("PYTHONPATH", ""))
    guard = (f"import pinch_shift, pathlib\n"
             f"assert pathlib.Path(pinch_shift.__file__).resolve().is_relative_to("
             f"pathlib.Path({str(copy)!r}).resolve()), pinch_shift.__file__\n")
    # run from the copy: '-c' puts the working folder first on sys.path, and the project's own
    # folder holds the unpatched package
    return subprocess.run([sys.executable, "-c", guard + code], env=env, cwd=copy,
                          capture_output=True, text=True)
