# ------------------------------------------------------------------------------
# test_loop_measures.py   Known answers for the loop and open-loop benches
# ------------------------------------------------------------------------------

import cmath
import math

import pytest

# double_blocks.spice
GAIN, POLE_1, POLE_2 = 1000, 10e3, 3e6
CM_GAIN, CM_POLE_1, CM_POLE_2 = 50, 50e3, 1 / (2 * math.pi * 100e3 * 1e-12)
C_IN, C_F, C_GATE, R_SOURCE = 2e-12, 0.5e-12, 0.5e-12, 1e3
R_RESET = 500e3


def differential_loop(frequency, reset_conductance=0.0):
    s = 2j * math.pi * frequency
    amplifier = GAIN / ((1 + s / (2 * math.pi * POLE_1)) * (1 + s / (2 * math.pi * POLE_2)))
    input_branch = s * C_IN / (1 + s * R_SOURCE * C_IN)
    feedback = s * C_F + reset_conductance
    return amplifier * feedback / (feedback + input_branch + s * C_GATE)


def reset_loop(frequency):
    return differential_loop(frequency, 1 / R_RESET)


def common_mode_loop(frequency):
    s = 2j * math.pi * frequency
    return CM_GAIN / ((1 + s / (2 * math.pi * CM_POLE_1)) * (1 + s / (2 * math.pi * CM_POLE_2)))


def unity_crossing(gain):
    """The frequency where |gain| falls through one, by bisection on a log scale."""
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return low


def crossing(loop):
    """Unity crossing and phase margin of a loop gain."""
    frequency = unity_crossing(loop)
    return frequency, 180 + math.degrees(cmath.phase(loop(frequency)))


def open_loop_unity():
    return unity_crossing(lambda frequency: GAIN / ((1 + 1j * frequency / POLE_1) * (1 + 1j * frequency / POLE_2)))


# both loops

@pytest.mark.parametrize("bench, loop", [("stb_dm", differential_loop), ("stb_cm", common_mode_loop)])
def test_known_loop(run_bench, bench, loop):
    found, log = run_bench(bench, "double_blocks.spice")
    frequency, margin = crossing(loop)
    assert found["fc_mhz"][0] == pytest.approx(frequency / 1e6, rel=0.02), log[-2000:]
    assert found["pm_deg"][0] == pytest.approx(margin, abs=1.0)


def test_stb_dm_reset_loop_with_rst_high(run_bench):
    # the double joins each summing node to its output through 500 kohm while rst is high
    found, log = run_bench("stb_dm", "double_blocks.spice")
    _, margin = crossing(reset_loop)
    _, signal_margin = crossing(differential_loop)
    assert abs(margin - signal_margin) > 3
    assert found["pm_reset_deg"] == pytest.approx([margin], abs=1.0), log[-2000:]
    assert found["pm_deg"][0] == pytest.approx(signal_margin, abs=1.0)


def test_stb_dm_margin_is_not_its_complement(run_bench):
    found, _ = run_bench("stb_dm", "double_blocks.spice")
    assert 40 < found["pm_deg"][0] < 80


# open loop

def test_ol_gain_known_amplifier(run_bench):
    found, log = run_bench("ol_gain", "double_blocks.spice")
    assert found["gain_db"][0] == pytest.approx(20 * math.log10(GAIN), abs=0.05), log[-2000:]
    assert found["gbw_mhz"][0] == pytest.approx(open_loop_unity() / 1e6, rel=0.02)
    assert len(found["gain_swing_db"]) == 2
    assert found["gain_swing_db"] == pytest.approx([20 * math.log10(GAIN)] * 2, abs=0.05)


# loops that must not read as stable

def test_stb_dm_no_crossing_gives_no_margin(run_bench):
    found, _ = run_bench("stb_dm", "double_weak.spice")
    assert "pm_deg" not in found and "fc_mhz" not in found and "pm_reset_deg" not in found


def test_stb_cm_no_crossing_gives_no_margin(run_bench):
    found, _ = run_bench("stb_cm", "double_weak.spice")
    assert "pm_deg" not in found and "fc_mhz" not in found


def test_stb_dm_reversed_loop_has_no_margin(run_bench):
    found, _ = run_bench("stb_dm", "double_flipped.spice")
    assert "pm_deg" not in found or found["pm_deg"][0] < 10
    assert "pm_reset_deg" not in found or found["pm_reset_deg"][0] < 10


# offset gain

def test_dc_gain_unity_loop(run_bench):
    # gain 1000 inside a unity DC loop through the 1 Tohm returns
    found, log = run_bench("dc_gain", "double_blocks.spice")
    assert found["offset_gain"] == pytest.approx([GAIN / (GAIN + 1)], abs=1e-4), log[-2000:]


def test_dc_gain_leak_doubles(run_bench):
    # 1 Tohm from each summing node to ground halves the DC feedback
    leaks = "rlp sump vss 1t\nrln sumn vss 1t\n"
    found, log = run_bench("dc_gain", "double_blocks.spice", wire_loads=leaks)
    assert found["offset_gain"] == pytest.approx([2 * GAIN / (GAIN + 2)], abs=1e-4), log[-2000:]


def test_dc_gain_weak_amplifier(run_bench):
    # an OTA gain of one leaves half the offset at the output
    found, log = run_bench("dc_gain", "double_weak.spice")
    assert found["offset_gain"] == pytest.approx([0.5], abs=1e-4), log[-2000:]
