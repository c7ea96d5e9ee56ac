# ------------------------------------------------------------------------------
# __init__.py : howlsize package
# ------------------------------------------------------------------------------

from pathlib import Path

__version__ = "0.1.0"

ROOT = Path(__file__).resolve().parents[2]
PENDING_FILE = ROOT / "signoff" / "pending"


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def pending_keys(prefix, pending=PENDING_FILE):
    """Keys of the open-items list that start with a prefix; an unreadable list raises OSError."""
    lines = Path(pending).read_text().splitlines()
    return sorted(line.split()[0] for line in lines if line.startswith(prefix))
