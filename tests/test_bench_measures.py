# ------------------------------------------------------------------------------
# test_bench_measures.py   Known answers for the benches' own measures
# ------------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import pytest

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
BAND_HZ = 100e3 - 10
INPUT_OHMS = 1e3

# limits of the specification's rows
LIMITS = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "doofold.limits.toml").read_text())
ROWS = {row["name"]: row for row in LIMITS["spec"]}
SETTLE_MAX_NS = ROWS["settle"]["max"]
PSRR_MIN_DB = ROWS["psrr"]["min"]
NOISE_MAX_UVRMS = ROWS["noise"]["max"]


def values(result, name, count):
    figures, log = result
    found = figures.get(name, [])
    assert len(found) == count, f"{name} printed {found}, not {count} values\n{log[-3000:]}"
    return found


def value(result, name):
    return values(result, name, 1)[0]


def assert_no_pass(result, name, passes):
    """No figure, or only figures that fail their row."""
    figures, log = result
    found = figures.get(name, [])
    assert not any(passes(number) for number in found), f"{name} printed {found}\n{log[-3000:]}"


def settle_ns(time_constant):
    """One pole from -0.7 V to +0.7 V, to 0.1% of 0.7 V."""
    return time_constant * math.log(1.4 / (0.001 * 0.7)) * 1e9


def thermal_uvrms(ohms):
    return math.sqrt(4 * BOLTZMANN * KELVIN * ohms * BAND_HZ) * 1e6


# step

def test_step_known_driver(run_bench):
    result = run_bench("step", "double_step_gain4.spice")
    assert value(result, "gain_vv") == pytest.approx(4, abs=1e-3)
    assert value(result, "settle_ns") == pytest.approx(settle_ns(20e-9), rel=0.01)
    assert values(result, "vout_min_v", 2) == pytest.approx([0.45, 0.45], abs=1e-3)
    assert values(result, "vout_max_v", 2) == pytest.approx([1.15, 1.15], abs=1e-3)


def test_step_inverting_keeps_sign(run_bench):
    result = run_bench("step", "double_step_inverting.spice")
    assert value(result, "gain_vv") == pytest.approx(-4, abs=1e-3)
    assert value(result, "settle_ns") == pytest.approx(settle_ns(20e-9), rel=0.01)


def test_step_settling_follows_time_constant(run_bench):
    # twice the known driver's time constant, so twice its settling time
    result = run_bench("step", "double_step_slow.spice")
    assert value(result, "settle_ns") == pytest.approx(2 * settle_ns(20e-9), rel=0.01)


def test_step_swing_sides_in_order(run_bench):
    # outn swings 3/7 of outp
    result = run_bench("step", "double_step_lopsided.spice")
    assert value(result, "gain_vv") == pytest.approx(4 * 13 / 14, abs=1e-3)
    assert values(result, "vout_min_v", 2) == pytest.approx([0.45, 0.5], abs=1e-3)
    assert values(result, "vout_max_v", 2) == pytest.approx([1.15, 1.1], abs=1e-3)


def test_step_last_crossing_counts(run_bench):
    # a 10 mV bump on outp falls through the band at 1620.93 ns
    result = run_bench("step", "double_step_glitch.spice")
    assert value(result, "settle_ns") == pytest.approx(1620.93 - 1200.5, abs=1)
    assert values(result, "vout_max_v", 2) == pytest.approx([1.16, 1.15], abs=1e-3)


def test_step_unsettled_fails(run_bench):
    result = run_bench("step", "double_step_unsettled.spice")
    assert_no_pass(result, "settle_ns", lambda number: number < SETTLE_MAX_NS)


def test_step_frozen_fails(run_bench):
    result = run_bench("step", "double_step_frozen.spice")
    assert value(result, "gain_vv") == pytest.approx(0, abs=1e-3)
    assert_no_pass(result, "settle_ns", lambda number: number < SETTLE_MAX_NS)


def test_step_dead_driver(run_bench):
    result = run_bench("step", "double_dead.spice")
    assert value(result, "gain_vv") == pytest.approx(0, abs=1e-3)
    assert_no_pass(result, "settle_ns", lambda number: number < SETTLE_MAX_NS)


# startup

@pytest.mark.parametrize("double, ready_us", [
    ("double_startup_late_cm.spice", 20),
    ("double_startup_late_vod.spice", 20),
    ("double_startup_late_sump.spice", 16),
    ("double_startup_late_sumn.spice", 16),
    ("double_startup_relapse.spice", 22.9),
    ("double_startup_lost.spice", 1002.9875),
])
def test_startup_ready_time(run_bench, double, ready_us):
    result = run_bench("startup", double)
    assert value(result, "ready_us") == pytest.approx(ready_us, abs=0.05)


def test_startup_never_ready(run_bench):
    result = run_bench("startup", "double_startup_never.spice")
    assert_no_pass(result, "ready_us", lambda number: number < 1000)


