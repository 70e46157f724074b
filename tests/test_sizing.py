# ------------------------------------------------------------------------------
# test_sizing.py   Known answers for the gm/ID sizing and Vds/Vdsat table
# ------------------------------------------------------------------------------

import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sizing" / "size.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(SCRIPT.parent))
import size


def case(name):
    return (CASES / name).read_text()


def table_of(*names, corners=("tt", "ss_hot")):
    return size.vds_vdsat_table({corner: case(name) for corner, name in zip(corners, names)})


def square_sweep():
    device = size.Instance("xmsp", "nfet_01v8", {"w": 10.0}, "")
    return size.read_sweep(case("sizing_sweep_square.txt"), [("xmsp", device)], 10)["xmsp"]


# ------------------------------------------------------------------------------
# Vds/Vdsat table
# ------------------------------------------------------------------------------

def test_known_table():
    # xmt 0.5/0.2, xmsp 0.27/0.15, xmja 0.4/0.16, xn3 0.21/0.1 at exactly 0.1 uA
    table = table_of("sizing_op_known.txt", corners=["tt"])
    assert table.rows == {
        "xbias.xn3": {"tt": pytest.approx(2.1, abs=1e-9)},
        "xcmfb.xmja": {"tt": pytest.approx(2.5, abs=1e-9)},
        "xota.xmsp": {"tt": pytest.approx(1.8, abs=1e-9)},
        "xota.xmt": {"tt": pytest.approx(2.5, abs=1e-9)},
    }
    assert table.least["tt"] == ("xota.xmsp", pytest.approx(1.8, abs=1e-9))
    assert table.idle["tt"] == ["xfb.xs1p"]


def test_swapped_signs():
    # the tail's and the idle switch's rows negated
    known = table_of("sizing_op_known.txt", corners=["tt"])
    swapped = table_of("sizing_op_swapped.txt", corners=["tt"])
    assert swapped.rows == known.rows
    assert swapped.least == known.least
    assert swapped.rows["xota.xmt"]["tt"] == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize("name", ["sizing_op_worst_first.txt", "sizing_op_worst_last.txt"])
def test_worst_device_in_either_order(name):
    # xmkn 0.405/0.25 = 1.62 against 1.8 and 2.5
    table = table_of(name, corners=["tt"])
    assert table.least["tt"] == ("xota.xmkn", pytest.approx(1.62, abs=1e-9))
    assert table.overall == ("tt", "xota.xmkn", pytest.approx(1.62, abs=1e-9))


@pytest.mark.parametrize("order", [("sizing_op_hot.txt", "sizing_op_known.txt"),
                                   ("sizing_op_known.txt", "sizing_op_hot.txt")])
def test_worst_corner_in_either_order(order):
    # hot: xmt 0.31/0.2 = 1.55 is the worst of the table; known: xmsp 1.8
    corners = ["hot" if name == "sizing_op_hot.txt" else "known" for name in order]
    table = table_of(*order, corners=corners)
    assert table.corners == corners
    assert table.least["hot"] == ("xota.xmt", pytest.approx(1.55, abs=1e-9))
    assert table.least["known"] == ("xota.xmsp", pytest.approx(1.8, abs=1e-9))
    assert table.overall == ("hot", "xota.xmt", pytest.approx(1.55, abs=1e-9))


def test_device_idle_at_one_corner():
    # xn3 carries 0.05 uA in the hot case, xs1p 0.2 uA there and nothing in the known one
    table = table_of("sizing_op_known.txt", "sizing_op_hot.txt", corners=["known", "hot"])
    assert table.rows["xbias.xn3"] == {"known": pytest.approx(2.1, abs=1e-9)}
    assert table.rows["xfb.xs1p"] == {"hot": pytest.approx(3.0, abs=1e-9)}
    assert table.idle == {"known": ["xfb.xs1p"], "hot": ["xbias.xn3"]}


def test_table_agrees_with_the_audit():
    # the op bench's log at tt on the schematic
    text = case("op_doofold_tt.txt")
    result = size.op_audit.audit(size.op_audit.read_tables(text))
    table = size.vds_vdsat_table({"tt": text})
    assert table.least["tt"] == (size.short_name(result.worst.name), pytest.approx(result.minimum, rel=1e-12))
    assert len(table.idle["tt"]) == len(result.excluded)


@pytest.mark.parametrize("logs, reason", [
    ({"tt": "sizing_op_garbled.txt"}, "tt: line 18: '0.1S' is not a number"),
    ({"tt": "sizing_op_known.txt", "ss_hot": "sizing_op_garbled.txt"}, "ss_hot: line 18"),
    ({"tt": "sizing_op_known.txt", "ss_hot": "sizing_op_worst_first.txt"}, "device set differs"),
    ({"tt": "op_no_table.txt"}, "tt: no device table"),
])
def test_bad_table_fails(logs, reason):
    with pytest.raises(size.SizingError, match=reason):
        size.vds_vdsat_table({corner: case(name) for corner, name in logs.items()})


