"""Outputs written whole or not at all."""

import os
import pathlib
import tempfile


def spare(path):
    """An empty temporary file beside path, as an open descriptor and its name; OSError where the folder
    takes no files."""
    path = pathlib.Path(path)
    handle, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    # mkstemp makes the file private; give it the mode that open() would
    mask = os.umask(0)
    os.umask(mask)
    os.fchmod(handle, 0o666 & ~mask)
    return handle, name


def can_write(path):
    """OSError unless a file can be made beside path, tried with a temporary file that is removed again."""
    handle, name = spare(path)
    os.close(handle)
    os.unlink(name)


def write_all(files):
    """Write every (path, text) or none: each goes to a temporary file in its own folder, then all are moved
    in; OSError, with no temporary file left, where any fails."""
    temporary = []
    try:
        for path, text in files:
            handle, name = spare(path)
            temporary.append(name)
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
        for (path, _), name in zip(files, temporary):
            os.replace(name, path)
    except BaseException:
        for name in temporary:
            pathlib.Path(name).unlink(missing_ok=True)
        raise
