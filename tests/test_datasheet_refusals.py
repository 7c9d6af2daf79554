import os
import shutil
import subprocess

import pytest

from datasheet_run import (DESIGN, NETLIST, PREDICTION, REPORT, RUN, VALUES, copy_tree, generate, read_json,
                           snapshot, write_json)


@pytest.fixture
def tree(tmp_path):
    return copy_tree(tmp_path)


def refused(tmp_path, capsys, tree, *words, out=None):
    """rubiq datasheet exits non-zero with one line naming the file, and writes nothing anywhere."""
    if out is None:
        (tree / "doc").mkdir(exist_ok=True)
    before = snapshot(tmp_path)
    code, _ = generate(tree, out=out)
    message = capsys.readouterr().err
    assert code != 0
    assert message.startswith("rubiq datasheet: ") and message.count("\n") == 1, message
    for word in words:
        assert word in message, message
    assert snapshot(tmp_path) == before
    return message


def edit_prediction(tree, change):
    prediction = read_json(tree, PREDICTION)
    change(prediction)
    write_json(tree, PREDICTION, prediction)


# PROBE CASES

def test_report_without_verdict(tmp_path, capsys, tree):
    report = read_json(tree, REPORT)
    del report["verdict"]
    write_json(tree, REPORT, report)
    refused(tmp_path, capsys, tree, f"{REPORT}: no verdict")


def test_design_of_another_target_than_prediction_and_run(tmp_path, capsys, tree):
    path = tree / DESIGN
    path.write_text(path.read_text().replace("\nfc = 1e+08\n", "\nfc = 2e+08\n"))
    refused(tmp_path, capsys, tree, f"{DESIGN}: targets 200 MHz", "the run tuned tt to 100 MHz")


def test_prediction_of_another_target(tmp_path, capsys, tree):
    edit_prediction(tree, lambda prediction: prediction["target"].update(fc=2e8))
    refused(tmp_path, capsys, tree, f"{PREDICTION}: made for 200 MHz", f"{DESIGN} targets 100 MHz")


def test_prediction_of_another_gen1(tmp_path, capsys, tree):
    edit_prediction(tree, lambda prediction: prediction["design"]["fingers"].update(gen1=8))
    refused(tmp_path, capsys, tree, f"{PREDICTION}: made for gen1 = 8 fingers", f"{DESIGN} has 7")


@pytest.mark.parametrize("sigma, words", [(float("nan"), "nan is not a finite number"),
                                          (-6.26, "-6.26 is not a positive number"),
                                          (0, "0 is not a positive number")])
def test_tool_sigma_that_is_no_spread(tmp_path, capsys, tree, sigma, words):
    edit_prediction(tree, lambda prediction: prediction["corners"]["tt"].update(sigma_vddq_mv=sigma))
    refused(tmp_path, capsys, tree, f"{PREDICTION}: corners.tt.sigma_vddq_mv: {words}")


def test_predicted_code_of_inf(tmp_path, capsys, tree):
    edit_prediction(tree, lambda prediction: prediction["corners"]["ss_hot"].update(vddq_code=float("inf")))
    refused(tmp_path, capsys, tree, f"{PREDICTION}: corners.ss_hot.vddq_code: inf is not a finite number")


def test_negative_power_in_values(tmp_path, capsys, tree):
    path = tree / VALUES
    path.write_text(path.read_text().replace("power,ss_hot,0.67089,", "power,ss_hot,-0.670892,"))
    refused(tmp_path, capsys, tree, f"{VALUES} line 13 (power at ss_hot): '-0.670892' is not a positive number")


def test_report_items_of_null(tmp_path, capsys, tree):
    report = read_json(tree, REPORT)
    report["checks"]["spec"]["items"] = None
    write_json(tree, REPORT, report)
    refused(tmp_path, capsys, tree, f"{REPORT}: checks.spec.items is not a list")


@pytest.fixture
def locked(tmp_path):
    """A folder that its owner cannot write: read-only for a user, immutable for root, who ignores modes."""
    folder = tmp_path / "locked"
    folder.mkdir()
    if os.geteuid() != 0:
        folder.chmod(0o555)
        yield folder
        folder.chmod(0o755)
        return
    result = subprocess.run(["chattr", "+i", str(folder)], capture_output=True, text=True)
    assert result.returncode == 0, f"chattr cannot lock {folder}: {result.stderr.strip()}"
    try:
        yield folder
    finally:
        subprocess.run(["chattr", "-i", str(folder)], check=True)


def test_out_in_an_unwritable_folder(tmp_path, capsys, tree, locked):
    out = locked / "datasheet.rst"
    refused(tmp_path, capsys, tree, f"{out}: the folder {locked} cannot be written", out=out)
    assert not any(locked.iterdir())


def test_out_in_a_missing_folder(tmp_path, capsys, tree):
    out = tmp_path / "nowhere" / "datasheet.rst"
    refused(tmp_path, capsys, tree, f"{out}: the folder {out.parent} does not exist", out=out)
    assert not out.parent.exists()


def test_out_that_is_a_folder(tmp_path, capsys, tree):
    out = tmp_path / "doc" / "datasheet.rst"
    out.mkdir(parents=True)
    refused(tmp_path, capsys, tree, f"{out}: is a folder", out=out)


def test_plot_that_is_a_folder(tmp_path, capsys, tree):
    out = tmp_path / "doc" / "datasheet.rst"
    (tmp_path / "doc" / "datasheet_hold.png").mkdir(parents=True)
    refused(tmp_path, capsys, tree, f"{out.parent / 'datasheet_hold.png'}: is a folder", out=out)


# ONE RUN AND ONE DESIGN

def test_netlist_that_the_run_did_not_use(tmp_path, capsys, tree):
    path = tree / NETLIST
    path.write_text(path.read_text().replace("ng=7", "ng=8"))
    refused(tmp_path, capsys, tree, f"{NETLIST}: not the netlist of the run", str(REPORT))


def test_report_without_a_record_of_the_netlist(tmp_path, capsys, tree):
    report = read_json(tree, REPORT)
    report["inputs"] = {}
    write_json(tree, REPORT, report)
    refused(tmp_path, capsys, tree, f"{REPORT}: records no sha256 of {NETLIST}")


def test_design_and_prediction_of_other_sizes_than_the_run(tmp_path, capsys, tree):
    path = tree / DESIGN
    path.write_text(path.read_text().replace("\ngen1 = 7\n", "\ngen1 = 8\n"))
    edit_prediction(tree, lambda prediction: prediction["design"]["fingers"].update(gen1=8))
    refused(tmp_path, capsys, tree, f"{NETLIST}: gmc_gen1 has 7 fingers", f"{DESIGN} gives 8")


def test_prediction_newer_than_the_run(tmp_path, capsys, tree):
    def change(prediction):
        prediction["corners"]["tt"].update(vddc_code=139, vddc=1.078)

    edit_prediction(tree, change)
    refused(tmp_path, capsys, tree, f"{PREDICTION}: at tt the tool gives codes 139 / 132",
            "model bench of the run used 138 / 132")


def test_prediction_code_off_its_supply(tmp_path, capsys, tree):
    edit_prediction(tree, lambda prediction: prediction["corners"]["tt"].update(vddc_code=140))
    refused(tmp_path, capsys, tree, f"{PREDICTION}: corners.tt.vddc: 1.076 V is not code 140")


def test_prediction_code_outside_the_window(tmp_path, capsys, tree):
    edit_prediction(tree, lambda prediction: prediction["corners"]["tt"].update(vddq_code=261))
    refused(tmp_path, capsys, tree, f"{PREDICTION}: corners.tt.vddq_code: 261 is not a knob code from 0 to 260")


def test_report_of_another_block(tmp_path, capsys, tree):
    report = read_json(tree, REPORT)
    report["name"] = "cbpf3"
    write_json(tree, REPORT, report)
    refused(tmp_path, capsys, tree, f"{REPORT}: a run of 'cbpf3'")


def test_value_simulated_on_the_schematic(tmp_path, capsys, tree):
    path = tree / VALUES
    path.write_text(path.read_text().replace("power,ss_hot,0.67089,mW,layout", "power,ss_hot,0.67089,mW,schematic"))
    refused(tmp_path, capsys, tree, f"{VALUES} line 13: row power at ss_hot was simulated on the schematic")


def test_value_in_another_unit(tmp_path, capsys, tree):
    path = tree / VALUES
    path.write_text(path.read_text().replace("power,ss_hot,0.67089,mW,", "power,ss_hot,0.67089,W,"))
    refused(tmp_path, capsys, tree, f"{VALUES} line 13: row power in 'W'")


# PRINTED FIGURES

@pytest.mark.parametrize("bench, old, new, words", [
    ("noise", "model_input_uvrms = 445.26", "model_input_uvrms = -445.26", "model_input_uvrms: '-445.26' is not a positive"),
    ("noise", "fc_mhz = 99.7922", "fc_mhz = nan", "fc_mhz: 'nan' is not a finite number"),
    ("iip3", "vddq_code = 133", "vddq_code = 133.5", "vddq_code: '133.5' is not a knob code"),
    ("tune", "vddc_code = 138", "vddc_code = 300", "vddc_code: '300' is not a knob code from 0 to 260"),
    ("tune", "vddq = 1.0660", "vddq = 1.0700", "vddq: 1.07 V is not code 133"),
    ("tune", "ac_sweeps = 5", "ac_sweeps = -5", "ac_sweeps: '-5' is not a knob code"),
    ("startup", "stagger_ns = 100.0", "stagger_ns = -100.0", "stagger_ns: '-100.0' is negative"),
])
def test_printed_figure_of_the_wrong_sign(tmp_path, capsys, tree, bench, old, new, words):
    path = tree / RUN / "spec" / bench / "tt" / "command.log"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    refused(tmp_path, capsys, tree, f"{RUN}/spec/{bench}/tt/command.log: {words}")


def test_boundary_of_no_fingers(tmp_path, capsys, tree):
    path = tree / RUN / "spec" / "boundary" / "tt" / "boundary.json"
    result = read_json(tree, path.relative_to(tree))
    tag = next(iter(result["biquad"]))
    result["biquad"][tag]["tool"] = -1.0
    write_json(tree, path.relative_to(tree), result)
    refused(tmp_path, capsys, tree, f"{RUN}/spec/boundary/tt/boundary.json: biquad.{tag}.tool: -1.0 is not a positive")


def test_missing_bench_log(tmp_path, capsys, tree):
    shutil.rmtree(tree / RUN / "spec" / "model" / "ss_cold")
    refused(tmp_path, capsys, tree, f"{RUN}/spec/model: no run at ss_cold")
