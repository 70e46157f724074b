# ------------------------------------------------------------------------------
# test_op_audit.py   Checks of the operating-point audit
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "op_audit.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(SCRIPT.parent))
import op_audit


def audit_case(name):
    return op_audit.audit(op_audit.read_tables((CASES / name).read_text()))


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def figure_lines(output):
    return [line for line in output.splitlines() if "=" in line]


# known answers

def test_synthetic_table():
    result = audit_case("op_synthetic.txt")
    assert result.minimum == pytest.approx(1.8, abs=1e-6)
    assert result.worst.name == "m.xdut.xota.xmp1.msky"


def test_swapped_signs():
    # PMOS rows negated, and an NMOS conducting backwards with negative vds only
    result = audit_case("op_pmos_swapped.txt")
    assert result.minimum == pytest.approx(1.8, abs=1e-6)
    assert result.worst.name == "m.xdut.xota.xmp1.msky"


@pytest.mark.parametrize("name", ["op_worst_first.txt", "op_worst_last.txt"])
def test_worst_in_either_order(name):
    result = audit_case(name)
    assert result.minimum == pytest.approx(1.62, abs=1e-6)
    assert result.worst.name == "m.xdut.xota.xmn5.msky"


def test_idle_device_excluded():
    result = audit_case("op_synthetic.txt")
    assert [device.name for device in result.excluded] == ["m.xdut.xfb.xmr1.msky1"]


def test_fold_ratio_by_kind():
    # pair 2 x 50 uA, one 6 um sink of 90 uA; the 1 um cascode and the idle switch do not count
    devices = op_audit.read_tables((CASES / "op_synthetic.txt").read_text())
    assert op_audit.fold_ratio(devices) == pytest.approx(0.9, abs=1e-9)


def test_fold_ratio_swapped_signs():
    devices = op_audit.read_tables((CASES / "op_pmos_swapped.txt").read_text())
    assert op_audit.fold_ratio(devices) == pytest.approx(0.9, abs=1e-9)


def test_fold_ratio_of_the_driver():
    # the op bench's log at tt on the schematic, summed here by instance name instead
    devices = op_audit.read_tables((CASES / "op_doofold_tt.txt").read_text())
    current = {device.name: abs(device.values["id"]) for device in devices}
    sinks = sum(current[f"m.xdut.xota.{name}.msky"] for name in ("xmsp", "xmsn", "xmkp", "xmkn"))
    pair = sum(current[f"m.xdut.xota.{name}.msky"] for name in ("xmip", "xmin"))
    assert 1.5 < sinks / pair < 2.0
    assert op_audit.fold_ratio(devices) == pytest.approx(sinks / pair, rel=1e-9)


def test_script_output():
    run = run_script(CASES / "op_synthetic.txt")
    assert run.returncode == 0, run.stderr
    assert figure_lines(run.stdout) == ["vds_vdsat_min = 1.8", "fold_ratio = 0.9"]
    assert "excluded, carrying under 0.1 uA: m.xdut.xfb.xmr1.msky1" in run.stdout.splitlines()


def test_ngspice_sample():
    # xmn2 row of the printed table: vds 0.164824 V, vdsat 0.131516 V
    result = audit_case("op_ngspice_sample.txt")
    assert result.minimum == pytest.approx(1.253262, abs=1e-6)
    assert result.worst.name == "m.xdut.xmirror.xmn2.m"
    assert [device.name for device in result.excluded] == ["m.xdut.xsw.xmsw.msky1"]


def test_log_from_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "op_synthetic.txt").read_text())
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                         cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    assert figure_lines(run.stdout) == ["vds_vdsat_min = 1.8", "fold_ratio = 0.9"]


# failures

@pytest.mark.parametrize("name, reason", [
    ("op_garbled_value.txt", "is not a number"),
    ("op_short_row.txt", "row vds has 2 values for 3 devices"),
    ("op_no_table.txt", "no device table"),
    ("op_duplicate_name.txt", "share a truncated name"),
    ("op_no_vdsat.txt", "lacks vdsat"),
    ("op_all_idle.txt", "no device carries"),
    ("op_zero_vdsat.txt", "vdsat 0.0"),
    ("op_no_length.txt", "lacks l"),
    ("op_ngspice_sample.txt", "no device under m.xdut.xota."),
])
def test_bad_log_fails(name, reason):
    run = run_script(CASES / name)
    assert run.returncode != 0
    assert reason in run.stderr
    assert len(run.stderr.splitlines()) == 1
    assert figure_lines(run.stdout) == []


def test_missing_file_fails(tmp_path):
    run = run_script(tmp_path / "absent.log")
    assert run.returncode != 0
    assert "cannot read" in run.stderr
    assert figure_lines(run.stdout) == []


def test_empty_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("\n")
    run = run_script(tmp_path / "run.log")
    assert run.returncode != 0
    assert "is empty" in run.stderr
