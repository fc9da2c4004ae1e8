# ==============================================================================
# files.py    Writes a file whole or not at all
# ==============================================================================

import os
import tempfile
from pathlib import Path


def write_atomic(path, data):
    """Writes text or bytes to a temporary file beside path and renames it over path.

    A failed write leaves the old file as it was. The new file takes the
    permissions that the umask gives, as open() would, not the 0600 of mkstemp.
    """
    path = Path(path)
    if not path.parent.is_dir():
        raise FileNotFoundError(f"the output folder {path.parent} does not exist")
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w" if isinstance(data, str) else "wb") as stream:
            stream.write(data)
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise
