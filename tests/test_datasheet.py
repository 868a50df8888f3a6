import math
import os
import shutil
import struct
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "doc"))
import make_datasheet as ds  # noqa: E402

CASE = os.path.join(HERE, "cases", "datasheet", "run")
LAYOUT = os.path.join(ROOT, "doc", "tda_core_layout.png")
COMMIT = "abc1234"
SPEC = os.path.join("lanta", "spec")


def generate(run, out):
    return ds.main(["--run", run, "--config", "signoff/lanta.toml",
                    "--core-config", "signoff/tda_core.toml", "--commit", COMMIT,
                    "--layout", LAYOUT, "--out", str(out)])


def results_table(text):
    rows = {}
    section = text.split("## Results", 1)[1].split("\n## ", 1)[0]
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] != "Row":
            rows[cells[0]] = dict(zip(("limit", "worst", "unit", "where", "source", "status"),
                                      cells[1:]))
    return rows


def png_text(path):
    with open(path, "rb") as handle:
        data = handle.read()
    chunks = {}
    position = 8
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        if kind == b"tEXt":
            key, _, value = data[position + 8:position + 8 + length].partition(b"\0")
            chunks[key.decode()] = value.decode("latin-1")
        position += 12 + length
    return chunks


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    out = tmp_path_factory.mktemp("sheet")
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        assert generate(CASE, out) == 0
    finally:
        os.chdir(cwd)
    with open(out / "datasheet.md") as handle:
        return out, handle.read()


@pytest.fixture
def tree(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def edit(path, old, new):
    with open(path) as handle:
        text = handle.read()
    assert old in text
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, 1))


# document

def test_first_line_names_generator_and_run(sheet):
    first = sheet[1].splitlines()[0]
    assert "doc/make_datasheet.py" in first
    assert COMMIT in first and "signoff/lanta.toml" in first


def test_results_show_limits_worst_and_source(sheet):
    rows = results_table(sheet[1])
    gain = rows["Gain at the largest load code, inputs within +-2 ps"]
    assert (gain["limit"], gain["worst"], gain["where"], gain["source"]) == \
        ("at least 36", "38.5", "fast", "schematic")
    offset = rows["Input-referred offset before calibration, mismatch sigma at 1.08 V and -40 C"]
    assert (offset["limit"], offset["worst"], offset["unit"], offset["status"]) == \
        ("at most 0.8", "1.5305", "ps", "missed")
    energy = rows["Energy of the analog blocks per measurement, calibration path idle"]
    assert (energy["limit"], energy["worst"], energy["unit"]) == ("at most 6", "5.6", "pJ")
    lin4 = rows["Output-to-input ratio against the small-signal gain at gain 4, inputs within +-8 ps"]
    assert (lin4["worst"], lin4["where"]) == ("1.9", "slow")


def test_results_sources(sheet):
    rows = results_table(sheet[1])
    assert rows["Model gain against extracted transistors at gain 32"]["source"] == \
        "model against the schematic"
    core = rows["Gain at the largest load code, inputs within +-2 ps, on the extracted core"]
    assert (core["worst"], core["source"]) == ("38.1", "extracted core")
    assert core["status"].startswith("met at the corners above")
    after = rows["Input-referred offset after calibration, on the model"]
    assert (after["worst"], after["source"], after["status"]) == ("", "", "not measured (stretch)")
    assert rows["Tap delay over 32, the resolution at the highest gain"]["status"] == \
        "missed (stretch)"


def test_rows_run_outside_ci(sheet):
    rows = results_table(sheet[1])
    converges = rows["Calibration on the model converges in every mismatch sample"]
    assert converges["worst"] == ""
    assert converges["status"].startswith(ds.OUTSIDE_CI["calibration_converges"] + "; ")
    assert converges["status"].startswith("missed outside CI (make cal-mc")
    route = rows["Routing violations of the controller"]
    assert route["status"].startswith("fails: ")
    bench = rows["Failed self-checks of the controller bench around the model"]
    assert bench["status"] == "not measured"


def test_calibration_rows_add_this_runs_calibration(sheet):
    rows = results_table(sheet[1])
    converges = rows["Calibration on the model converges in every mismatch sample"]["status"]
    assert converges.endswith("; without mismatch, the calibration of this run sets CAL_FAIL at "
                              "slow_cold, where gain 4 is kept at setting 0 with a measured gain "
                              "of 4.2, 5.0% off")
    error = rows["Worst calibrated gain against its target of 4, 8, 16 or 32, in every mismatch "
                 "sample"]["status"]
    assert error.endswith("; without mismatch, the worst of this run is 5.0% (gain 4 at slow_cold)")


def test_gain_row_names_the_hot_high_crossing(sheet):
    rows = results_table(sheet[1])
    for about in ("Gain at the largest load code, inputs within +-2 ps",
                  "Gain at the largest load code, inputs within +-2 ps, on the extracted core"):
        assert rows[about]["status"] == ("met at the corners above; not met at 1.32 V and 105 C "
                                         "(below the table)")
    after_table = sheet[1].split("## Results", 1)[1].split("\n## ", 1)[0].rsplit("|\n", 1)[1]
    assert after_table.strip() == ds.HIGH_HOT_NOTE
    assert "33.5 to 34.4" in ds.HIGH_HOT_NOTE and "below the 36 row" in ds.HIGH_HOT_NOTE


