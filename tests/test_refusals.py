import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rubiq.benches import model_bench
from rubiq.corners import find_corner
from rubiq.fit import FitError, load_fit
from rubiq.spice import SimulationError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FIT = ROOT / "build" / "rubiq" / "fit"


def rubiq(*args):
    return subprocess.run([sys.executable, "-m", "rubiq", *args], cwd=ROOT, capture_output=True, text=True)


def lines(name):
    return [line.split() for line in (CASES / name).read_text().splitlines() if line and not line.startswith("#")]


@pytest.fixture(scope="module")
def fit_ready():
    assert (FIT / "tt.json").is_file(), "run make fit before the tests"


# A FIT THAT DOES NOT BELONG

def test_fit_of_another_corner_is_refused(fit_ready):
    with pytest.raises(FitError, match="made for another corner"):
        load_fit(FIT / "tt.json", find_corner("ss_cold"))
    assert load_fit(FIT / "tt.json", find_corner("tt")).corner == "tt"


def test_check_refuses_a_fit_copied_under_another_corner(fit_ready, tmp_path):
    for path in FIT.glob("*.json"):
        (tmp_path / path.name).symlink_to(path)
    (tmp_path / "ss_cold.json").unlink()
    (tmp_path / "ss_cold.json").symlink_to(FIT / "tt.json")
    result = rubiq("check", "--fit", str(tmp_path))
    assert result.returncode == 2
    assert "ss_cold.json: made for another corner" in result.stderr
    assert "rules failed" not in result.stdout


def test_check_refuses_a_design_of_other_unit_widths(fit_ready):
    result = rubiq("check", str(CASES / "biquad_wide_unit.toml"))
    assert result.returncode == 2
    assert "no unit of 0.7/1.4 um" in result.stderr
    assert "rules failed" not in result.stdout


# TARGETS

def with_target(tmp_path, fc=1e8, q=10.0):
    """The committed design with another target in its file."""
    text = (ROOT / "design" / "gmc_biquad.toml").read_text()
    text = text.replace("\nfc = 1e+08\nq = 10\n", f"\nfc = {fc:g}\nq = {q:g}\n")
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("option, value, rule", lines("targets_unreachable.txt"))
def test_unreachable_target_keeps_the_prediction(fit_ready, tmp_path, option, value, rule):
    out = tmp_path / "prediction.json"
    out.write_text("previous\n")
    design = with_target(tmp_path, **{option[2:]: float(value)})
    result = rubiq("predict", "--design", str(design), "--out", str(out))
    assert result.returncode == 2
    assert f"no size meets rule {rule}" in result.stderr
    assert out.read_text() == "previous\n"


@pytest.mark.parametrize("command", ["predict", "check", "gen1-limit", "hold"])
@pytest.mark.parametrize("option, value", lines("targets_garbled.txt"))
def test_target_that_is_no_number_names_its_option(command, option, value):
    result = rubiq(command, f"{option}={value}")
    assert result.returncode == 2
    assert option in result.stderr and "Traceback" not in result.stderr


@pytest.mark.parametrize("factor", ["-1", "0", "nan"])
def test_gen1_limit_refuses_a_factor_that_is_not_positive(factor):
    result = rubiq("gen1-limit", "tt", f"--factor={factor}")
    assert result.returncode == 2 and "--factor" in result.stderr


def test_gen1_limit_names_the_knob_for_an_unreachable_fc(fit_ready, tmp_path):
    result = rubiq("gen1-limit", "tt", "--design", str(with_target(tmp_path, fc=1e10)))
    assert result.returncode == 2 and "rule fc_window" in result.stderr and "VDDC at" in result.stderr


def test_unwritable_prediction_is_refused_before_any_work():
    result = rubiq("predict", "--out", "/proc/rubiq/prediction.json")
    assert result.returncode == 2
    assert "/proc/rubiq/prediction.json" in result.stderr and "Traceback" not in result.stderr


def test_model_bench_refuses_an_unreached_prediction(tmp_path):
    with pytest.raises(SimulationError, match="did not reach its target"):
        model_bench("tt", tmp_path, CASES / "prediction_unreached.json", ROOT / "design" / "gmc_biquad.toml",
                    tmp_path / "no.spice", tmp_path / "no_header.spice")


# THE TARGET IN THE DESIGN FILE

@pytest.mark.parametrize("command", ["predict", "check", "gen1-limit", "hold"])
def test_a_target_other_than_the_designs_is_refused(command):
    result = rubiq(command, "--fc", "2e8")
    assert result.returncode == 2 and "--fc 2e+08 differs from the target 1e+08" in result.stderr


def test_the_designs_own_target_is_accepted(fit_ready):
    result = rubiq("gen1-limit", "tt", "--fc", "1e8", "--q", "10")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("case", ["biquad_start.toml", "target_garbled.toml", "target_negative.toml"])
def test_missing_or_garbled_target_is_refused(case):
    result = rubiq("check", str(CASES / case))
    assert result.returncode == 2 and "[gmc_biquad.target]" in result.stderr


def test_size_writes_the_target(tmp_path):
    from rubiq.cli import _write_design
    from rubiq.design import load_biquad, read_target

    design = load_biquad(ROOT / "design" / "gmc_biquad.toml")
    _write_design(tmp_path / "d.toml", design, 2e8, 7.5, 1000.0)
    assert read_target(tmp_path / "d.toml") == (2e8, 7.5)


# OPTIONS NAMED IN THEIR REFUSAL

@pytest.mark.parametrize("option, args", [(words[0], words[1:]) for words in lines("options_refused.txt")])
def test_bad_option_is_refused_before_any_work(option, args):
    result = rubiq(*args)
    assert result.returncode == 2, result.stderr
    assert option in result.stderr and "Traceback" not in result.stderr


@pytest.mark.parametrize("name", ["header", "netlist"])
def test_bench_refuses_a_missing_or_empty_input(tmp_path, name):
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    given = {"header": str(CASES / "netlist_empty.spice"), "netlist": str(CASES / "netlist_empty.spice")}
    given[name] = str(empty)
    other = "netlist" if name == "header" else "header"
    given[other] = str(ROOT / "tests" / "cases" / "wiring_three_nets.spice")
    result = rubiq("bench", "model", "--corner", "tt", "--out", str(tmp_path), "--netlist", given["netlist"],
                   "--header", given["header"])
    assert result.returncode == 2 and f"--{name}" in result.stderr
