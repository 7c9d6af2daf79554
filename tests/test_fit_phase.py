import math
from pathlib import Path

import numpy as np
import pytest

from rubiq.corners import find_corner
from rubiq.fit import FINGERS, VDD_GRID, Fit, FitError, _device_tables, _trip_tables, unit_key
from rubiq.spice import run_ngspice, um

ROOT = Path(__file__).parent.parent
CORNER = find_corner("tt", ROOT / "signoff" / "cbpf3.limits.toml")
VDD = 1.05
FREQUENCY = 2e6
SHORT, LONG, LONGEST = (0.3, 0.6, 2.0), (0.3, 0.6, 4.0), (0.3, 0.6, 10.0)
UNITS = [SHORT, LONG, LONGEST]


@pytest.fixture(scope="module")
def fit(tmp_path_factory, kit):
    """Device and trip tables of the test units at tt, without the caps and mismatch of a whole fit."""
    folder = tmp_path_factory.mktemp("phase")
    tables = _device_tables(CORNER, UNITS, folder / "dc", kit)
    trip = _trip_tables(CORNER, UNITS, tables, folder / "trip", kit)
    data = {"corner": {"name": CORNER.name, "cap": CORNER.cap}, "devices": tables, "trip": trip}
    return Fit(data, folder / "tt.json")


def measured_lag(folder, kit, unit, vdd=VDD, frequency=FREQUENCY):
    """Lag of one inverter's output current behind its input at the trip point that ngspice finds for it."""
    wn, wp, length = unit
    size = f"l={um(length)} ng={FINGERS}"
    devices = [f"XN o i 0 0 sg13_lv_nmos w={um(FINGERS * wn)} {size}",
               f"XP o i vdd vdd sg13_lv_pmos w={um(FINGERS * wp)} {size}"]
    header = [*CORNER.model_lines(), f"Vdd vdd 0 {vdd}"]

    # trip point with the output tied to the input
    log = run_ngspice("\n".join(["* trip point", *header, "Vt i o 0", *devices, ".control", "op",
                                 'echo "trip $&v(i)"', ".endc", ".end"]) + "\n", folder / "op", "op", kit=kit)
    trip = float(next(line.split()[1] for line in log.splitlines() if line.startswith("trip ")))

    # output held at the trip point, input driven around it
    log = run_ngspice("\n".join(["* transadmittance", *header, f"Vi i 0 dc {trip:.6f} ac 1", f"Vo o 0 dc {trip:.6f}",
                                 *devices, ".control", f"ac lin 1 {frequency:g} {frequency:g}",
                                 "let re = real(i(Vo))", "let im = imag(i(Vo))", 'echo "current $&re $&im"',
                                 ".endc", ".end"]) + "\n", folder / "ac", "ac", kit=kit)
    real, imag = (float(word) for word in next(line.split()[1:] for line in log.splitlines()
                                               if line.startswith("current ")))
    return trip, math.atan2(imag, -real)


# FIT AGAINST NGSPICE

@pytest.mark.parametrize("unit, vdd", [(SHORT, VDD), (LONG, VDD), (LONGEST, VDD), (LONG, 0.9125)],
                         ids=["L2", "L4", "L10", "L4-between"])
def test_phase_lag_against_ngspice(fit, tmp_path, kit, unit, vdd):
    trip, spice = measured_lag(tmp_path, kit, unit, vdd)
    model = fit.phase_lag(*unit, vdd, FREQUENCY)
    print(f"L {unit[2]:g} um at {vdd} V, {FREQUENCY / 1e6:g} MHz: trip {trip:.4f} V "
          f"(table {fit.at_trip(*unit, vdd)['vtrip']:.4f} V), lag ngspice {spice:.5f} rad, fit {model:.5f} rad")
    assert spice > 0
    assert model == pytest.approx(spice, rel=0.02)


