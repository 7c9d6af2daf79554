import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PROBE = CASES / "probe"
FIT = ROOT / "build" / "rubiq" / "fit"
STANDIN = str(CASES / "wiring_three_nets.spice")  # any non-empty file, for a bench refused before ngspice


def rubiq(*args):
    """The command line in its own session. A refusal comes at once, so a command still running after two
    minutes has started its work and is stopped with its workers, which would outlive it otherwise."""
    process = subprocess.Popen([sys.executable, "-m", "rubiq", *map(str, args)], cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=120)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise
    return subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)


def refused(result, *words):
    """A clean refusal: exit 2, one line on stderr holding every word, nothing on stdout."""
    assert result.returncode == 2, result.stderr
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    for word in words:
        assert str(word) in result.stderr
    assert result.stdout == ""


def empty(folder):
    return not folder.exists() or not any(folder.iterdir())


@pytest.fixture(scope="module")
def fit_ready():
    assert (FIT / "tt.json").is_file(), "run make fit before the tests"


# CAPACITANCE OF AN EXTRACTED NETLIST

@pytest.mark.parametrize("case", ["nan", "negative", "inf", "just_negative"])
def test_wiring_refuses_a_value_that_is_no_capacitance(case):
    path = PROBE / f"wiring_{case}.spice"
    refused(rubiq("wiring", path, "--cell", "three"), path, "Cw1")


def test_wiring_takes_an_empty_capacitor():
    result = rubiq("wiring", PROBE / "wiring_zero.spice", "--cell", "three")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:3] == ["a = 1.000 fF", "b = 2.250 fF", "vss = 1.250 fF"]


def test_wiring_refuses_a_missing_netlist():
    path = PROBE / "absent.spice"
    refused(rubiq("wiring", path, "--cell", "three"), path)


@pytest.mark.parametrize("case", ["nan", "negative", "inf"])
def test_coupling_refuses_a_value_that_is_no_capacitance(case):
    path = PROBE / f"coupling_{case}.spice"
    refused(rubiq("coupling", path, "--cell", "block"), path, "C4")


def test_boundary_refuses_a_value_that_is_no_capacitance(fit_ready, tmp_path):
    path = PROBE / "boundary_nan.spice"
    refused(rubiq("boundary", "--corner", "tt", "--out", tmp_path / "run", "--netlist", path), path, "C1")
    assert empty(tmp_path / "run")


# OUTPUT PATHS

# the size search is held to the fitted unit, so that it could start at once
WRITERS = {"predict": ["predict"],
           "size": ["size", "--fit", FIT, "--widths", "0.3", "--core-lengths", "0.25", "--control-lengths", "0.25",
                    "--gm1", "1", "--jobs", "1"]}


@pytest.mark.parametrize("command", WRITERS)
def test_a_folder_is_refused_as_an_output_file(fit_ready, tmp_path, command):
    refused(rubiq(*WRITERS[command], "--out", tmp_path), tmp_path, "folder")
    assert empty(tmp_path)


def test_an_output_under_a_file_is_refused():
    path = PROBE / "wiring_nan.spice" / "prediction.json"
    refused(rubiq("predict", "--out", path), path)


RUNS = {"boundary": ["boundary", "--corner", "tt"],
        "hold": ["bench", "hold", "--corner", "tt", "--netlist", STANDIN, "--header", STANDIN],
        "model": ["bench", "model", "--corner", "tt", "--netlist", STANDIN, "--header", STANDIN]}


@pytest.mark.parametrize("run", RUNS)
@pytest.mark.parametrize("folder, word", [("/proc/rubiq/run", "cannot be made"), (STANDIN, "is a file")])
def test_a_run_folder_that_cannot_be_written_is_refused(run, folder, word):
    refused(rubiq(*RUNS[run], "--out", folder), folder, word)


@pytest.mark.parametrize("temp", ["nan", "-40.5", "125.5"])
def test_a_bench_refuses_a_temperature_outside_the_die_range(tmp_path, temp):
    refused(rubiq(*RUNS["hold"], "--out", tmp_path / "run", "--temp", temp), "--temp")
    assert empty(tmp_path / "run")


# GEN1 LIMIT FACTOR

@pytest.mark.parametrize("factor", ["1e308", "10.001"])
def test_gen1_limit_refuses_a_factor_past_ten(factor):
    refused(rubiq("gen1-limit", "tt", "--factor", factor), "--factor")


def test_gen1_limit_takes_a_factor_of_ten(fit_ready):
    result = rubiq("gen1-limit", "tt", "--factor", "10")
    assert result.returncode == 0, result.stderr
    assert "10.0 times is" in result.stdout


# PREDICTION GIVEN TO THE MODEL BENCH

@pytest.mark.parametrize("case, words", [
    ("nan_vddc", ["vddc = nan"]),
    ("negative_vddq", ["vddq = -0.001"]),
    ("other_fc", ["made for fc 200000000", "target 100000000"]),
    ("fc_just_off", ["made for fc 100000000.2"]),
    ("q_just_off", ["made for q 10.00000002"]),
    ("no_target", ["no target"]),
    ("garbled_target", ["fc = 100 MHz"]),
])
def test_model_bench_refuses_a_prediction_it_cannot_use(tmp_path, case, words):
    path = PROBE / f"prediction_{case}.json"
    result = rubiq(*RUNS["model"], "--out", tmp_path / "run", "--prediction", path)
    refused(result, path, *words)
    assert empty(tmp_path / "run")


# LAW IN THE DESIGN FILE

@pytest.mark.parametrize("case, word", [
    ("law_t0_below", "t0 -40.5 C"),
    ("law_t0_above", "t0 125.5 C"),
    ("law_code_negative", "codes are whole numbers from 0"),
])
def test_hold_refuses_a_law_node_outside_its_range(case, word):
    path = PROBE / f"{case}.toml"
    refused(rubiq("hold", "--design", path), path, "[gmc_biquad.hold]", word)
