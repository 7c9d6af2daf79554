from pathlib import Path

import pytest

from rubiq import fit as fitting
from rubiq.cli import main
from rubiq.corners import fit_corners
from rubiq.fit import fit_inputs, read_manifest, write_manifest
from rubiq.hold import HOLD_TEMPS, hold_fit_corners

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff" / "gmc_biquad.limits.toml"
CBPF3 = ROOT / "signoff" / "cbpf3.limits.toml"
KIT = "ihp-sg13g2"


@pytest.fixture
def fitted(monkeypatch):
    """The corners and units each fit was asked for, with no simulation run."""
    calls = []

    def record(corners, units, out, work, samples, jobs):
        calls.append(([c.name for c in corners], list(units)))
        return []

    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    monkeypatch.setattr(fitting, "fit_all", record)
    return calls


def fit(tmp_path, *options):
    return main(["fit", "--out", str(tmp_path / "fit"), "--work", str(tmp_path / "work"), *options])


# CORNER SETS

def test_biquad_fit_is_unchanged(fitted, tmp_path):
    assert fit(tmp_path) == 0
    ((corners, units),) = fitted
    assert corners == [c.name for c in fit_corners(LIMITS) + hold_fit_corners(LIMITS)]
    assert "ff_hot_floor" in corners and len(corners) == 45
    assert units == [(0.3, 0.6, 0.25)]


def test_biquad_fit_made_before_is_reused(fitted, tmp_path, capsys):
    folder = tmp_path / "fit"
    folder.mkdir()
    corners = fit_corners(LIMITS) + hold_fit_corners(LIMITS)
    for corner in corners:
        (folder / f"{corner.name}.json").write_text("{}")
    write_manifest(folder, fit_inputs(corners, [(0.3, 0.6, 0.25)], 30, KIT))
    assert fit(tmp_path) == 0
    assert fitted == []
    assert "reused" in capsys.readouterr().out


def test_cbpf3_fit_takes_its_own_corners_and_units(fitted, tmp_path):
    assert fit(tmp_path, "--limits", str(CBPF3), "--units", "0.5/1/3", "0.3/0.6/2", "0.3/0.6/2.0") == 0
    ((corners, units),) = fitted
    temps = [f"{'m' if t < 0 else ''}{abs(t):g}".replace(".", "p") for t in HOLD_TEMPS]
    hold = [f"hold_{base}_{t}" for base in ("tt_typ", "ss_wcs", "ff_bcs", "sf_typ", "fs_typ") for t in temps]
    assert corners == ["tt", "ss_cold", "ff_hot", "ss_hot", "sf", "fs"] + hold
    assert units == [(0.3, 0.6, 2.0), (0.5, 1.0, 3.0)]
    made = read_manifest(tmp_path / "fit")["inputs"]
    assert made["corners"]["ss_cold"] == {"process": "ss", "temp": -40.0, "cap": "wcs", "res": "wcs", "vdd": 1.32}
    assert made["units"] == [{"wn": 0.3, "wp": 0.6, "length": 2.0}, {"wn": 0.5, "wp": 1.0, "length": 3.0}]


def test_cbpf3_named_corner_and_hold_only(fitted, tmp_path):
    assert fit(tmp_path, "ss_hot", "--limits", str(CBPF3), "--units", "0.3/0.6/2") == 0
    assert fit(tmp_path, "--limits", str(CBPF3), "--units", "0.3/0.6/2", "--hold-only") == 0
    assert fitted[0][0] == ["ss_hot"]
    assert len(fitted[1][0]) == 35 and all(name.startswith("hold_") for name in fitted[1][0])


def test_crossing_corner_is_not_in_cbpf3(fitted, tmp_path, capsys):
    assert fit(tmp_path, "ff_hot_floor", "--limits", str(CBPF3), "--units", "0.3/0.6/2") == 2
    assert "'ff_hot_floor' is not in" in capsys.readouterr().err
    assert fitted == []


# REFUSALS

@pytest.mark.parametrize("entry, message", [
    ("0.3/0.6", "not a unit of wn/wp/length"),
    ("0.3/0.6/2/4", "not a unit of wn/wp/length"),
    ("0.3-0.6-2", "not a unit of wn/wp/length"),
    ("0.3/wide/2", "not a unit of wn/wp/length"),
    ("0.3/0.6/nan", "not a number"),
    ("0.3/0.6/-2", "under the least"),
    ("0.25/0.6/2", "under the least"),
    ("0.3/0.6/2.001", "off the 5 nm grid"),
])
def test_garbled_unit_is_refused(fitted, tmp_path, capsys, entry, message):
    assert fit(tmp_path, "--limits", str(CBPF3), "--units", "0.3/0.6/2", entry) == 2
    error = capsys.readouterr().err
    assert f"--units '{entry}'" in error and message in error
    assert fitted == []


@pytest.mark.parametrize("options, message", [
    (["--units"], "--units names no unit"),
    (["--units", "0.3/0.6/2", "--lengths", "3"], "cannot go with --units"),
    (["--units", "0.3/0.6/2", "--widths", "0.5"], "cannot go with --units"),
])
def test_units_without_a_unit_or_with_design_options_are_refused(fitted, tmp_path, capsys, options, message):
    assert fit(tmp_path, "--limits", str(CBPF3), *options) == 2
    assert message in capsys.readouterr().err
    assert fitted == []


@pytest.mark.parametrize("limits, message", [
    (CASES / "limits_nokit.toml", "no such file"),
    (CASES / "limits_garbled.toml", "not valid TOML"),
    (CASES / "limits_no_corners.toml", "no [[corner]] entries"),
    (CASES, "cannot be read"),
    (CASES / "iip3_polynomial.spice", "not valid TOML"),
    (CASES / "limits_not_utf8.toml", "not valid TOML"),
])
def test_unreadable_limits_are_refused(fitted, tmp_path, capsys, limits, message):
    assert fit(tmp_path, "--limits", str(limits), "--units", "0.3/0.6/2") == 2
    assert message in capsys.readouterr().err
    assert fitted == []
