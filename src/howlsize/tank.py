# ------------------------------------------------------------------------------
# tank.py : the reference tank's lumped values
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

from . import ROOT

TANK_FILE = ROOT / "tank" / "reference_tank.toml"


class TankError(Exception):
    pass


def load_tank(path=TANK_FILE):
    path = Path(path)
    if not path.is_file():
        raise TankError(f"no tank file {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TankError(f"{path.name}: not valid TOML: {error}") from None
