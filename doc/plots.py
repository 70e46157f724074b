# ------------------------------------------------------------------------------
# plots.py   Datasheet plots from signoff's typical-corner bench runs
# ------------------------------------------------------------------------------

"""Draw the datasheet plots of Doofold from signoff's own bench runs.

Each plot comes from one run of
    signoff sim signoff/doofold.toml BENCH --corner tt --samples 0
for BENCH in step, ol_gain, noise and psrr: typical corner, no mismatch, fc_ota
and cmfb extracted and bias_gen and feedback schematic, as the sign-off
simulates them. That run's run.sp and cells.spice are copied to
build/plots/BENCH/, the deck's .control section is replaced by one that runs
the analysis over the plotted range and writes its vectors with wrdata, and
ngspice runs the deck there. The plots are drawn from those data files:

    doc/step.png       step bench, differential and single-ended outputs
    doc/open_loop.png  ol_gain bench, open-loop gain and phase, 1 Hz to 1 GHz
    doc/noise.png      noise bench, input-referred density, 10 Hz to 100 kHz
    doc/psrr.png       psrr bench, supply rejection, 1 kHz to 100 MHz

Run from the project root with the project's venv (make plots). Any failed run,
missing file or unreadable data stops it with one line and exit status 1.
"""

import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib import ticker
from matplotlib.figure import Figure

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "signoff/doofold.toml"
LIMITS  = ROOT / "signoff" / "doofold.limits.toml"
SCRATCH = ROOT / "build" / "plots"
CORNER  = "tt"
NETLIST = "tt, extracted fc_ota and cmfb, schematic bias_gen and feedback"
WORKERS = 3

# step bench timing, as its measures take it
MAIN_EDGE_S     = 1.2e-6
FINAL_WINDOW_S  = (2.65e-6, 2.7e-6)
SETTLE_FRACTION = 0.001
STEP_VIEW_S     = (1.1e-6, 2.7e-6)

# frequency of the specification's supply rejection row
PSRR_HZ = 100e3

# ngspice reports that void a run
BROKEN = re.compile(r"^\s*(error|fatal)|error on line|netlist line no\.|undefined parameter|unknown subckt"
                    r"|no such command|could not find|cannot open|timestep too small",
                    re.IGNORECASE | re.MULTILINE)

WRITE = "set wr_singlescale\nset wr_vecnames\n"

# Each control section writes only real vectors, so that every column has its own name.
CONTROLS = {
    "step": """
save outp outn
tran 0.5n 2.7u 0 1n
let vod   = v(outp) - v(outn)
let out_p = v(outp)
let out_n = v(outn)
wrdata step.dat vod out_p out_n
""",
    "ol_gain": """
save outp outn gip gin
ac dec 20 1 1g
let gain    = (v(outn) - v(outp)) / (v(gip) - v(gin))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata ol_gain.dat gain_re gain_im
""",
    "noise": """
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = -0.5
ac dec 20 10 100k
let gain = mag(v(outp) - v(outn))
wrdata gain.dat gain
noise v(outp, outn) vinp dec 20 10 100k
setplot noise1
let density = onoise_spectrum
wrdata noise.dat density
""",
    "psrr": """
save outp outn vdd
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = -0.5
ac dec 20 1k 100meg
let gain = mag(v(outp) - v(outn))
wrdata signal.dat gain
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vsup[acmag] = 1
ac dec 20 1k 100meg
let out_supply = mag(v(outp) - v(outn))
let pin_supply = mag(v(vdd))
wrdata supply.dat out_supply pin_supply
""",
}


class PlotError(Exception):
    """A run, file or data set that the plots cannot use."""


# ------------------------------------------------------------------------------
# Data files and measures
# ------------------------------------------------------------------------------

