"""Atomic file writes."""

import os
import tempfile
from pathlib import Path


def write_atomic(path, text):
    """Write text to a temporary file beside path, then rename it over path. A failed run then leaves the
    last good output whole."""
    replace_atomic(path, lambda f: f.write(text.encode("utf-8")))


def replace_atomic(path, write):
    """Call write on a binary temporary file beside path, then rename it over path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(fd, "wb") as f:
            write(f)
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
