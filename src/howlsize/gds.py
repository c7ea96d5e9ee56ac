# ------------------------------------------------------------------------------
# gds.py : the one top cell of a built GDS
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db


def read_top(gds_path, error):
    """The layout of a GDS and its one top cell; a missing, unreadable or many-topped file raises error."""
    path = Path(gds_path)
    if not path.is_file():
        raise error(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path.name}: KLayout can't read it: {str(failure).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path.name}: {len(tops)} top cells, not one")
    return layout, tops[0]
