# ------------------------------------------------------------------------------
# fit.py   Model bench: fit the OTA model, compare its settling
# ------------------------------------------------------------------------------

"""Fits model/doofold_ota.va to transistor runs of the driver at one corner.

Run by signoff as the command bench `model`, once a corner, from the project's
root with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. The transistor
runs use the block netlists signoff gives (extracted where a layout exists):
the ol_gain arrangement for gain, poles, input capacitance and supply terms,
operating points there with the outputs pinned for the swing limits, noise
there for the input noise, and the step bench, a large step, for the slew rate
and the settling time. The model then runs in the
step bench and in a 1 kHz sine bench, both with the transistor feedback
network, the same loads and source. The sine run leaves out the step bench's
supply ripple: the specification's THD row has none, its tones fall on no
harmonic bin, and its 1 MHz tone cost 156 000 time points. Every figure is
printed as `name = number`.
"""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "model" / "doofold_ota.osdi"
MODEL_TOP = ROOT / "model" / "doofold_model.spice"
BLOCKS = ("fc_ota.spice", "cmfb.spice", "bias_gen.spice", "feedback.spice")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
MAIN_EDGE = 1.2e-6
KICK = 3e-9
SINE_HZ = 1e3
SINE_PERIODS = 4
HARMONICS = 10


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Fitting
# ------------------------------------------------------------------------------

def log_interpolate(x, y, target):
    """x where y first falls through target, interpolated on a log x scale."""
    for index in range(1, len(x)):
        if (y[index - 1] - target) * (y[index] - target) <= 0 and y[index - 1] != y[index]:
            share = (y[index - 1] - target) / (y[index - 1] - y[index])
            return math.exp(math.log(x[index - 1]) + share * (math.log(x[index]) - math.log(x[index - 1])))
    raise FitError(f"the response never crosses {target:g}")


def two_pole(frequency, a0, p1, p2):
    return a0 / ((1 + 1j * frequency / p1) * (1 + 1j * frequency / p2))


