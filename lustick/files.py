# ==============================================================================
# lustick/files.py : generated files take their name only when whole
# ==============================================================================

import os
import tempfile
from contextlib import contextmanager
from pathlib import Path

FILE_MODE = 0o644


@contextmanager
def replacing(path):
    """Yield a temporary path beside PATH, renamed to PATH once the block ends cleanly."""
    path = Path(path)
    try:
        handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    except OSError as error:
        raise OSError(error.errno, error.strerror, str(path)) from None
    os.close(handle)
    try:
        yield temporary
        # mkstemp makes the file private; open it up before it takes the real name
        os.chmod(temporary, FILE_MODE)
        os.replace(temporary, path)
    except OSError as error:
        Path(temporary).unlink(missing_ok=True)
        # the temporary name means nothing to the caller
        if error.filename == temporary:
            raise OSError(error.errno, error.strerror, str(path)) from None
        raise
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def write_text(path, text, encoding="utf-8"):
    with replacing(path) as temporary:
        with open(temporary, "w", encoding=encoding, newline="\n") as stream:
            stream.write(text)


def identity(path):
    """Device and inode of an existing file, else its resolved name.

    Two spellings of one file, through ./, .. or a symlink, give the same value.
    """
    try:
        status = os.stat(path)
    except OSError:
        return os.path.realpath(path)
    return status.st_dev, status.st_ino