@pytest.mark.parametrize("bench, double, ready_us", [
    ("startup_slow", "double_slow_pup.spice", 10.0005),
    ("startup_slow", "double_slow_late_cm.spice", 29),
    ("reset", "double_reset_pup.spice", 10),
    ("reset", "double_reset_late_sump.spice", 15),
    ("reset", "double_reset_relapse.spice", 21.0005),
    ("power_down", "double_pd_supply.spice", 12.0005),
    ("power_down", "double_pd_wake_pup.spice", 12.0005),
    ("power_down", "double_pd_wake_cm.spice", 9.9),
    ("power_down", "double_pd_wake_sumn.spice", 7.0005),
    ("power_down", "double_pd_relapse.spice", 16.0005),
])
def test_ready_after_release(run_bench, bench, double, ready_us):
    # from the fall of rst, or of pd for power_down
    result = run_bench(bench, double)
    assert value(result, "ready_us") == pytest.approx(ready_us, abs=0.05)


@pytest.mark.parametrize("bench", ["startup_slow", "reset"])
def test_reset_that_never_ends(run_bench, bench):
    result = run_bench(bench, "double_slow_stuck.spice")
    assert_no_pass(result, "ready_us", lambda number: number < 1000)


# power

def test_power_known_current(run_bench):
    # the start-up surge ends before the window
    result = run_bench("power", "double_power_source.spice")
    assert value(result, "power_mw") == pytest.approx(0.3e-3 * 1.8 * 1e3, rel=0.01)


def test_power_follows_supply(run_bench):
    result = run_bench("power", "double_power_resistor.spice", vdd=1.62)
    assert value(result, "power_mw") == pytest.approx(1.62 ** 2 / 6e3 * 1e3, rel=0.01)


# offset

@pytest.mark.parametrize("double, vos_mv", [
    ("double_offset_positive.spice", 3),
    ("double_offset_negative.spice", -3),
])
def test_offset_sign(run_bench, double, vos_mv):
    result = run_bench("offset", double)
    assert value(result, "vos_mv") == pytest.approx(vos_mv, abs=0.01)


def test_offset_drift_shows(run_bench):
    result = run_bench("offset", "double_offset_drift.spice")
    assert value(result, "vos_mv") == pytest.approx(175, rel=0.01)


# psrr

def test_psrr_from_supply_pin(run_bench):
    # the pin sits 3 dB under the source, which must not count
    result = run_bench("psrr", "double_psrr_flat.spice")
    assert value(result, "psrr_db") == pytest.approx(20 * math.log10(4 / 0.004), abs=0.1)


def test_psrr_at_100khz(run_bench):
    result = run_bench("psrr", "double_psrr_poles.spice")
    expected = 20 * math.log10(4 / math.sqrt(2) / 0.004)
    assert value(result, "psrr_db") == pytest.approx(expected, abs=0.1)


def test_psrr_common_mode_at_1mhz(run_bench):
    result = run_bench("psrr", "double_psrr_cm.spice")
    assert value(result, "psrr_cm_1mhz_db") == pytest.approx(20, abs=0.01)
    assert value(result, "psrr_db") == pytest.approx(60, abs=0.1)


def test_psrr_common_mode_frequency(run_bench):
    # a high-pass that reads 80 dB at 100 kHz and 60 dB at 1 MHz
    result = run_bench("psrr", "double_psrr_cm_pole.spice")
    assert value(result, "psrr_cm_1mhz_db") == pytest.approx(60, abs=0.01)


def test_psrr_dead_driver(run_bench):
    result = run_bench("psrr", "double_dead.spice")
    assert_no_pass(result, "psrr_db", lambda number: number >= PSRR_MIN_DB)


# noise

def test_noise_unity_buffer(run_bench):
    # both input resistors, then 20 kohm at the output
    result = run_bench("noise", "double_noise_buffer.spice")
    expected = thermal_uvrms(2 * INPUT_OHMS + 20e3)
    assert value(result, "vin_uvrms") == pytest.approx(expected, rel=0.02)


def test_noise_divided_by_gain(run_bench):
    # 160 kohm at the output of gain 4 counts as 10 kohm at the input
    result = run_bench("noise", "double_noise_gain4.spice")
    expected = thermal_uvrms(2 * INPUT_OHMS + 160e3 / 16)
    assert value(result, "vin_uvrms") == pytest.approx(expected, rel=0.02)


def test_noise_dead_driver(run_bench):
    result = run_bench("noise", "double_dead.spice")
    assert_no_pass(result, "vin_uvrms", lambda number: number <= NOISE_MAX_UVRMS)


# power_down

def test_power_down_known_current(run_bench):
    # 300 uA while pd is low must not count
    result = run_bench("power_down", "double_pd_supply.spice")
    assert value(result, "idd_pd_ua") == pytest.approx(0.5, rel=0.01)


def test_power_down_current_before_window(run_bench):
    # 20 uA after pd rises and 50 uA while the inputs are up, both over before the window
    result = run_bench("power_down", "double_pd_early_current.spice")
    assert value(result, "idd_pd_ua") == pytest.approx(0.2, rel=0.01)


@pytest.mark.parametrize("double", [
    "double_pd_never.spice",
    "double_pd_sump_off.spice",
    "double_pd_pup_stuck.spice",
])
def test_power_down_never_ready(run_bench, double):
    result = run_bench("power_down", double)
    assert_no_pass(result, "ready_us", lambda number: number < 1000)