def fit_open_loop(frequency, gain):
    """DC gain, two poles and a doublet of an open-loop response given as complex gain.

    The DC gain is the response at the lowest frequency and the first pole its
    -3 dB frequency. The doublet is read from how far the response rises over
    the two-pole line between ten times the first pole and half the unity-gain
    frequency: its pole over its zero is that rise, and they sit either side of
    the frequency where half of it is reached, on a log scale. The second pole
    is the one that then gives the measured phase at the unity-gain frequency.
    Returns a0, p1, p2, fz, fp.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 10 or frequency.size != gain.size:
        raise FitError("too few points in the open-loop response")
    if not np.all(np.isfinite(gain)) or not np.all(np.diff(frequency) > 0):
        raise FitError("the open-loop response is garbled")
    if gain[0].real <= 0:
        raise FitError("the open-loop gain is inverted or zero at the lowest frequency")

    a0 = abs(gain[0])
    magnitude = np.abs(gain)
    p1 = log_interpolate(frequency, magnitude, a0 / math.sqrt(2))
    unity = log_interpolate(frequency, magnitude, 1.0)
    index = min(int(np.searchsorted(frequency, unity)), frequency.size - 1)
    phase = math.degrees(cmath.phase(gain[index]))
    phase = phase - 360 if phase > 0 else phase

    # Doublet from the rise over the two-pole line, below the unity-gain
    # frequency; the second pole and the doublet are found in turns, because
    # each bends the response where the other is read.
    band = (frequency > 10 * p1) & (frequency < unity / 2)
    if band.sum() < 3:
        raise FitError("no band between the first pole and the unity-gain frequency")
    fz = fp = unity
    p2 = math.inf
    for _ in range(4):
        lead = math.degrees(math.atan(unity / fz) - math.atan(unity / fp))
        excess = -phase - math.degrees(math.atan(unity / p1)) + lead
        if not 0 < excess < 90:
            raise FitError(f"no second pole fits a phase of {phase:.1f} degrees at {unity:.3g} Hz")
        p2 = unity / math.tan(math.radians(excess))
        rise = magnitude[band] / np.abs(two_pole(frequency[band], a0, p1, p2))
        ratio = float(rise[-1])
        fz = fp = unity
        if ratio > 1.002:
            middle = log_interpolate(frequency[band], np.log(rise), math.log(ratio) / 2)
            fz, fp = middle / math.sqrt(ratio), middle * math.sqrt(ratio)
    return a0, p1, p2, fz, fp


def fit_time_constant(time, value, low=0.5, high=0.001):
    """Time constant of a first-order settling, from the log of its error.

    The error to the final value (the mean of the last 2% of the record) is
    fitted between `low` and `high` of the total move, where it is a line
    on a log scale for a single pole.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 10 or time.size != value.size or not np.all(np.isfinite(value)):
        raise FitError("the step record is garbled")
    tail = max(2, time.size // 50)
    final = value[-tail:].mean()
    move = final - value[0]
    if move == 0:
        raise FitError("the step record does not move")
    error = (final - value) / move
    window = (error < low) & (error > high)
    if window.sum() < 5:
        raise FitError("too few points between the fitted error bounds")
    slope, _ = np.polyfit(time[window], np.log(error[window]), 1)
    if slope >= 0:
        raise FitError("the step record does not settle")
    return -1 / slope


def slew_rate(time, value):
    """Largest rate of change of a record, V/s, either sign."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or time.size != value.size or not np.all(np.diff(time) >= 0) or time[-1] <= time[0]:
        raise FitError("the slew record is garbled")

    # ngspice writes a breakpoint twice; a zero interval carries no slope.
    step = np.diff(time)
    moving = step > 0
    return float(np.max(np.abs(np.diff(value)[moving] / step[moving])))


def swing_limits(outputs):
    """Highest and lowest output both sides reach: the least maximum and the greatest minimum."""
    if not outputs:
        raise FitError("no output record for the swing")
    highest = min(float(np.max(record)) for record in outputs)
    lowest = max(float(np.min(record)) for record in outputs)
    if not highest > lowest:
        raise FitError("the outputs never part")
    return highest, lowest


def fit_compression(gain_rest, gain_swing, output=0.7):
    """Output at which the model's gain compression would triple its load.

    The model's first stage loads its pole node with G (1 + (V/vk)^2), so its
    incremental gain at a differential output V is a0 / (1 + 3 (V/vk)^2). vk
    is the value that gives the measured gain at `output`. A gain that does
    not fall gives no compression (infinite vk).
    """
    if not (gain_rest > 0 and gain_swing > 0 and output > 0):
        raise FitError("the gains at rest and at the swing extremes must be positive")
    if gain_swing >= gain_rest:
        return math.inf
    return output / math.sqrt((gain_rest / gain_swing - 1) / 3)


def fit_noise(frequency, density):
    """White density and flicker corner of S = en^2 (1 + fc / f), by least squares on S."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 4 or frequency.size != power.size or not np.all(np.isfinite(power)):
        raise FitError("the noise record is garbled")
    design = np.column_stack([np.ones_like(frequency), 1 / frequency])
    # Each point is weighted by 1/S, so the white floor counts as much as the flicker.
    weights = 1 / power
    white, flicker = np.linalg.lstsq(design * weights[:, None], power * weights, rcond=None)[0]
    if white <= 0:
        raise FitError("no white noise floor fits the record")
    return math.sqrt(white), max(flicker, 0.0) / white


def thd_dbc(time, value, fundamental, harmonics=HARMONICS, periods=SINE_PERIODS):
    """Total harmonic distortion of the last whole periods of a record, dBc."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 100 or time.size != value.size or not np.all(np.isfinite(value)):
        raise FitError("the sine record is garbled")
    span = periods / fundamental
    if time[-1] - time[0] < span:
        raise FitError("the sine record is shorter than its periods")
    samples = 64 * periods * (harmonics + 1)
    uniform = np.linspace(time[-1] - span, time[-1], samples, endpoint=False)
    spectrum = np.abs(np.fft.rfft(np.interp(uniform, time, value))) / samples
    carrier = spectrum[periods]
    if carrier == 0:
        raise FitError("the sine record has no fundamental")
    distortion = math.sqrt(sum(spectrum[periods * order] ** 2 for order in range(2, harmonics + 1)))
    return 20 * math.log10(max(distortion, 1e-300) / carrier)


def settle_error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0 or not model_ns > 0:
        raise FitError(f"settling times {model_ns} and {transistor_ns} ns cannot be compared")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def inline(path, model):
    """The lines of a bench file with its includes inlined.

    The top level comes from model/doofold_model.spice for the model and from
    netlist/doofold.spice for the transistors, less its block includes,
    because the blocks come from SIGNOFF_NETLIST.
    """
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (path.parent / words[1].strip('"')).resolve()
            if target.name == "doofold.spice":
                lines += inline(MODEL_TOP if model else target, model)
            elif target.name in BLOCKS and target.parent.name == "netlist":
                continue
            elif target.name == "nodesets.spice" and model:
                # The guesses name bias nets that the model's top level lacks.
                continue
            else:
                lines += inline(target, model)
        elif words and words[0].lower() == ".end":
            continue
        else:
            lines.append(line)
    return lines


def bench_body(name, model=False):
    """A bench deck without its title and control section."""
    lines = inline(BENCHES / f"{name}.sp", model)[1:]
    text = "\n".join(lines)
    return re.sub(r"(?ims)^\.control.*?^\.endc\s*$", "", text)


def bench_control(name):
    """The control section of a bench deck."""
    match = re.search(r"(?ims)^\.control.*?^\.endc\s*$", (BENCHES / f"{name}.sp").read_text())
    if not match:
        raise FitError(f"benches/{name}.sp has no control section")
    return match.group(0)


def model_card(parameters):
    return ".model doofold_ota_fit doofold_ota " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items())


def write_deck(folder, name, body, control, model=None):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    parts = [f"{name} deck of the model bench"]
    if model is not None:
        parts += [".control", f"pre_osdi {OSDI}", ".endc", model_card(model)]
    parts += [f".include {header}", f".include {netlist}", body, control, ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(parts))
    return deck


def run(deck):
    """One ngspice run, under the initialisation that signoff gives its own runs.

    A .spiceinit in the run folder would shadow signoff's, and with it the
    kit's compatibility mode, so the log must show that mode.
    """
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (deck.parent / f"{deck.stem}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|fatal|simulation interrupted|singular matrix", log):
        raise FitError(f"ngspice failed on {deck.name}; see {deck.parent / (deck.stem + '.log')}")
    if not re.search(r"(?m)^Note: Compatibility modes selected: hs a", log):
        raise FitError(f"ngspice ran {deck.name} without the kit's compatibility mode; see {deck.parent / (deck.stem + '.log')}")
    return log


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def read_columns(path, count):
    """Columns of a wrdata file written with a single scale and vector names."""
    try:
        rows = path.read_text().split("\n")
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    data = []
    for row in rows[1:]:
        if not row.strip():
            continue
        try:
            values = [float(word) for word in row.split()]
        except ValueError:
            raise FitError(f"{path.name}: {row.strip()[:40]!r} is not a row of numbers")
        if len(values) != count:
            raise FitError(f"{path.name}: a row has {len(values)} columns, not {count}")
        data.append(values)
    if len(data) < 3:
        raise FitError(f"{path.name} holds no data")
    return np.array(data).T


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def open_loop(folder):
    """ol_gain arrangement: gain, drive current and supply gains, then noise."""
    # The noise runs first, because ngspice numbers its plots after the earlier ones.
    control = """.control
set wr_singlescale
set wr_vecnames
noise v(outn, outp) vdrp dec 10 10 100k
setplot noise1
wrdata noise.dat onoise_spectrum
ac dec 40 1 1g
let g = (v(outn) - v(outp)) / (v(gip) - v(gin))
let gr = real(g)
let gi = imag(g)
let cr = real(i(vdrp) / v(gip))
let ci = imag(i(vdrp) / v(gip))
wrdata open_loop.dat gr gi cr ci
alter @vdrp[acmag] = 0
alter @vdrn[acmag] = 0
alter @vsup[acmag] = 1
ac lin 10 100k 1meg
let dm = mag((v(outn) - v(outp)) / v(vdd))
let cm = mag((v(outn) + v(outp)) / 2 / v(vdd))
wrdata supply.dat dm cm
alterparam shift=0.35
reset
ac lin 3 10 20
let gs = mag((v(outn) - v(outp)) / (v(gip) - v(gin)))
wrdata swing.dat gs
.endc"""
    run(write_deck(folder, "open_loop", bench_body("ol_gain"), control))
    frequency, gain_real, gain_imag, current_real, current_imag = read_columns(folder / "open_loop.dat", 5)
    _, supply_dm, supply_cm = read_columns(folder / "supply.dat", 3)
    _, gain_swing = read_columns(folder / "swing.dat", 2)
    noise_frequency, output_noise = read_columns(folder / "noise.dat", 2)
    return (frequency, gain_real + 1j * gain_imag, current_real + 1j * current_imag,
            supply_dm, supply_cm, gain_swing[0], noise_frequency, output_noise)


def swing(folder):
    """ol_gain arrangement with the loop-break offset far beyond what the outputs can follow.

    Each operating point pins one output at its highest and the other at its
    lowest level, in both directions.
    """
    control = """.control
foreach shift 0.8 -0.8
  alterparam shift=$shift
  reset
  op
  echo pinned $&v(outp) $&v(outn)
end
.endc"""
    log = run(write_deck(folder, "swing", bench_body("ol_gain"), control))
    pinned = []
    for line in log.splitlines():
        if line.startswith("pinned "):
            try:
                pinned.append([float(word) for word in line.split()[1:3]])
            except ValueError:
                raise FitError(f"swing: {line!r} is not two levels")
    if len(pinned) != 2 or any(len(levels) != 2 for levels in pinned):
        raise FitError("swing printed no pinned outputs")
    return [[pinned[0][0], pinned[1][0]], [pinned[0][1], pinned[1][1]]]


def step(folder, name, model=None):
    """The step bench on the transistors or on the model, and its differential output."""
    control = bench_control("step").replace(".endc", "set wr_singlescale\nset wr_vecnames\nwrdata {}.dat vod\n.endc".format(name))
    log = run(write_deck(folder, name, bench_body("step", model is not None), control, model))
    found = figures(log)
    if len(found.get("settle_ns", [])) != 1:
        raise FitError(f"{name} printed no single settling time")
    time, vod = read_columns(folder / f"{name}.dat", 2)
    return found["settle_ns"][0], time, vod


def sine_body(text=None):
    """The step bench's body for the model, with a 1 kHz sine at the input and a quiet supply."""
    body = bench_body("step", True) if text is None else text
    amplitude = 1.4 / 2 / 4 / 2
    for source, sign in (("vinp", 1), ("vinn", -1)):
        body, count = re.subn(rf"(?im)^({source}\s+\S+\s+\S+)\s+pwl\(.*\)\s*$", rf"\1 sin(0.8 {sign * amplitude:g} {SINE_HZ:g})", body)
        if count != 1:
            raise FitError(f"benches/step.sp no longer drives the input through {source}")
    for source in ("vr100", "vr1m"):
        body, count = re.subn(rf"(?im)^({source}\s+\S+\s+\S+)\s+sin\(.*\)\s*$", r"\1 dc 0", body)
        if count != 1:
            raise FitError(f"benches/step.sp no longer carries its ripple in {source}")
    return body


def sine(folder, model):
    """The model driver at 1.4 Vpp differential output and 1 kHz, on the transistor feedback network, without ripple."""
    body = sine_body()
    periods = SINE_PERIODS + 1
    control = f""".control
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.2u {periods / SINE_HZ:g} 0 0.2u
wrdata sine.dat v(outp) v(outn)
.endc"""
    run(write_deck(folder, "sine", body, control, model))
    time, outp, outn = read_columns(folder / "sine.dat", 3)
    return time, outp - outn


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def fit(folder, step_time, step_vod):
    """The model's parameters from the transistor runs, and the figures behind them.

    The slew rate is the transistor step's fastest differential slope after
    the feed-forward kick of the input edge, where the OTA slews its real load.
    """
    frequency, gain, drive, supply_dm, supply_cm, gain_swing, noise_frequency, output_noise = open_loop(folder)
    a0, p1, p2, fz, fp = fit_open_loop(frequency, gain)

    # Each input is driven by half the differential drive, so its capacitance is I / (2 pi f V).
    probe = int(np.searchsorted(frequency, 1e6))
    cin = abs(drive[probe].imag) / (2 * math.pi * frequency[probe])

    after_kick = step_time > MAIN_EDGE + KICK
    sr = slew_rate(step_time[after_kick], step_vod[after_kick])
    vmax, vmin = swing_limits(swing(folder))
    vk = fit_compression(a0, gain_swing)

    # input-referred noise, from the output density over the open-loop gain
    magnitude = np.interp(noise_frequency, frequency, np.abs(gain))
    en, fcorner = fit_noise(noise_frequency, output_noise / magnitude)

    parameters = {"a0": a0, "p1": p1, "p2": p2, "fz": fz, "fp": fp, "cin": cin, "sr": sr, "vmax": vmax, "vmin": vmin, "vk": min(vk, 1e3),
                  "en": en, "fcorner": fcorner, "vddnom": float(os.environ["SIGNOFF_VDD"]),
                  "ksdm": supply_dm[0] / a0, "kscm": supply_cm[-1]}
    return parameters, a0, gain_swing


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise FitError(f"{name} is not set; run this through signoff")
    if not OSDI.is_file():
        raise FitError(f"{OSDI.relative_to(ROOT)} is missing; run make model")
    folder = Path(os.environ["SIGNOFF_DIR"])

    transistor_ns, transistor_time, transistor_vod = step(folder, "step_transistors")
    parameters, a0, gain_swing = fit(folder, transistor_time, transistor_vod)
    model_ns, model_time, model_vod = step(folder, "step_model", parameters)
    window = transistor_time > MAIN_EDGE
    tau_transistor = fit_time_constant(transistor_time[window], transistor_vod[window])
    window = model_time > MAIN_EDGE
    tau_model = fit_time_constant(model_time[window], model_vod[window])
    sine_time, sine_vod = sine(folder, parameters)

    # fitted parameters, then the comparison
    print(f"a0_db = {20 * math.log10(a0):.6g}")
    print(f"a0_swing_db = {20 * math.log10(gain_swing):.6g}")
    print(f"p1_khz = {parameters['p1'] / 1e3:.6g}")
    print(f"p2_mhz = {parameters['p2'] / 1e6:.6g}")
    print(f"fz_mhz = {parameters['fz'] / 1e6:.6g}")
    print(f"fp_mhz = {parameters['fp'] / 1e6:.6g}")
    print(f"cin_ff = {parameters['cin'] * 1e15:.6g}")
    print(f"sr_v_per_us = {parameters['sr'] / 1e6:.6g}")
    print(f"vmax_v = {parameters['vmax']:.6g}")
    print(f"vmin_v = {parameters['vmin']:.6g}")
    print(f"vk_v = {parameters['vk']:.6g}")
    print(f"en_nv = {parameters['en'] * 1e9:.6g}")
    print(f"fcorner_khz = {parameters['fcorner'] / 1e3:.6g}")
    print(f"ksdm_db = {20 * math.log10(max(abs(parameters['ksdm']), 1e-30)):.6g}")
    print(f"kscm_db = {20 * math.log10(max(abs(parameters['kscm']), 1e-30)):.6g}")
    print(f"settle_transistor_ns = {transistor_ns:.6g}")
    print(f"settle_model_ns = {model_ns:.6g}")
    print(f"tau_transistor_ns = {tau_transistor * 1e9:.6g}")
    print(f"tau_model_ns = {tau_model * 1e9:.6g}")
    print(f"settle_error_pct = {settle_error_pct(model_ns, transistor_ns):.6g}")
    print(f"thd_dbc = {thd_dbc(sine_time, sine_vod, SINE_HZ):.6g}")


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        sys.exit(f"model: {error}")