def test_no_corner_fails():
    with pytest.raises(size.SizingError, match="no corner"):
        size.vds_vdsat_table({})


def test_short_names():
    assert size.short_name("m.xdut.xota.xmt.msky1") == "xota.xmt"
    assert size.short_name("m.xdut.xcmfb.xmja.msk") == "xcmfb.xmja"


# ------------------------------------------------------------------------------
# Sizing arithmetic
# ------------------------------------------------------------------------------

def test_square_law_on_the_grid():
    # gm/ID = 2/Vov, so 10 /V is Vov 0.2 V: 40 uA in 10 um, 4 uA/um; 50 uA needs 12.5 um
    point = size.bias_point(square_sweep(), 10)
    assert point.vgs == pytest.approx(0.70, abs=1e-9)
    assert point.density == pytest.approx(4e-6, rel=1e-9)
    assert point.vdsat == pytest.approx(0.20, abs=1e-9)
    assert point.gain == pytest.approx(100, rel=1e-9)

    sized = size.size(50e-6, point, 2.0)
    assert sized.width == pytest.approx(12.5, rel=1e-9)
    assert sized.length == 2.0
    assert sized.ro == pytest.approx(1 / (0.1 * 50e-6), rel=1e-9)


def test_square_law_between_points():
    # 16 /V is Vov 0.125 V and 1.5625 uA/um; the 50 mV grid allows a few percent
    point = size.bias_point(square_sweep(), 16)
    assert point.vgs == pytest.approx(0.625, abs=0.01)
    assert point.density == pytest.approx(1e-3 * 0.125 ** 2 / 10, rel=0.05)
    assert size.size(20e-6, point, 1.0).width == pytest.approx(20e-6 / 1.5625e-6, rel=0.05)


def test_negated_current():
    # a PMOS sweep printed with negative drain current sizes the same
    sweep = square_sweep()
    negated = dataclasses.replace(sweep, current=[-value for value in sweep.current])
    assert size.bias_point(negated, 10) == size.bias_point(sweep, 10)


def test_rising_branch_skipped():
    # leakage makes gm/ID rise from 5 at 0.45 V to the peak; 10 /V must come from above the peak
    sweep = square_sweep()
    leaky = size.Sweep(sweep.width, [0.45] + sweep.vgs, [1e-7] + sweep.current, [5e-7] + sweep.gm,
                       [1e-8] + sweep.gds, [0.05] + sweep.vdsat)
    assert size.bias_point(leaky, 10).vgs == pytest.approx(0.70, abs=1e-9)


@pytest.mark.parametrize("gm_id, reason", [(50, "above the sweep's peak"), (3, "below the sweep's least")])
def test_unreachable_gm_id_fails(gm_id, reason):
    with pytest.raises(size.SizingError, match=reason):
        size.bias_point(square_sweep(), gm_id)


def test_garbled_sweep_fails():
    device = size.Instance("xmsp", "nfet_01v8", {"w": 10.0}, "")
    with pytest.raises(size.SizingError, match="sweep line 6 holds"):
        size.read_sweep(case("sizing_sweep_garbled.txt"), [("xmsp", device)], 10)


def test_short_sweep_fails():
    device = size.Instance("xmsp", "nfet_01v8", {"w": 10.0}, "")
    with pytest.raises(size.SizingError, match="10 points, not 361"):
        size.read_sweep(case("sizing_sweep_square.txt"), [("xmsp", device)], size.sweep_points(1.8))


def test_wrong_columns_fail():
    device = size.Instance("xmkp", "nfet_01v8", {"w": 10.0}, "")
    with pytest.raises(size.SizingError, match="not those saved"):
        size.read_sweep(case("sizing_sweep_square.txt"), [("xmkp", device)], 10)


def test_parting():
    assert size.parting(100, 160) == pytest.approx(1.6)
    assert size.parting(160, 100) == pytest.approx(0.625)
    assert size.parting(100, 150) is None
    assert size.parting(150, 100) is None


def test_starting_currents():
    # 0.18 um example: 100 uA tail, 80 uA folding with 10 uA on vcmc, 30 uA branch
    currents = size.STARTS[0].currents()
    assert currents == pytest.approx({"tail": 100e-6, "pair": 50e-6, "sink": 70e-6, "common": 10e-6,
                                      "branch": 30e-6})
    assert size.STARTS[1].currents()["branch"] == pytest.approx(47.5e-6)


# ------------------------------------------------------------------------------
# Netlist and kit
# ------------------------------------------------------------------------------

