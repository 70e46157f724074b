# ------------------------------------------------------------------------------
# test_plots.py   Known answers for the datasheet plots' own measures
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

# the plot script, loaded from doc/
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

FINAL_V = 0.69
TAU_S   = 40e-9

DECK = """title
vsup  vsrc   0      dc {vdd} ac 0
.include cells.spice
.control
tran 1n 1u
print v(outp)
.endc
.param vdd=1.8
.end
"""


def step_waveform():
    """A settling step after the main edge, sampled unevenly as a transient run is."""
    time = np.concatenate((np.linspace(0, 1.2e-6, 50), 1.2e-6 + np.geomspace(1e-10, 1.6e-6, 400)))
    vod = np.where(time < 1.2e-6, -FINAL_V, FINAL_V - 2 * FINAL_V * np.exp(-(time - 1.2e-6) / TAU_S))
    return time, vod


def write(path, text):
    path.write_text(text)
    return path


# step: final value and settling band

def test_final_value_of_settled_step():
    time, vod = step_waveform()
    assert plots.window_average(time, vod, *plots.FINAL_WINDOW_S) == pytest.approx(FINAL_V, rel=1e-6)


def test_average_is_weighted_by_time():
    # A ramp sampled densely in its first half still averages to its midpoint.
    time = np.concatenate((np.linspace(0, 0.5, 1000), np.linspace(0.6, 1.0, 5)))
    assert plots.window_average(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0, rel=1e-9)


def test_settling_band_is_a_tenth_of_a_percent_about_the_final_value():
    low, high = plots.settling_band(FINAL_V)
    assert low == pytest.approx(FINAL_V - 0.69e-3, abs=1e-9)
    assert high == pytest.approx(FINAL_V + 0.69e-3, abs=1e-9)


def test_settling_band_of_a_negative_final_value():
    low, high = plots.settling_band(-FINAL_V)
    assert (low, high) == pytest.approx((-FINAL_V - 0.69e-3, -FINAL_V + 0.69e-3), abs=1e-9)


def test_window_outside_waveform_fails():
    time, vod = step_waveform()
    with pytest.raises(plots.PlotError):
        plots.window_average(time, vod, 2.65e-6, 3e-6)


# open loop: gain, phase and unity-gain frequency

def test_one_pole_gain_phase_and_unity_frequency():
    frequency = np.logspace(0, 9, 181)
    gain = 1000 / (1 + 1j * frequency / 10e3)
    gain_db, phase = plots.gain_phase(gain.real, gain.imag)
    assert plots.at_frequency(frequency, gain_db, 10) == pytest.approx(60.0, abs=0.01)
    assert plots.at_frequency(frequency, phase, 10e3) == pytest.approx(-45.0, abs=0.5)
    assert plots.unity_frequency(frequency, gain_db) == pytest.approx(10e6, rel=2e-3)


def test_phase_is_continuous_past_minus_180():
    frequency = np.logspace(0, 9, 181)
    gain = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e6))
    _, phase = plots.gain_phase(gain.real, gain.imag)
    assert phase[0] == pytest.approx(0, abs=0.1)
    assert phase[-1] == pytest.approx(-270, abs=1)


def test_gain_that_never_falls_through_unity_fails():
    frequency = np.logspace(0, 3, 61)
    with pytest.raises(plots.PlotError):
        plots.unity_frequency(frequency, np.full(61, 20.0))


# noise and supply rejection

def test_input_density_is_output_density_over_gain_at_each_frequency():
    output = np.array([400e-9, 100e-9, 100e-9])
    gain = np.array([4.0, 4.0, 2.0])
    assert plots.input_density(output, gain) == pytest.approx([100e-9, 25e-9, 50e-9], rel=1e-12)


def test_supply_rejection_referred_to_input():
    # gain 4, 2 mV out for 0.5 V at the pin: supply gain 0.004, rejection 1000
    assert plots.supply_rejection_db([4.0], [2e-3], [0.5]) == pytest.approx([60.0], abs=1e-9)


def test_different_frequency_scales_fail():
    with pytest.raises(plots.PlotError):
        plots.same_scale(np.logspace(1, 5, 81), np.logspace(1, 5, 41), "gain and noise")


# data files

def test_data_file_round_trip(tmp_path):
    path = write(tmp_path / "gain.dat", " frequency gain\n 1.0e1 3.97\n 1.0e2 3.96\n 1.0e3 3.95\n")
    data = plots.read_data(path, ["gain"])
    assert data["frequency"] == pytest.approx([10, 100, 1000])
    assert data["gain"] == pytest.approx([3.97, 3.96, 3.95])


@pytest.mark.parametrize("text", [
    "",
    " frequency gain\n",
    " frequency density\n 1.0e1 3.97\n 1.0e2 3.96\n",
    " frequency gain\n 1.0e1 3.97\n 1.0e2 3.9x6\n",
    " frequency gain\n 1.0e1 3.97\n 1.0e2\n",
    " frequency gain\n 1.0e1 3.97\n 1.0e2 nan\n",
    "\x89PNG\x00\x1a garbage\n",
], ids=["empty", "header_only", "wrong_vector", "garbled_value", "short_row", "not_finite", "binary"])
def test_garbled_data_file_fails(tmp_path, text):
    path = write(tmp_path / "gain.dat", text)
    with pytest.raises(plots.PlotError):
        plots.read_data(path, ["gain"])


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_data(tmp_path / "noise.dat", ["density"])


# decks

def test_only_the_control_section_is_replaced():
    deck = plots.replace_control(DECK, "ac dec 20 1 1g\nwrdata x.dat gain")
    before, control = DECK.split(".control\n")
    assert deck.startswith(before)
    assert deck.endswith(".endc\n.param vdd=1.8\n.end\n")
    assert "tran 1n 1u" not in deck
    assert "set wr_vecnames" in deck and "ac dec 20 1 1g" in deck


@pytest.mark.parametrize("deck", [DECK.replace(".control\n", "").replace(".endc\n", ""),
                                  DECK.replace(".end\n", ".control\nop\n.endc\n.end\n")],
                         ids=["none", "two"])
def test_deck_without_one_control_section_fails(deck):
    with pytest.raises(plots.PlotError):
        plots.replace_control(deck, "op")
