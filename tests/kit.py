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