def test_energy_names_its_cycle_and_static_draw(sheet):
    energy = results_table(sheet[1])["Energy of the analog blocks per measurement, calibration path idle"]
    assert energy["status"].startswith("met, per measurement in a 40 ns arm-to-arm cycle")
    assert "static draw of 3.25 uW (leakage_uw of the same run)" in energy["status"]


def test_every_limits_row_once(sheet):
    assert len(results_table(sheet[1])) == 21


def test_plots_exist_small_and_named(sheet):
    out, text = sheet
    sources = {"datasheet_transfer.png": "model", "datasheet_gain_law.png": "model",
               "datasheet_offsets.png": "schematic"}
    for name, source in sources.items():
        assert f"]({name})" in text
        path = out / name
        assert 0 < path.stat().st_size < 200 * 1024
        label = png_text(path)["Description"]
        assert label.startswith(source) and COMMIT in label and "signoff/lanta.toml" in label
    assert "](" + os.path.relpath(LAYOUT, out) + ")" in text


def test_offset_caption_statistics(sheet):
    assert "12 mismatch samples" in sheet[1]
    assert "mean of 0.188 ps and a sigma of 1.53 ps" in sheet[1]


def test_registers_and_pins(sheet):
    text = sheet[1]
    assert "| 0xC to 0xF | OFFSET | OFFSET |" in text
    assert "| GAIN_SEL[1:0] | input |" in text


# known answers

def test_law_against_equation():
    assert ds.transfer(4.0, 0.0, 20.0, 10.0) == pytest.approx(40 * math.log(3), rel=1e-9)
    assert ds.transfer(4.0, 0.5, 20.0, -10.0) == pytest.approx(0.5 - 40 * math.log(3), rel=1e-9)
    slope = (ds.transfer(32.0, 0.3, 15.0, 0.01) - ds.transfer(32.0, 0.3, 15.0, -0.01)) / 0.02
    assert slope == pytest.approx(32.0, rel=1e-4)


def test_parameter_file_and_line_range():
    params = ds.read_params(os.path.join(CASE, SPEC, "cal_check", "typ", "model.params"))
    assert params["law"][62] == (41.5, pytest.approx(0.09), 15.0)
    assert params["cal_bit"][10] == 16.0
    assert ds.line_range(params) == (pytest.approx(3.5 - 444.8), pytest.approx(3.5 + 444.8))


def test_calibration_result():
    found = ds.read_calibration(os.path.join(CASE, SPEC, "cal_check", "slow_cold",
                                             "calibration.txt"))
    assert found[4] == (0, 4.2, 0.12)
    assert found[32][0] == 50


def test_calibration_status_line():
    status = ds.read_cal_status(os.path.join(CASE, SPEC, "cal_check", "slow_cold", "command.log"))
    assert status == {"done": True, "fail": True}
    status = ds.read_cal_status(os.path.join(CASE, SPEC, "cal_check", "typ", "command.log"))
    assert status == {"done": True, "fail": False}


def test_calibration_without_mismatch_in_both_orders():
    good = {"done": True, "fail": False}
    calibration = {
        "a": {4: (2, 4.1, 0.0), 8: (19, 8.0, 0.0), 16: (38, 16.0, 0.0), 32: (57, 30.4, 0.0)},
        "b": {4: (0, 4.24, 0.0), 8: (13, 8.0, 0.0), 16: (30, 16.0, 0.0), 32: (50, 32.0, 0.0)},
    }
    for corners in (["a", "b"], ["b", "a"]):
        status = {"a": good, "b": {"done": True, "fail": True}}
        texts = ds.without_mismatch(corners, calibration, status)
        assert texts["calibration_converges"] == (
            "without mismatch, the calibration of this run sets CAL_FAIL at b, where gain 4 is "
            "kept at setting 0 with a measured gain of 4.24, 6.0% off")
        assert texts["calibration_gain_error"] == (
            "without mismatch, the worst of this run is 6.0% (gain 4 at b)")
        status = {"a": good, "b": good}
        texts = ds.without_mismatch(corners, calibration, status)
        assert texts["calibration_converges"] == (
            "without mismatch, the calibration of this run converges at every corner")
    # within a corner the worst target is taken, whichever order the targets come in
    assert ds.gain_errors({32: (57, 30.4, 0.0), 4: (2, 4.1, 0.0)})[0][1] == 32
    assert ds.gain_errors({4: (2, 4.1, 0.0), 32: (57, 30.4, 0.0)})[0][1] == 32


def test_source_in_both_orders():
    layout = ("typ", 1.0, "", "layout")
    schematic = ("fast", 2.0, "", "schematic")
    assert ds.source("energy", [layout, schematic]) == "extracted core and schematic"
    assert ds.source("energy", [schematic, layout]) == "extracted core and schematic"