def read_data(path, names):
    """{name: array} of a wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the scale; names lists the vectors expected after it.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{path} holds fewer than two rows of data")

    header = lines[0]
    if header[1:] != list(names):
        raise PlotError(f"{path} has columns {' '.join(header)}, not a scale and {' '.join(names)}")
    if any(len(line) != len(header) for line in lines[1:]):
        raise PlotError(f"{path} has a row whose length differs from its header's")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as problem:
        raise PlotError(f"{path} has a value that is not a number ({problem})") from None
    if not np.all(np.isfinite(rows)):
        raise PlotError(f"{path} holds a value that is not finite")

    data = {header[0]: rows[:, 0]}
    data.update({name: rows[:, index + 1] for index, name in enumerate(names)})
    return data


def window_average(time, signal, start, stop):
    """Time-weighted average of a signal between two times, as ngspice's meas avg takes it."""
    if stop <= start or time[0] > start or time[-1] < stop:
        raise PlotError("the averaging window lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def settling_band(final, fraction=SETTLE_FRACTION):
    """Lower and upper edges of the band of a fraction of the final value about it."""
    half = fraction * abs(final)
    return final - half, final + half


def gain_phase(real, imaginary):
    """Gain in dB and continuous phase in degrees, the first point within -180 to 180."""
    gain = np.asarray(real) + 1j * np.asarray(imaginary)
    if np.any(gain == 0):
        raise PlotError("the open-loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    return 20 * np.log10(np.abs(gain)), phase


def unity_frequency(frequency, gain_db):
    """Frequency of the first fall of the gain through 0 dB, interpolated on a log scale."""
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(falls) == 0:
        raise PlotError("the open-loop gain never falls through 0 dB")
    index = falls[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
    return 10 ** (low + share * (high - low))


def at_frequency(frequency, values, wanted):
    """Value at a frequency, interpolated on a log scale of frequency."""
    if not frequency[0] <= wanted <= frequency[-1]:
        raise PlotError(f"{wanted:g} Hz lies outside the data")
    return float(np.interp(math.log10(wanted), np.log10(frequency), values))


def input_density(output_density, closed_loop_gain):
    """Input-referred noise density: output density over the closed-loop gain at each frequency."""
    gain = np.asarray(closed_loop_gain)
    if np.any(gain <= 0):
        raise PlotError("the closed-loop gain is not positive at some frequency")
    return np.asarray(output_density) / gain


def supply_rejection_db(signal_gain, output_from_supply, supply_at_pin):
    """Supply rejection referred to the input: signal gain over the gain from the vdd pin, in dB."""
    supply_gain = np.asarray(output_from_supply) / np.asarray(supply_at_pin)
    if np.any(supply_gain <= 0) or np.any(np.asarray(signal_gain) <= 0):
        raise PlotError("a gain in the supply rejection is not positive")
    return 20 * np.log10(np.asarray(signal_gain) / supply_gain)


def same_scale(first, second, what):
    """Stop unless two runs share one frequency scale."""
    if len(first) != len(second) or not np.allclose(first, second, rtol=1e-9):
        raise PlotError(f"the {what} runs do not share one frequency scale")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def replace_control(deck, control):
    """The deck with its one .control section replaced by another."""
    pattern = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if len(pattern.findall(deck)) != 1:
        raise PlotError("the deck does not hold exactly one .control section")
    body = ".control\n" + WRITE + control.strip() + "\n.endc"
    return pattern.sub(lambda match: body, deck)


def run(command, folder, log, what):
    """Run a command in a folder, its output in a log, and stop if it fails."""
    try:
        with log.open("w") as stream:
            done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
    except OSError as problem:
        raise PlotError(f"{what} could not start ({problem.strerror}: {command[0]})") from None
    if done.returncode != 0:
        raise PlotError(f"{what} exited with status {done.returncode}; see {log.relative_to(ROOT)}")
    return log.read_text(errors="replace")


def simulate(bench):
    """Run a bench through signoff, then its deck with the plot's control section; the scratch folder."""
    folder = SCRATCH / bench
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # signoff's own run
    run(["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0"], ROOT, folder / "signoff.log",
        f"signoff sim of {bench}")

    # its deck, cells and start-up file
    simulation = ROOT / "build" / "signoff" / f"doofold.sim.{bench}"
    source = simulation / "spec" / bench / CORNER
    for needed in (source / "run.sp", source / "cells.spice", simulation / "spice" / ".spiceinit"):
        if not needed.is_file():
            raise PlotError(f"signoff sim of {bench} left no {needed.relative_to(ROOT)}")
    cells = (source / "cells.spice").read_text()
    for cell in ("fc_ota", "cmfb"):
        if f"* {cell}, extracted" not in cells:
            raise PlotError(f"the cells of {bench} do not hold an extracted {cell}")
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(replace_control((source / "run.sp").read_text(), CONTROLS[bench]))

    # One thread a run; signoff's start-up file sets it, and this keeps it so.
    start = (simulation / "spice" / ".spiceinit").read_text()
    if "set num_threads=1" not in start:
        start += "set num_threads=1\n"
    (folder / ".spiceinit").write_text(start)

    # the plot's run
    log = run(["ngspice", "-b", "run.sp"], folder, folder / "ngspice.log", f"ngspice on the {bench} deck")
    broken = BROKEN.search(log)
    if broken:
        raise PlotError(f"ngspice on the {bench} deck reported '{broken[0].strip()}'; "
                        f"see {(folder / 'ngspice.log').relative_to(ROOT)}")
    return folder


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def figure(rows, height, bench, subject):
    """A figure of stacked axes sharing the x axis, titled with the bench and netlist."""
    matplotlib.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    fig = Figure(figsize=(8, height))
    axes = fig.subplots(rows, 1, sharex=True, squeeze=False)
    fig.suptitle(f"{bench} bench: {subject}\n{NETLIST}", fontsize=10)
    return fig, [row[0] for row in axes]


def save(fig, name):
    path = ROOT / "doc" / name
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Software": None})
    print(f"wrote {path.relative_to(ROOT)}")


def plot_step(folder, limits):
    data = read_data(folder / "step.dat", ["vod", "out_p", "out_n"])
    time, vod = data["time"], data["vod"]
    final = window_average(time, vod, *FINAL_WINDOW_S)
    low, high = settling_band(final)
    shown = (time >= STEP_VIEW_S[0]) & (time <= STEP_VIEW_S[1])
    microseconds = time[shown] * 1e6

    subject = f"0.35 V differential step, main edge at {MAIN_EDGE_S * 1e6:g} us"
    fig, (whole, band, ends) = figure(3, 7.2, "step", subject)

    # differential output
    whole.plot(microseconds, vod[shown], color="C0", label="outp - outn")
    whole.axhline(final, color="0.4", linestyle="--", linewidth=0.8, label=f"final value {final:+.4f} V")
    whole.set_ylabel("Differential output (V)")
    whole.legend(loc="lower right")

    # settling band
    error_mv = (vod[shown] - final) * 1e3
    half_mv = (high - low) / 2 * 1e3
    band.plot(microseconds, error_mv, color="C0")
    band.axhspan((low - final) * 1e3, (high - final) * 1e3, color="C2", alpha=0.25,
                 label=f"0.1% band, +/-{half_mv:.2f} mV")
    band.set_ylim(-8 * half_mv, 8 * half_mv)
    band.set_ylabel("Output - final value (mV)")
    band.legend(loc="lower right")

    # single-ended outputs and swing limits
    ends.plot(microseconds, data["out_p"][shown], color="C0", label="outp")
    ends.plot(microseconds, data["out_n"][shown], color="C1", label="outn")
    ends.axhline(limits["swing_low"]["min"], color="C3", linestyle="--", linewidth=0.8)
    ends.axhline(limits["swing_high"]["max"], color="C3", linestyle="--", linewidth=0.8,
                 label=f"swing limits {limits['swing_low']['min']} and {limits['swing_high']['max']} V")
    ends.set_ylim(0.35, 1.25)
    ends.set_ylabel("Output (V)")
    ends.set_xlabel("Time (us)")
    ends.set_xlim(*(limit * 1e6 for limit in STEP_VIEW_S))
    ends.legend(loc="center right")

    save(fig, "step.png")
    return {"final_v": final}


def plot_open_loop(folder, limits):
    data = read_data(folder / "ol_gain.dat", ["gain_re", "gain_im"])
    frequency = data["frequency"]
    gain_db, phase = gain_phase(data["gain_re"], data["gain_im"])
    unity = unity_frequency(frequency, gain_db)
    low_gain = at_frequency(frequency, gain_db, 10)
    unity_phase = at_frequency(frequency, phase, unity)

    fig, (gain, angle) = figure(2, 6, "ol_gain", "open-loop differential gain of the OTA in its driver")

    # gain
    gain.semilogx(frequency, gain_db, color="C0")
    gain.axhline(0, color="0.4", linewidth=0.8)
    gain.axhline(limits["gain"]["min"], color="C3", linestyle="--", linewidth=0.8,
                 label=f"specification's DC gain limit, {limits['gain']['min']} dB")
    gain.plot([10, unity], [low_gain, 0], "o", color="C1", markersize=4)
    gain.annotate(f"{low_gain:.1f} dB at 10 Hz", (10, low_gain), textcoords="offset points", xytext=(8, -32))
    gain.annotate(f"unity gain at {unity / 1e6:.1f} MHz", (unity, 0), textcoords="offset points",
                  xytext=(-130, -16))
    gain.set_ylabel("Gain (dB)")
    gain.legend(loc="upper right")

    # phase
    angle.semilogx(frequency, phase, color="C0")
    angle.plot([unity], [unity_phase], "o", color="C1", markersize=4)
    angle.annotate(f"{unity_phase:.0f} deg at unity gain", (unity, unity_phase), textcoords="offset points",
                   xytext=(-150, -4))
    angle.set_ylabel("Phase (deg)")
    angle.set_xlabel("Frequency (Hz)")
    angle.set_xlim(frequency[0], frequency[-1])

    save(fig, "open_loop.png")
    return {"gain_10hz_db": low_gain, "unity_mhz": unity / 1e6, "phase_unity_deg": unity_phase}


def plot_noise(folder, limits):
    gain = read_data(folder / "gain.dat", ["gain"])
    noise = read_data(folder / "noise.dat", ["density"])
    same_scale(gain["frequency"], noise["frequency"], "gain and noise")
    frequency = noise["frequency"]
    density_nv = input_density(noise["density"], gain["gain"]) * 1e9
    low = at_frequency(frequency, density_nv, 10)
    high = at_frequency(frequency, density_nv, 100e3)

    fig, (axis,) = figure(1, 4.6, "noise", "input-referred noise density")
    axis.loglog(frequency, density_nv, color="C0", label="output density / closed-loop gain")
    axis.plot([10, 100e3], [low, high], "o", color="C1", markersize=4)
    axis.annotate(f"{low:.0f} nV/rtHz at 10 Hz", (10, low), textcoords="offset points", xytext=(10, -6))
    axis.annotate(f"{high:.1f} nV/rtHz at 100 kHz", (100e3, high), textcoords="offset points",
                  xytext=(-130, 10))
    axis.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred density (nV/rtHz)")
    axis.legend(loc="upper right")

    save(fig, "noise.png")
    return {"density_10hz_nv": low, "density_100khz_nv": high}


def plot_psrr(folder, limits):
    signal = read_data(folder / "signal.dat", ["gain"])
    supply = read_data(folder / "supply.dat", ["out_supply", "pin_supply"])
    same_scale(signal["frequency"], supply["frequency"], "signal and supply")
    frequency = supply["frequency"]
    rejection = supply_rejection_db(signal["gain"], supply["out_supply"], supply["pin_supply"])
    at_row = at_frequency(frequency, rejection, PSRR_HZ)

    fig, (axis,) = figure(1, 4.6, "psrr", "rejection of the vdd pin referred to the input, no mismatch")
    axis.semilogx(frequency, rejection, color="C0")
    axis.axhline(limits["psrr"]["min"], color="C3", linestyle="--", linewidth=0.8,
                 label=f"specification's limit at 100 kHz, {limits['psrr']['min']} dB")
    axis.plot([PSRR_HZ], [at_row], "o", color="C1", markersize=4)
    axis.annotate(f"{at_row:.1f} dB at 100 kHz", (PSRR_HZ, at_row), textcoords="offset points", xytext=(8, 6))
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Supply rejection (dB)")
    axis.legend(loc="lower left")

    save(fig, "psrr.png")
    return {"psrr_100khz_db": at_row}


PLOTS = {"step": plot_step, "ol_gain": plot_open_loop, "noise": plot_noise, "psrr": plot_psrr}


def main():
    print("plots: from signoff sim " + CONFIG + " BENCH --corner tt --samples 0, BENCH in " + ", ".join(PLOTS))
    limits = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}

    # simulations, a few at a time
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {bench: pool.submit(simulate, bench) for bench in PLOTS}
        try:
            folders = {bench: future.result() for bench, future in futures.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    # plots
    for bench, draw in PLOTS.items():
        numbers = draw(folders[bench], limits)
        print(f"  {bench}: " + ", ".join(f"{name}={value:.4g}" for name, value in numbers.items()))


if __name__ == "__main__":
    try:
        main()
    except PlotError as problem:
        sys.exit(f"plots: {problem}")
