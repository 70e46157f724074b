# ------------------------------------------------------------------------------
# test_model_fit.py   Known answers for the model bench's fits
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit

OSDI = ROOT / "build" / "model" / "doofold_ota.osdi"


def open_loop(frequency, a0, p1, p2, fz, fp):
    return fit.two_pole(frequency, a0, p1, p2) * (1 + 1j * frequency / fz) / (1 + 1j * frequency / fp)


FREQUENCY = np.logspace(0, 9, 361)


# time constant

@pytest.mark.parametrize("sign", [1, -1])
def test_single_pole_step(sign):
    time = np.linspace(0, 600e-9, 3001)
    value = 0.8 + sign * 0.7 * (1 - np.exp(-time / 30e-9))
    assert fit.fit_time_constant(time, value) == pytest.approx(30e-9, rel=0.01)


def test_time_constant_needs_a_settling_record():
    time = np.linspace(0, 600e-9, 3001)
    with pytest.raises(fit.FitError):
        fit.fit_time_constant(time, np.full_like(time, 0.8))
    with pytest.raises(fit.FitError):
        fit.fit_time_constant(time, np.where(time > 0, np.nan, 0.0))


# open loop

def test_open_loop_known_answer():
    gain = open_loop(FREQUENCY, 2000, 15e3, 70e6, 2.0e6, 2.06e6)
    a0, p1, p2, fz, fp = fit.fit_open_loop(FREQUENCY, gain)
    assert a0 == pytest.approx(2000, rel=1e-3)
    assert p1 == pytest.approx(15e3, rel=0.01)
    assert p2 == pytest.approx(70e6, rel=0.05)
    assert fp / fz == pytest.approx(1.03, rel=0.003)
    assert math.sqrt(fz * fp) == pytest.approx(math.sqrt(2.0e6 * 2.06e6), rel=0.1)


def test_open_loop_without_doublet():
    a0, p1, p2, fz, fp = fit.fit_open_loop(FREQUENCY, fit.two_pole(FREQUENCY, 1000, 30e3, 50e6))
    assert (a0, p1) == (pytest.approx(1000, rel=1e-3), pytest.approx(30e3, rel=0.01))
    assert p2 == pytest.approx(50e6, rel=0.05)
    assert fz == fp


def test_open_loop_inverted_fails():
    with pytest.raises(fit.FitError, match="inverted"):
        fit.fit_open_loop(FREQUENCY, -fit.two_pole(FREQUENCY, 2000, 15e3, 70e6))


@pytest.mark.parametrize("damage", ["nan", "short", "reversed"])
def test_open_loop_garbled_fails(damage):
    frequency, gain = FREQUENCY.copy(), fit.two_pole(FREQUENCY, 2000, 15e3, 70e6)
    if damage == "nan":
        gain[100] = np.nan
    elif damage == "short":
        frequency, gain = frequency[:5], gain[:5]
    else:
        frequency = frequency[::-1]
    with pytest.raises(fit.FitError):
        fit.fit_open_loop(frequency, gain)


# slew and swing

def test_slew_rate_either_sign():
    time = np.array([0, 1e-9, 1e-9, 2e-9, 12e-9, 13e-9])
    value = np.array([0, 0, 0, 0, -0.2, -0.2])
    assert fit.slew_rate(time, value) == pytest.approx(20e6, rel=1e-9)


def test_slew_rate_backwards_time_fails():
    with pytest.raises(fit.FitError):
        fit.slew_rate(np.array([0, 2e-9, 1e-9]), np.array([0, 1, 2]))


@pytest.mark.parametrize("order", [1, -1])
def test_swing_limits_take_the_weaker_side(order):
    records = [np.array([0.10, 1.70]), np.array([0.09, 1.66])][::order]
    assert fit.swing_limits(records) == (pytest.approx(1.66), pytest.approx(0.10))


def test_swing_limits_that_never_part_fail():
    with pytest.raises(fit.FitError):
        fit.swing_limits([np.array([0.8, 0.8]), np.array([0.8, 0.8])])


def test_compression_known_answer():
    assert fit.fit_compression(2000, 2000 / (1 + 3 * 0.25)) == pytest.approx(1.4, rel=1e-9)
    assert fit.fit_compression(2000, 2100) == math.inf
    with pytest.raises(fit.FitError):
        fit.fit_compression(2000, -1)


# noise

def test_noise_known_answer():
    frequency = np.logspace(1, 5, 41)
    density = 20e-9 * np.sqrt(1 + 8e3 / frequency)
    en, corner = fit.fit_noise(frequency, density)
    assert en == pytest.approx(20e-9, rel=0.01)
    assert corner == pytest.approx(8e3, rel=0.01)


def test_noise_garbled_fails():
    with pytest.raises(fit.FitError):
        fit.fit_noise(np.logspace(1, 5, 41), np.full(41, np.nan))


# distortion

def test_thd_known_harmonic():
    time = np.linspace(0, 5e-3, 50001)
    value = 0.7 * np.sin(2 * math.pi * 1e3 * time) + 0.7e-3 * np.sin(2 * math.pi * 3e3 * time + 0.4)
    assert fit.thd_dbc(time, value, 1e3) == pytest.approx(-60, abs=0.05)


