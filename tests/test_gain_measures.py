# ------------------------------------------------------------------------------
# test_gain_measures.py   Known answers for the gain-code benches' measures
# ------------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import pytest

from test_bench_measures import INPUT_OHMS, assert_no_pass, settle_ns, thermal_uvrms, value, values

# the project's own rows on the gain code
CONFIG = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "doofold.toml").read_text())
ROWS = {row["name"]: row for row in CONFIG["spec"]}
SETTLE_MAX_NS = ROWS["settle_gain"]["max"]
CODES = ["01", "10", "11"]


def ratio_passes(code, number):
    row = ROWS[f"gain_ratio_{code}"]
    return row["min"] <= number <= row["max"]


# step_gain

def test_step_gain_known_codes(run_bench_once):
    result = run_bench_once("step_gain", "double_gain_code.spice")
    for code, gain in [("00", 4), ("01", 3), ("10", 2), ("11", 1)]:
        assert value(result, f"gain_{code}_vv") == pytest.approx(gain, abs=1e-3)
    for code, ratio in [("01", 0.75), ("10", 0.5), ("11", 0.25)]:
        assert value(result, f"ratio_{code}") == pytest.approx(ratio, abs=1e-4)
        assert ratio_passes(code, value(result, f"ratio_{code}"))


def test_step_gain_settling_by_code(run_bench_once):
    # time constants of 20, 30 and 40 ns at codes 01, 10 and 11
    result = run_bench_once("step_gain", "double_gain_code.spice")
    expected = [settle_ns(tau) for tau in (20e-9, 30e-9, 40e-9)]
    assert values(result, "settle_ns", 3) == pytest.approx(expected, rel=0.01)


def test_step_gain_full_scale_swing(run_bench_once):
    # each code's full-scale step takes both outputs from 0.45 V to 1.15 V
    result = run_bench_once("step_gain", "double_gain_code.spice")
    assert values(result, "vout_min_v", 6) == pytest.approx([0.45] * 6, abs=1e-3)
    assert values(result, "vout_max_v", 6) == pytest.approx([1.15] * 6, abs=1e-3)


def test_step_gain_swapped_bits_fail(run_bench):
    result = run_bench("step_gain", "double_gain_swapped.spice")
    assert value(result, "ratio_01") == pytest.approx(0.5, abs=1e-4)
    assert value(result, "ratio_10") == pytest.approx(0.75, abs=1e-4)
    assert value(result, "ratio_11") == pytest.approx(0.25, abs=1e-4)
    assert not ratio_passes("01", value(result, "ratio_01"))
    assert not ratio_passes("10", value(result, "ratio_10"))


@pytest.mark.parametrize("side, other", [("outn", "outp"), ("outp", "outn")])
def test_step_gain_swing_sides_in_order(run_bench, side, other):
    # the named side carries 0.45, 0.4 and 0.35 of the output at codes 01, 10, 11
    result = run_bench("step_gain", f"double_gain_lopsided_{side}.spice")
    lows = [0.485, 0.52, 0.555]
    highs = [1.115, 1.08, 1.045]
    if side == "outn":
        expected_min = [number for low in lows for number in (0.45, low)]
        expected_max = [number for high in highs for number in (1.15, high)]
    else:
        expected_min = [number for low in lows for number in (low, 0.45)]
        expected_max = [number for high in highs for number in (high, 1.15)]
    assert values(result, "vout_min_v", 6) == pytest.approx(expected_min, abs=1e-3)
    assert values(result, "vout_max_v", 6) == pytest.approx(expected_max, abs=1e-3)


def test_step_gain_frozen_fails(run_bench):
    # follows at code 00, holds -0.7 V through the main edge at the others
    result = run_bench("step_gain", "double_gain_frozen.spice")
    assert value(result, "gain_00_vv") == pytest.approx(4, abs=1e-3)
    for code in CODES:
        assert value(result, f"gain_{code}_vv") == pytest.approx(0, abs=1e-3)
        assert_no_pass(result, f"ratio_{code}", lambda number, code=code: ratio_passes(code, number))
    assert_no_pass(result, "settle_ns", lambda number: number < SETTLE_MAX_NS)


def test_step_gain_dead_driver(run_bench):
    result = run_bench("step_gain", "double_dead.spice")
    assert value(result, "gain_00_vv") == pytest.approx(0, abs=1e-3)
    for code in CODES:
        assert_no_pass(result, f"ratio_{code}", lambda number, code=code: ratio_passes(code, number))
    assert_no_pass(result, "settle_ns", lambda number: number < SETTLE_MAX_NS)


# noise at each code

def test_noise_each_code_through_its_gain(run_bench):
    # 160 kohm at the output over gains of 4, 3, 2 and 1, beside both input resistors
    result = run_bench("noise", "double_noise_code.spice")
    for name, gain in [("vin_uvrms", 4), ("vin_01_uvrms", 3), ("vin_10_uvrms", 2), ("vin_11_uvrms", 1)]:
        expected = thermal_uvrms(2 * INPUT_OHMS + 160e3 / gain ** 2)
        assert value(result, name) == pytest.approx(expected, rel=0.02), name


def test_noise_codes_dead_driver(run_bench):
    result = run_bench("noise", "double_dead.spice")
    for code in CODES:
        assert_no_pass(result, f"vin_{code}_uvrms", lambda number: math.isfinite(number))


# bank gate resistance

def test_tgate_largest_resistance_of_each_gate(run_bench):
    # largest at the top, at the bottom, throughout and in the middle of the range
    result = run_bench("tgate", "double_tgate.spice")
    assert values(result, "tgate_ohm", 4) == pytest.approx([160, 170, 130, 190], abs=0.5)


def test_tgate_open_gate_shows(run_bench):
    result = run_bench("tgate", "double_tgate_open.spice")
    assert values(result, "tgate_ohm", 4) == pytest.approx([150, 150, 150, 1e9], rel=1e-3)
