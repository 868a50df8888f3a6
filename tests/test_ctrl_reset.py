import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
SCRIPT = os.path.join(ROOT, "bench", "ctrl_reset.py")
sys.path.insert(0, os.path.join(ROOT, "bench"))
import ctrl_reset as cr  # noqa: E402


def run_bench(rtl, work):
    return subprocess.run([sys.executable, SCRIPT, "--rtl", str(rtl), "--work", str(work)],
                          capture_output=True, text=True)


def figure(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    assert len(lines) == 1, result.stdout + result.stderr
    return int(lines[0].split("=")[1])


def patched_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "rtl", "lanta_ctrl.sv"), copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", os.path.join(HERE, "cases", patch)], cwd=copy, check=True)
    return copy / "rtl" / "lanta_ctrl.sv"


# the controller and planted cases

def test_controller_has_no_unknown_output(tmp_path):
    result = run_bench(os.path.join(ROOT, "rtl", "lanta_ctrl.sv"), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result) == 0


def test_unreset_valid_is_counted_with_its_status_bit(tmp_path):
    result = run_bench(patched_copy(tmp_path, "valid_unreset.patch"), tmp_path / "work")
    assert result.returncode == 0, result.stderr
    assert figure(result) == 2
    assert "unknown bits in VALID: 1" in result.stdout
    assert "unknown bits in RDATA: 1" in result.stdout


def test_unknown_after_release_is_counted(tmp_path):
    result = run_bench(os.path.join(HERE, "cases", "late_unknown.sv"), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result) == 2


# failures

def test_syntax_error_fails_without_figure(tmp_path):
    broken = tmp_path / "lanta_ctrl.sv"
    text = open(os.path.join(ROOT, "rtl", "lanta_ctrl.sv")).read()
    broken.write_text(text.replace("endmodule", "endmodul"))
    result = run_bench(broken, tmp_path / "work")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_missing_rtl_fails(tmp_path):
    result = run_bench(tmp_path / "absent.sv", tmp_path)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


PORTS = [("input", 1, "CLK_REF"), ("input", 1, "RST_N"), ("output", 4, "CODE"), ("output", 1, "VALID")]


def test_count_adds_the_ports():
    log = "port CODE 4 3\nport VALID 1 1\nreset test end\n"
    assert cr.count_unknown(log, PORTS) == (4, {"CODE": 3, "VALID": 1})


@pytest.mark.parametrize("log", [
    "port CODE 4 0\nport VALID 1 0\n",
    "port CODE 4 0\nreset test end\n",
    "port CODE 4 x\nport VALID 1 0\nreset test end\n",
    "port CODE 4 5\nport VALID 1 0\nreset test end\n",
    "port CODE 4 0\nport CODE 4 0\nport VALID 1 0\nreset test end\n",
    "port CODE 2 0\nport VALID 1 0\nreset test end\n",
    "",
])
def test_garbled_or_short_log_fails(log):
    with pytest.raises(cr.ResetError):
        cr.count_unknown(log, PORTS)


def test_ports_of_the_controller():
    ports = cr.parse_ports(open(os.path.join(ROOT, "rtl", "lanta_ctrl.sv")).read())
    widths = {name: width for _, width, name in ports}
    assert widths["RDATA"] == 16 and widths["CAL_CODE"] == 11 and widths["VALID"] == 1
    assert ("input", 1, "RING_DIV") in ports


def test_unparsed_port_fails():
    with pytest.raises(cr.ResetError):
        cr.parse_ports("module lanta_ctrl (input logic CLK_REF, input logic RST_N, output logic [W:0] CODE);")
