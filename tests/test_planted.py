"""The planted-bug patches (tests/cases/bugs/): each says it is a deliberate test bug and still
applies to the package as it is; one that no longer applies fails the test that uses it."""
from pathlib import Path

import pytest

import planted

PATCHES = sorted(p.name for p in planted.BUGS.glob("*.patch"))


def test_there_are_planted_bugs():
    assert PATCHES, f"no patches in {planted.BUGS}"


@pytest.mark.parametrize("name", PATCHES)
def test_each_patch_is_marked_and_applies(name, tmp_path):
    copy = planted.patched_copy(name, tmp_path)
    assert (copy / "pinch_shift").is_dir()
    assert "deliberate test bug" in (planted.BUGS / name).read_text().lower()


def test_a_patch_that_no_longer_applies_fails(tmp_path):
    text = (planted.BUGS / PATCHES[0]).read_text()
    stale = tmp_path / "stale.patch"
    # the context no longer matches the code: the patch cannot apply
    stale.write_text(text.replace("\n     last = None\n", "\n     first = None\n", 1))
    assert stale.read_text() != text
    with pytest.raises(pytest.fail.Exception, match="no longer applies"):
        planted.patched_copy(stale, tmp_path / "copy")


def test_an_unmarked_patch_is_refused(tmp_path):
    text = (planted.BUGS / PATCHES[0]).read_text()
    bare = tmp_path / "bare.patch"
    bare.write_text(text.split("\n\n", 1)[1])
    with pytest.raises(AssertionError, match="test bug"):
        planted.patched_copy(bare, tmp_path / "copy")
