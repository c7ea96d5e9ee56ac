# ------------------------------------------------------------------------------
# test_signed_off_band.py : the extracted upper mode of each sign-off against the plan's band
# ------------------------------------------------------------------------------
# The sizer holds the extracted view's f0 in the band of kits/KIT.toml [size]
# f0_band_ghz at every corner with the typical MIM, so the low MIM of the ff_cold
# corner is not in that judgement. These tests read the f0 of each smallsignal
# run of the last sign-off, which `make test` runs first.

import re
from pathlib import Path

import pytest

from howlsize.kits import load_kit

ROOT = Path(__file__).resolve().parents[1]


def signed_off_f0(kit_name):
    folder = ROOT / "build" / "signoff" / f"lcosc_{kit_name}" / "spec" / "smallsignal"
    runs = sorted(path for path in folder.glob("*") if path.is_dir() and "sample" not in path.name) \
        if folder.is_dir() else []
    if not runs:
        raise FileNotFoundError(f"no smallsignal corner runs in {folder}; run make signoff KIT={kit_name}")
    found = {}
    for run in runs:
        log = run / "post.log"
        match = re.search(r"^f0_ghz = (\S+)$", log.read_text(), re.MULTILINE) if log.is_file() else None
        if match is None:
            raise ValueError(f"{log}: no f0_ghz line")
        found[run.name] = float(match.group(1))
    return found


@pytest.fixture(params=["sky130", "sg13g2"])
def band_and_f0(request):
    low, high = load_kit(request.param)["size"]["f0_band_ghz"]
    return request.param, low, high, signed_off_f0(request.param)


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as howlsize:tests:size/band_at_the_mim_corner")
def test_every_signed_off_f0_lies_in_the_band(band_and_f0):
    kit, low, high, found = band_and_f0
    outside = {run: f0 for run, f0 in found.items() if not low <= f0 <= high}
    print(f"\n{kit}: f0 {min(found.values()):.4f} to {max(found.values()):.4f} GHz against {low} to {high} GHz")
    assert not outside, f"{kit}: outside {low} to {high} GHz: {outside}"


def test_a_missing_signoff_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError, match="no smallsignal corner runs"):
        signed_off_f0("sky130")


def test_a_run_without_its_f0_line_fails(monkeypatch, tmp_path):
    run = tmp_path / "build" / "signoff" / "lcosc_sky130" / "spec" / "smallsignal" / "tt_csens_5.838p"
    run.mkdir(parents=True)
    (run / "post.log").write_text("gneg_ms = 6.5\n")
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    with pytest.raises(ValueError, match="no f0_ghz line"):
        signed_off_f0("sky130")