# broken inputs

BROKEN = {
    "missing values.csv": ("remove", "lanta/spec/values.csv", None, "lanta/spec/values.csv"),
    "missing core values.csv": ("remove", "tda_core/spec/values.csv", None,
                                "tda_core/spec/values.csv"),
    "missing table.md": ("remove", "lanta/spec/table.md", None, "table.md"),
    "missing params file": ("remove", "lanta/spec/cal_check/slow/model.params", None,
                            "slow/model.params"),
    "missing calibration": ("remove", "lanta/spec/cal_check/fast/calibration.txt", None,
                            "fast/calibration.txt"),
    "missing offsets": ("remove", "lanta/spec/tda_offset", None, "tda_offset"),
    "garbled value": ("edit", "lanta/spec/values.csv", ("energy,typ,5.6,", "energy,typ,5.6x,"),
                      "values.csv: line 23"),
    "missing energy log": ("remove", "lanta/spec/energy/typ/run.log", None, "typ/run.log"),
    "garbled leakage": ("edit", "lanta/spec/energy/typ/run.log", ("3.25000e+00", "3.25000e+00 uW"),
                        "typ/run.log: line leakage_uw"),
    "no leakage": ("edit", "lanta/spec/energy/typ/run.log", ("leakage_uw", "idle_uw"),
                   "0 lines of leakage_uw"),
    "outside-CI row measured": ("edit", "lanta/spec/table.md",
                                ("in every mismatch sample | at least 1 |  |  |  |  |  | not measured",
                                 "in every mismatch sample | at least 1 |  |  |  |  |  | met"),
                                "row 'calibration_converges' is measured"),
    "unknown netlist": ("edit", "lanta/spec/values.csv", ("5.6,pJ,schematic", "5.6,pJ,netlist"),
                        "unknown netlist"),
    "garbled table row": ("edit", "lanta/spec/table.md", ("| 5.6 | pJ |", "| 5.6 pJ |"),
                          "table.md: line 12"),
    "limit not the configuration's": ("edit", "lanta/spec/table.md", ("| at least 36 |",
                                                                      "| at least 30 |"),
                                      "not the configuration's at least 36"),
    "worst without values": ("edit", "lanta/spec/values.csv", ("energy,typ", "energy_x,typ"),
                             "row 'energy_x'"),
    "garbled law": ("edit", "lanta/spec/cal_check/typ/model.params", ("law 30 ", "law 30 x"),
                    "typ/model.params: line"),
    "missing law": ("edit", "lanta/spec/cal_check/typ/model.params", ("law 17 ", "# law 17 "),
                    "missing law 17"),
    "repeated entry": ("edit", "lanta/spec/cal_check/typ/model.params",
                       ("done_ps 180\n", "done_ps 180\ndone_ps 180\n"), "done_ps is repeated"),
    "field too many": ("edit", "lanta/spec/cal_check/typ/model.params",
                       ("chain_ps 420", "chain_ps 420 ps"), "chain_ps takes one value"),
    "garbled calibration": ("edit", "lanta/spec/cal_check/typ/calibration.txt",
                            ("target 16 setting 38", "target 16 setting 38x"),
                            "typ/calibration.txt: line"),
    "missing target": ("edit", "lanta/spec/cal_check/typ/calibration.txt",
                       ("target 8 ", "# target 8 "), "missing target 8"),
    "missing calibration log": ("remove", "lanta/spec/cal_check/slow/command.log", None,
                                "slow/command.log: cannot be read"),
    "garbled calibration status": ("edit", "lanta/spec/cal_check/fast/command.log",
                                   ("CAL_FAIL 0", "CAL_FAIL no"), "fast/command.log: 'calibration:"),
    "no calibration status": ("edit", "lanta/spec/cal_check/typ/command.log",
                              ("calibration: ", "status: "),
                              "typ/command.log: 0 calibration status lines"),
    "garbled offset": ("edit", "lanta/spec/tda_offset/typ_temp_-40_vdd_1.08_sample_3/post.log",
                       ("offset_ps = 2.0", "offset_ps = two"), "sample_3/post.log"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_input_fails(case, tree, tmp_path, capsys):
    action, relative, change, message = BROKEN[case]
    path = os.path.join(tree, relative)
    if action == "remove":
        shutil.rmtree(path) if os.path.isdir(path) else os.remove(path)
    else:
        edit(path, *change)
    out = tmp_path / "out"
    assert generate(str(tree), out) == 1
    error = capsys.readouterr().err
    assert message in error
    assert not (out / "datasheet.md").exists()


def test_command_line_exit_status(tree, tmp_path):
    os.remove(os.path.join(tree, SPEC, "values.csv"))
    result = subprocess.run(
        [sys.executable, "doc/make_datasheet.py", "--run", str(tree), "--commit", COMMIT,
         "--layout", LAYOUT, "--out", str(tmp_path / "out")],
        capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "values.csv: cannot be read" in result.stderr