def test_lag_grows_with_length_and_frequency(fit):
    lags = [fit.phase_lag(*unit, VDD, FREQUENCY) for unit in UNITS]
    assert 0 < lags[0] < lags[1] < lags[2]
    assert fit.phase_lag(*SHORT, VDD, 2 * FREQUENCY) > lags[0]


def test_transadmittance_at_low_frequency_is_gm(fit):
    value = fit.transadmittance(*SHORT, VDD, 1.0)
    assert value.real == pytest.approx(fit.at_trip(*SHORT, VDD)["gm_inv"], rel=1e-12)
    assert value.real > 0 and -1e-6 < value.imag / value.real < 0


# REFUSALS

def standin(**trip):
    """A fit of one unit whose trip table holds gm 10 uS and cdg 1 fF at every supply of the grid."""
    table = {"vdd": VDD_GRID, "gm_inv": [1e-5] * len(VDD_GRID), "cdg": [1e-15] * len(VDD_GRID), **trip}
    table = {name: value for name, value in table.items() if value is not None}
    key = unit_key(*SHORT)
    return Fit({"corner": {"name": "tt", "cap": "typ"}, "devices": {key: {"nmos": {}, "pmos": {}}},
                "trip": {key: table}}, Path("standin.json"))


def test_standin_lag():
    assert standin().phase_lag(*SHORT, VDD, 1e6) == pytest.approx(math.atan(2 * math.pi * 1e6 * 1e-15 / 1e-5))
    assert standin(cdg=[-1e-15] * len(VDD_GRID)).phase_lag(*SHORT, VDD, 1e6) < 0
    rising = standin(gm_inv=list(np.linspace(1e-5, 3e-5, len(VDD_GRID))))
    middle = (VDD_GRID[0] + VDD_GRID[1]) / 2
    assert rising.transadmittance(*SHORT, middle, 1e6).real == pytest.approx(1e-5 + 2e-5 / (len(VDD_GRID) - 1) / 2)


@pytest.mark.parametrize("vdd", [VDD_GRID[0], VDD_GRID[-1]])
def test_supply_at_either_end_is_taken(vdd):
    assert standin().phase_lag(*SHORT, vdd, FREQUENCY) > 0


@pytest.mark.parametrize("vdd", [VDD_GRID[0] - 1e-6, VDD_GRID[-1] + 1e-6, 0.0, math.nan, math.inf, None, "1.05"])
def test_supply_outside_the_table_is_refused(vdd):
    with pytest.raises(FitError, match="lies outside 0.75 to 1.35 V"):
        standin().phase_lag(*SHORT, vdd, FREQUENCY)


@pytest.mark.parametrize("frequency", [0.0, -2e6, -1e-300, math.nan, math.inf, None, "2e6"])
def test_bad_frequency_is_refused(frequency):
    with pytest.raises(FitError, match="is not a positive number"):
        standin().transadmittance(*SHORT, VDD, frequency)
    with pytest.raises(FitError, match="is not a positive number"):
        standin().phase_lag(*SHORT, VDD, frequency)


@pytest.mark.parametrize("trip, message", [
    ({"cdg": None}, "lacks cdg"),
    ({"gm_inv": None}, "lacks gm_inv"),
    ({"vdd": None, "cdg": None}, "lacks vdd, cdg"),
    ({"cdg": [1e-15] * (len(VDD_GRID) - 1)}, "unequal or too short"),
    ({"vdd": [1.05], "gm_inv": [1e-5], "cdg": [1e-15]}, "unequal or too short"),
    ({"gm_inv": ["fast"] * len(VDD_GRID)}, "not a list of numbers"),
    ({"cdg": None, "gm_inv": 1e-5}, "lacks cdg"),
])
def test_trip_table_without_its_columns_is_refused(trip, message):
    with pytest.raises(FitError, match=message):
        standin(**trip).phase_lag(*SHORT, VDD, FREQUENCY)


def test_unit_not_fitted_is_refused():
    with pytest.raises(FitError, match="no unit of 0.3/0.6 um at length 4 um"):
        standin().phase_lag(*LONG, VDD, FREQUENCY)
