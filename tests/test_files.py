import os
import stat

import pytest

from prista import files


def test_every_file_written(tmp_path):
    first, second = tmp_path / "a.txt", tmp_path / "b.txt"
    files.write_all([(first, "one\n"), (second, "two\n")])
    assert first.read_text() == "one\n" and second.read_text() == "two\n"
    mask = os.umask(0)
    os.umask(mask)
    assert stat.S_IMODE(first.stat().st_mode) == 0o666 & ~mask
    assert sorted(path.name for path in tmp_path.iterdir()) == ["a.txt", "b.txt"]


def test_none_written_when_one_fails(tmp_path):
    # the second file's folder is missing, so the first must not land either
    first = tmp_path / "a.txt"
    first.write_text("old\n")
    with pytest.raises(OSError):
        files.write_all([(first, "new\n"), (tmp_path / "none" / "b.txt", "two\n")])
    assert first.read_text() == "old\n"
    assert [path.name for path in tmp_path.iterdir()] == ["a.txt"]


def test_can_write(tmp_path):
    files.can_write(tmp_path / "a.txt")
    assert list(tmp_path.iterdir()) == []
    with pytest.raises(OSError):
        files.can_write(tmp_path / "none" / "a.txt")
    with pytest.raises(OSError):
        files.can_write("/proc/prista.txt")
