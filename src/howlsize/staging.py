# ------------------------------------------------------------------------------
# staging.py : builds made beside their targets, then moved in
# ------------------------------------------------------------------------------

import os
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path


@contextmanager
def staging(target):
    """A fresh folder beside target, on the same file system, removed when the block ends."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f".{target.name}.", suffix=".partial", dir=target.parent))
    try:
        yield folder
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def place_file(staged, target):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    os.replace(staged, target)
    return target


def place_folder(staged, target):
    """The finished folder takes the place of target; the old one is removed only once the new one stands."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    old = None
    if target.exists():
        old = Path(tempfile.mkdtemp(prefix=f".{target.name}.", suffix=".old", dir=target.parent))
        os.replace(target, old / target.name)
    os.replace(staged, target)
    if old:
        shutil.rmtree(old, ignore_errors=True)
    return target


def write_text(path, text):
    """Write path whole or not at all: the text goes to a file beside it, which then replaces it."""
    path = Path(path)
    with staging(path) as folder:
        staged = folder / path.name
        staged.write_text(text)
        return place_file(staged, path)
