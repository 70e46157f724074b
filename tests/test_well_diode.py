# ------------------------------------------------------------------------------
# test_well_diode.py   Well diode model against the kit's diode element
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_DIODE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "parasitics" / "sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice"
Q = 1.602176634e-19


def run(tmp_path, body, control, temp=27):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not KIT_DIODE.is_file():
        pytest.fail(f"the kit's n-well diode model is missing: {KIT_DIODE}")
    deck = tmp_path / "diode.sp"
    deck.write_text(f"""well diode test
.temp {temp}
.option scale=1e-6
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=0.98286
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=0.98954
.include "{KIT_DIODE}"
.include "{ROOT / 'netlist' / 'well_diode.spice'}"
{body}
.control
{control}
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, HOME=str(tmp_path)))
    assert done.returncode == 0 and not re.search(r"(?i)error", done.stdout + done.stderr), done.stdout[-2000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+\d.eE]+)$", done.stdout)}


# The kit element with ngspice's gmin taken out beside it, and the model, both
# at 0.8 V reverse; each source's current is the current into its node.
PAIR = """vk k 0 0.8
dk 0 k sky130_fd_pr__model__parasitic__diode_ps2nw area=3.779 pj=10.12
rk k 0 -1e12 noisy=0
vm m 0 0.8
xm m 0 well_diode a_um2=3.779 p_um=10.12
"""


@pytest.mark.parametrize("temp", [27, 50, 85])
def test_leakage_follows_the_kit(tmp_path, temp):
    found = run(tmp_path, PAIR, "op\nlet kit = i(vk)\nlet model = i(vm)\nprint kit model", temp)
    assert found["kit"] < 0 and found["model"] < 0, "the well must draw current from its node"
    assert found["model"] == pytest.approx(found["kit"], rel=0.01)


def test_leakage_at_85c_known_answer(tmp_path):
    found = run(tmp_path, PAIR, "op\nlet model = -i(vm)\nprint model", 85)
    assert found["model"] == pytest.approx(3.779 * 5.511e-15 + 10.12 * 1.141e-14, rel=1e-3)


def test_swapped_terminals_do_not_leak_the_same(tmp_path):
    body = "vm m 0 0.8\nxm 0 m well_diode a_um2=3.779 p_um=10.12\n"
    found = run(tmp_path, body, "op\nlet model = i(vm)\nprint model", 85)
    assert abs(found["model"]) > 1e-9, "a forward-biased well must conduct heavily"


def test_shot_noise_is_2qi(tmp_path):
    body = """vm m 0 dc 0.8 ac 1
rl m n 1e9 noisy=0
xm n 0 well_diode a_um2=3.779 p_um=10.12
"""
    control = """op
let leak = -i(vm)
print leak
noise v(n) vm lin 1 0.01 0.01
setplot noise1
let density = onoise_spectrum
print density"""
    found = run(tmp_path, body, control, 85)
    # At 0.01 Hz the node is the 1 Gohm load alone, so the density is R sqrt(2 q I).
    expected = 1e9 * (2 * Q * found["leak"]) ** 0.5
    assert found["leak"] == pytest.approx(3.779 * 5.511e-15 + 10.12 * 1.141e-14, rel=1e-2)
    assert found["density"] == pytest.approx(expected, rel=0.02)


def test_capacitance_follows_the_kit(tmp_path):
    body = """vk k 0 dc 0.8 ac 1
dk 0 k sky130_fd_pr__model__parasitic__diode_ps2nw area=3.779 pj=10.12
vm m 0 dc 0.8 ac 1
xm m 0 well_diode a_um2=3.779 p_um=10.12
"""
    control = """ac lin 1 1meg 1meg
let kit = -imag(i(vk)) / (2 * pi * 1e6)
let model = -imag(i(vm)) / (2 * pi * 1e6)
print kit model"""
    found = run(tmp_path, body, control)
    assert found["model"] == pytest.approx(found["kit"], rel=0.02)


def test_forward_bias_stays_finite_and_continuous(tmp_path):
    # At 0.3 V forward and 27 C the law is still exponential; at 5 V it has
    # gone linear, with the slope of the exponential at its joint.
    body = """vf f 0 -0.3
xf f 0 well_diode a_um2=1 p_um=1
vg g 0 -5
xg g 0 well_diode a_um2=1 p_um=1
"""
    found = run(tmp_path, body, "op\nlet low = i(vf)\nlet high = i(vg)\nprint low high", 27)
    vt = 1.0791 * 8.617e-5 * 300.15
    leak = 2.65e-18 + 3.0e-18
    assert found["low"] == pytest.approx(-leak * (1 - 2.718281828 ** (0.3 / vt)), rel=0.05)
    assert 0 < found["high"] < 1
    assert found["high"] == pytest.approx(leak * (2.718281828 ** 20 * (5 / vt - 19) - 1), rel=0.05)
