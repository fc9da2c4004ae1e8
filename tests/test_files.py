# ==============================================================================
# test_files.py    Whole-or-nothing writes of netlists, tables and layouts
# ==============================================================================

import os

import pytest

from alymixsizer.files import write_atomic


@pytest.mark.parametrize("data", ["netlist\n", b"\x00gds\xff"])
def test_text_and_bytes_arrive_whole(tmp_path, data):
    target = tmp_path / "cell"
    target.write_text("old")
    write_atomic(target, data)
    assert (target.read_text() if isinstance(data, str) else target.read_bytes()) == data
    assert [path.name for path in tmp_path.iterdir()] == ["cell"]


@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o077, 0o600)])
def test_permissions_follow_the_umask(tmp_path, mask, mode):
    old = os.umask(mask)
    try:
        write_atomic(tmp_path / "cell", "x")
    finally:
        os.umask(old)
    assert (tmp_path / "cell").stat().st_mode & 0o777 == mode


def test_a_failed_write_keeps_the_old_file_and_leaves_no_temporary(tmp_path):
    target = tmp_path / "cell"
    target.write_text("old")
    with pytest.raises(TypeError):
        write_atomic(target, 12)
    assert target.read_text() == "old"
    assert [path.name for path in tmp_path.iterdir()] == ["cell"]


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="output folder .* does not exist"):
        write_atomic(tmp_path / "absent" / "cell", "x")