def test_netlist_reader():
    instances = size.read_netlist(CASES / "sizing_netlist.spice")
    assert list(instances) == ["xmsp", "xmlp"]
    sink = instances["xmsp"]
    assert sink.model == "nfet_01v8"
    assert sink.parameters == {"l": 6, "w": 525, "nf": 35, "ad": 78.3, "as": 78.3, "pd": 550.44, "ps": 550.44}
    assert sink.comment == "87.5 uA, area for flicker noise"
    assert instances["xmlp"].comment == ""


def test_garbled_netlist_fails():
    with pytest.raises(size.SizingError, match="'w=19O' is not a number"):
        size.read_netlist(CASES / "sizing_netlist_garbled.spice")


def test_kit_files_per_corner():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    corner = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -20, "res": "high", "cap": "high"}
    files = size.kit_files(corner, os.environ["PDK_ROOT"])
    assert files[0] == kit / "continuous" / "parameters_fet_ss.spice"
    assert files[1] == kit / "continuous" / "parameters_res_high.spice"
    assert kit / "corners" / "ss.spice" in files
    assert kit / "corners" / "ss" / "specialized_cells.spice" in files
    assert files[-2:] == [kit / "rescap" / "res_high__cap_high.spice",
                          kit / "rescap" / "res_high__cap_high__lin.spice"]
    typical = size.kit_files({"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}, os.environ["PDK_ROOT"])
    assert typical[-1] == kit / "rescap" / "res_typical__cap_typical__lin.spice"


def test_missing_kit_fails(tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
    with pytest.raises(size.SizingError, match="kit file .*parameters_fet_tt.spice is missing"):
        size.kit_files(corner, tmp_path)


def test_signoff_includes(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.param vdd=1.8\n.include /kit/a.spice\n.include /kit/b.spice\n"
                    ".include cells.spice\n.include later.spice\n")
    assert size.signoff_includes(deck) == [Path("/kit/a.spice"), Path("/kit/b.spice")]


def test_script_without_kit_fails(tmp_path):
    # the kit is checked before any run, so this takes no simulation
    before = size.REPORT.read_bytes() if size.REPORT.exists() else None
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT,
                         env={**os.environ, "PDK_ROOT": str(tmp_path)})
    assert run.returncode != 0
    assert "is missing" in run.stderr
    assert len(run.stderr.splitlines()) == 1
    assert (size.REPORT.read_bytes() if size.REPORT.exists() else None) == before


# ------------------------------------------------------------------------------
# Sweep deck in ngspice
# ------------------------------------------------------------------------------

def test_sweep_deck_on_square_law(tmp_path):
    # Level 1 at |Vds| 0.5 V: gm/ID 10 is Vov 0.2 V, 100 uA/V^2 x 0.04 V^2 x 1.05 = 4.2 uA/um for
    # the NMOS of kp 200u and half that for the PMOS, gain 2 x 1.05 / (0.1 x 0.2) = 105.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    geometry = {"l": 1.0, "w": 10.0, "nf": 2.0, "ad": 1.0, "as": 1.0, "pd": 4.0, "ps": 4.0}
    devices = [("xmn", size.Instance("xmn", "nfet_01v8", geometry, "")),
               ("xmp", size.Instance("xmp", "pfet_01v8", geometry, ""))]
    header = f".include {CASES / 'sizing_standin.spice'}\n"
    deck = size.sweep_deck("sizing stand-in sweep", header, 27, 1.8, devices)
    sweeps = size.run_sweep(tmp_path / "tt", deck, devices, 1.8)

    nmos = size.bias_point(sweeps["xmn"], 10)
    assert nmos.vgs == pytest.approx(0.70, abs=1e-6)
    assert nmos.density == pytest.approx(4.2e-6, rel=1e-4)
    assert nmos.vdsat == pytest.approx(0.20, abs=1e-6)
    assert nmos.gain == pytest.approx(105, rel=1e-4)
    assert size.size(42e-6, nmos, 1.0).width == pytest.approx(10, rel=1e-4)

    pmos = size.bias_point(sweeps["xmp"], 10)
    assert pmos.vgs == pytest.approx(0.70, abs=1e-6)
    assert pmos.density == pytest.approx(2.1e-6, rel=1e-4)


def test_sweep_deck_failure(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    geometry = {"l": 1.0, "w": 10.0, "nf": 1.0, "ad": 1.0, "as": 1.0, "pd": 4.0, "ps": 4.0}
    devices = [("xmn", size.Instance("xmn", "nfet_01v8_lvt", geometry, ""))]
    header = f".include {CASES / 'sizing_standin.spice'}\n"
    deck = size.sweep_deck("sizing stand-in sweep", header, 27, 1.8, devices)
    with pytest.raises(size.SizingError, match="ngspice failed"):
        size.run_sweep(tmp_path / "tt", deck, devices, 1.8)