def test_thd_needs_whole_periods():
    time = np.linspace(0, 2e-3, 20001)
    with pytest.raises(fit.FitError):
        fit.thd_dbc(time, np.sin(2 * math.pi * 1e3 * time), 1e3)


# comparison

@pytest.mark.parametrize("model_ns, transistor_ns", [(330, 300), (270, 300)])
def test_settle_error_either_side(model_ns, transistor_ns):
    assert fit.settle_error_pct(model_ns, transistor_ns) == pytest.approx(10, rel=1e-9)


def test_settle_error_without_a_time_fails():
    with pytest.raises(fit.FitError):
        fit.settle_error_pct(300, 0)


# data files

@pytest.mark.parametrize("text, reason", [
    ("time v\n0 1\n1 2\n2 x\n", "not a row of numbers"),
    ("time v\n0 1\n1 2 3\n2 3\n", "columns"),
    ("time v\n", "no data"),
])
def test_bad_data_file_fails(tmp_path, text, reason):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(fit.FitError, match=reason):
        fit.read_columns(path, 2)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_columns(tmp_path / "absent.dat", 2)


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py")], capture_output=True, text=True,
                          cwd=ROOT, env=environment)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stderr
    assert "settle_error_pct" not in done.stdout


# ngspice runs of the bench

def small_deck(tmp_path):
    deck = tmp_path / "small.sp"
    deck.write_text("small deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n")
    return deck


@pytest.mark.parametrize("init, passes", [
    ("set num_threads=1\nset ngbehavior=hsa\n", True),
    ("set num_threads=1\n", False),
])
def test_run_needs_the_kit_mode(tmp_path, monkeypatch, init, passes):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "init").mkdir()
    (tmp_path / "init" / ".spiceinit").write_text(init)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "init"))
    monkeypatch.setenv("HOME", str(tmp_path))
    deck = small_deck(tmp_path)
    if passes:
        assert "v(a) = 1" in fit.run(deck).replace("1.000000e+00", "1")
    else:
        with pytest.raises(fit.FitError, match="compatibility mode"):
            fit.run(deck)


def test_sine_body_quiet_supply_and_sine():
    body = fit.sine_body()
    assert re.search(r"(?m)^vinp\s+\S+\s+\S+\s+sin\(0\.8 0\.0875 1000\)$", body)
    assert re.search(r"(?m)^vinn\s+\S+\s+\S+\s+sin\(0\.8 -0\.0875 1000\)$", body)
    assert re.search(r"(?m)^vr100\s+\S+\s+\S+\s+dc 0$", body)
    assert re.search(r"(?m)^vr1m\s+\S+\s+\S+\s+dc 0$", body)
    assert not re.search(r"(?m)^vin[pn]\s.*pwl\(", body)
    assert ".nodeset" not in body


def test_sine_body_without_ripple_source_fails():
    text = re.sub(r"(?m)^vr1m .*$", "vr1m  vr2    0      dc 0", fit.bench_body("step", True))
    with pytest.raises(fit.FitError, match="vr1m"):
        fit.sine_body(text)


# the compiled model against its own parameters

def run_model(tmp_path, control):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing; run make model")
    deck = tmp_path / "model.sp"
    deck.write_text(f"""model test
.control
pre_osdi {OSDI}
.endc
.model ota doofold_ota a0=1000 p1=20k p2=200meg fz=1meg fp=1meg sr=10e6 vmax=1.6 vmin=0.1 cin=0 en=0 fcorner=0
vdd vdd 0 1.8
vcm vcmref 0 0.8
vip vip 0 dc 0.8 ac 0.5 pwl(0 0.8 1u 0.8 1.001u 0.9)
vin vin 0 dc 0.8 ac -0.5 pwl(0 0.8 1u 0.8 1.001u 0.7)
nota vdd 0 vip vin vop von vcmref ota
cop vop 0 1p
con von 0 1p
{control}
.end
""")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: values[0] for name, values in fit.figures(done.stdout).items()}


def test_model_gain_and_pole(tmp_path):
    found = run_model(tmp_path, """.control
ac dec 50 1 1g
let g = mag(v(vop) - v(von))
meas ac dc_gain find g at=10
meas ac corner when g=707.1
.endc""")
    assert found["dc_gain"] == pytest.approx(1000, rel=1e-3)
    assert found["corner"] == pytest.approx(20e3, rel=0.02)


def test_model_slew_and_swing(tmp_path):
    found = run_model(tmp_path, """.control
tran 1n 3u
let vod = v(vop) - v(von)
let rate = deriv(vod)
meas tran fastest max rate from=1u to=1.3u
meas tran high max v(vop)
meas tran low min v(von)
print fastest high low
.endc""")
    assert found["fastest"] == pytest.approx(10e6, rel=0.05)
    assert found["high"] == pytest.approx(1.6, abs=0.03)
    assert found["low"] == pytest.approx(0.1, abs=0.03)
