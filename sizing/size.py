# ------------------------------------------------------------------------------
# size.py   gm/ID sizing of the OTA and Vds/Vdsat report
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import op_audit

NETLIST = ROOT / "netlist" / "fc_ota.spice"
LIMITS = ROOT / "signoff" / "doofold.limits.toml"
CONFIG = "signoff/doofold.toml"
OP_COMMAND = ["signoff", "sim", CONFIG, "op", "--samples", "0", "--schematic"]
OP_RUNS = ROOT / "build" / "signoff" / "doofold.sim.op" / "spec" / "op"
SWEEP_RUNS = ROOT / "build" / "sizing"
REPORT = ROOT / "doc" / "sizing_report.txt"
SCHEMATICS = ["netlist/doofold.spice", "netlist/fc_ota.spice", "netlist/cmfb.spice",
              "netlist/bias_gen.spice", "netlist/feedback.spice", "netlist/wire_loads.spice"]

# sweep settings
SWEEP_VDS = 0.5
SWEEP_STEP = 0.005
WORKERS = 3
PARTING = 1.5
NO_BREAK = "\u00a0"
CHART = [6, 8, 10, 12, 14, 16, 18, 20, 22]

KIT = "sky130A/libs.tech/combined"
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
BROKEN = re.compile(r"error|fatal|unknown subckt|could not find|no such|undefined|singular|aborted",
                    re.IGNORECASE)
QUANTITIES = ("id", "gm", "gds", "vdsat")


class SizingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Design choices
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Role:
    title: str
    instance: str
    share: str
    gm_id: float
    length: float
    reason: str


# One row stands for both devices of a pair; the p-side instance is named.
ROLES = [
    Role("Tail",               "xmt",  "tail",   10.0, 2.0, "strong inversion, for low noise and mismatch"),
    Role("Input pair",         "xmip", "pair",   18.0, 0.5, "weak inversion, for gm per uA and the tail's headroom"),
    Role("Folding sink",       "xmsp", "sink",   10.0, 6.0, "strong inversion, for matching and a low gm"),
    Role("Folding sink, vcmc", "xmkp", "common", 10.0, 4.0, "strong inversion, as the fixed share"),
    Role("NMOS cascode",       "xmcp", "branch", 14.0, 1.0, "moderate inversion, for swing at the step's extremes"),
    Role("PMOS cascode",       "xmqp", "branch", 14.0, 1.0, "moderate inversion, for swing at the step's extremes"),
    Role("PMOS load",          "xmlp", "branch", 10.0, 2.0, "strong inversion, for matching and a low gm"),
]


@dataclass(frozen=True)
class Start:
    title: str
    tail: float
    folding: float
    common: float

    def currents(self):
        """Drain current of each share in A."""
        return {"tail": self.tail, "pair": self.tail / 2, "sink": self.folding - self.common,
                "common": self.common, "branch": self.folding - self.tail / 2}


# The 0.18 um example has no common-mode share of its own, so it keeps the driver's 10 uA on vcmc.
STARTS = [
    Start("0.18 um worked example", 100e-6, 80e-6,   10e-6),
    Start("driver's currents",      100e-6, 97.5e-6, 10e-6),
]


# ------------------------------------------------------------------------------
# Netlist and corners
# ------------------------------------------------------------------------------

@dataclass
class Instance:
    name: str
    model: str
    parameters: dict[str, float]
    comment: str


def read_netlist(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}")

    # join continuation lines
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    instances = {}
    for number, line in lines:
        body, _, comment = line.partition("$")
        words = body.split()
        if not words or not words[0].lower().startswith("x"):
            continue

        # parameters trail the nodes and the kit device
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if first < 3 or not words[first - 1].startswith("sky130_fd_pr__"):
            raise SizingError(f"{path.name} line {number}: instance {words[0]} names no kit device")
        model = words[first - 1].removeprefix("sky130_fd_pr__")
        parameters = {}
        for word in words[first:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise SizingError(f"{path.name} line {number}: {word!r} is not a parameter")
            try:
                parameters[key.lower()] = float(value)
            except ValueError:
                raise SizingError(f"{path.name} line {number}: {word!r} is not a number")
        instances[words[0].lower()] = Instance(words[0].lower(), model, parameters, comment.strip())

    if not instances:
        raise SizingError(f"no instance in {path}")
    return instances


def read_limits(path):
    """The corners, and the least Vds/Vdsat of the specification's row."""
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read {path}: {error}")
    corners = limits.get("corner", [])
    if not corners:
        raise SizingError(f"no corner in {path}")
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise SizingError(f"a corner in {path} lacks {', '.join(missing)}")
    rows = [row for row in limits.get("spec", []) if row.get("figure") == "op.vds_vdsat_min" and "min" in row]
    if len(rows) != 1:
        raise SizingError(f"{path} holds {len(rows)} rows with a least op.vds_vdsat_min, not one")
    return corners, rows[0]["min"]


# ------------------------------------------------------------------------------
# Kit header
# ------------------------------------------------------------------------------

RESISTANCE = {"nom": "typical", "high": "high", "low": "low"}


def kit_files(corner, pdk_root):
    """The kit files a corner needs, in the order signoff includes them."""
    process = corner["process"]
    resistance = corner.get("res", "nom")
    capacitance = corner.get("cap", "nom")
    if resistance not in RESISTANCE or capacitance not in RESISTANCE:
        raise SizingError(f"corner {corner['name']}: res {resistance!r} or cap {capacitance!r} unknown")
    kit = Path(pdk_root) / KIT
    continuous = [f"parameters_fet_{process}", f"parameters_res_{resistance}", f"parameters_cap_{capacitance}",
                  "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                  "models_capacitors"]
    rescap = f"res_{RESISTANCE[resistance]}__cap_{RESISTANCE[capacitance]}"
    files = [kit / "continuous" / f"{name}.spice" for name in continuous]
    files += [kit / "corners" / f"{process}.spice", kit / "corners" / process / "specialized_cells.spice",
              kit / "rescap" / f"{rescap}.spice", kit / "rescap" / f"{rescap}__lin.spice"]
    for path in files:
        if not path.is_file():
            raise SizingError(f"corner {corner['name']}: kit file {path} is missing")
    return files


def kit_header(corner, pdk_root):
    lines = [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"] + lines
    lines += [f".include {path}" for path in kit_files(corner, pdk_root)]
    return "\n".join(lines) + "\n"


def signoff_includes(deck):
    """Kit files that signoff's own deck includes ahead of the cells."""
    includes = []
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            if words[1] == "cells.spice":
                break
            includes.append(Path(words[1].strip('"')))
    return includes


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

@dataclass
class Sweep:
    """One device against Vgs at a fixed Vds; currents in A, width in um."""
    width: float
    vgs: list[float]
    current: list[float]
    gm: list[float]
    gds: list[float]
    vdsat: list[float]


@dataclass
class Point:
    vgs: float
    gm_id: float
    density: float
    gds_density: float
    vdsat: float
    gain: float


def probe(instance, model, quantity):
    return f"@m.{instance}.msky130_fd_pr__{model}[{quantity}]"


def sweep_deck(title, header, temperature, vdd, devices):
    """devices: [(instance name, Instance with the sweep's length)]."""
    lines = [title, header.rstrip("\n"), f".temp {temperature}", "",
             "* gate and drain sources, PMOS mirrored below ground",
             "vgs   g   0  0",
             "egp   gp  0  g 0 -1",
             f"vdn   dn  0  {SWEEP_VDS}",
             f"vdp   dp  0  {-SWEEP_VDS}", "", "* devices, body on source"]
    for name, instance in devices:
        drain, gate = ("dn", "g") if instance.model.startswith("nfet") else ("dp", "gp")
        parameters = " ".join(f"{key}={value!r}" for key, value in instance.parameters.items())
        lines.append(f"{name} {drain} {gate} 0 0 sky130_fd_pr__{instance.model} {parameters}")

    probes = [probe(name, instance.model, quantity) for name, instance in devices for quantity in QUANTITIES]
    lines += ["", ".control"]
    lines += [f"save {item}" for item in probes]
    lines += [f"dc vgs 0 {vdd:g} {SWEEP_STEP:g}", "set wr_vecnames", "set wr_singlescale", "option numdgt=10",
              "wrdata sweep.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_points(vdd):
    return round(vdd / SWEEP_STEP) + 1


def read_sweep(text, devices, points):
    """{instance name: Sweep} from wrdata's columns."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SizingError("sweep output is empty")
    names = lines[0].split()
    expected = ["v-sweep"] + [probe(name, instance.model, quantity)
                              for name, instance in devices for quantity in QUANTITIES]
    if [name.lower() for name in names] != [name.lower() for name in expected]:
        raise SizingError(f"sweep columns {' '.join(names)} are not those saved")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        cells = line.split()
        if len(cells) != len(names):
            raise SizingError(f"sweep line {number} has {len(cells)} values for {len(names)} columns")
        try:
            row = [float(cell) for cell in cells]
        except ValueError:
            raise SizingError(f"sweep line {number} holds a value that is not a number")
        if not all(math.isfinite(value) for value in row):
            raise SizingError(f"sweep line {number} holds {line.strip()}")
        rows.append(row)

    if len(rows) != points:
        raise SizingError(f"sweep has {len(rows)} points, not {points}")
    vgs = [row[0] for row in rows]

    sweeps = {}
    for index, (name, instance) in enumerate(devices):
        column = 1 + index * len(QUANTITIES)
        values = [[row[column + offset] for row in rows] for offset in range(len(QUANTITIES))]
        sweeps[name] = Sweep(instance.parameters["w"], vgs, *values)
    return sweeps


def run_sweep(folder, deck, devices, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "sweep.sp").write_text(deck)
    output = folder / "sweep.txt"
    output.unlink(missing_ok=True)
    log = folder / "sweep.log"
    try:
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=600)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice timed out in {folder}")
    log.write_text(done.stdout + done.stderr)
    broken = BROKEN.search(done.stdout + done.stderr)
    if done.returncode != 0 or broken:
        reason = f"'{broken[0]}' in its output" if broken else f"exit {done.returncode}"
        raise SizingError(f"ngspice failed in {folder} ({reason}), see {log}")
    if not output.is_file():
        raise SizingError(f"ngspice wrote no {output}")
    return read_sweep(output.read_text(), devices, sweep_points(vdd))


# ------------------------------------------------------------------------------
# Sizing arithmetic
# ------------------------------------------------------------------------------

def gm_id_curve(sweep):
    return [gm / abs(current) if current != 0 else 0.0 for current, gm in zip(sweep.current, sweep.gm)]


def peak(sweep):
    return max(gm_id_curve(sweep))


def bias_point(sweep, gm_id):
    """The point above the gm/ID peak where gm/ID falls to the target."""
    ratios = gm_id_curve(sweep)
    top = max(range(len(ratios)), key=ratios.__getitem__)
    if gm_id > ratios[top]:
        raise SizingError(f"gm/ID of {gm_id:g} is above the sweep's peak of {ratios[top]:.3g}")

    for index in range(top + 1, len(ratios)):
        if ratios[index] <= gm_id:
            break
    else:
        raise SizingError(f"gm/ID of {gm_id:g} is below the sweep's least of {ratios[-1]:.3g}")

    # linear in Vgs, the current on a log scale
    low, high = index - 1, index
    fraction = (ratios[low] - gm_id) / (ratios[low] - ratios[high])

    def between(values):
        return values[low] + fraction * (values[high] - values[low])

    currents = [abs(sweep.current[low]), abs(sweep.current[high])]
    if min(currents) <= 0:
        raise SizingError("sweep current is zero at the bias point")
    current = currents[0] * (currents[1] / currents[0]) ** fraction
    gm = gm_id * current
    gds = abs(between(sweep.gds))
    if gds <= 0:
        raise SizingError("sweep gds is zero at the bias point")
    return Point(between(sweep.vgs), gm_id, current / sweep.width, gds / sweep.width,
                 abs(between(sweep.vdsat)), gm / gds)


@dataclass
class Size:
    current: float
    width: float
    length: float
    vdsat: float
    ro: float


def size(current, point, length):
    width = current / point.density
    return Size(current, width, length, point.vdsat, 1 / (point.gds_density * width))


def parting(first, second):
    """Factor of second over first where they part by more than PARTING, else None."""
    factor = second / first
    return factor if max(factor, 1 / factor) > PARTING else None


# ------------------------------------------------------------------------------
# Vds/Vdsat over the corners
# ------------------------------------------------------------------------------

@dataclass
class Table:
    corners: list[str]
    rows: dict[str, dict[str, float]]
    idle: dict[str, list[str]]
    least: dict[str, tuple[str, float]] = field(default_factory=dict)
    overall: tuple[str, str, float] = ("", "", math.inf)


def short_name(name):
    """m.xdut.xota.xmt.msky1 becomes xota.xmt."""
    parts = name.split(".")
    if parts[0] == "m":
        parts = parts[1:]
    if parts and parts[0] == "xdut":
        parts = parts[1:]
    if len(parts) > 1:
        parts = parts[:-1]
    return ".".join(parts)


def vds_vdsat_table(logs):
    """logs: {corner: text of its op run.log}, in corner order."""
    if not logs:
        raise SizingError("no corner to tabulate")
    table = Table(list(logs), {}, {})
    names = None
    for corner, text in logs.items():
        try:
            devices = op_audit.read_tables(text)
            op_audit.audit(devices)
        except op_audit.AuditError as error:
            raise SizingError(f"{corner}: {error}")

        shorts = [short_name(device.name) for device in devices]
        if len(set(shorts)) != len(shorts):
            raise SizingError(f"{corner}: two devices share the name {max(shorts, key=shorts.count)}")
        if names is None:
            names = shorts
        elif set(shorts) != set(names):
            changed = sorted(set(shorts) ^ set(names))
            raise SizingError(f"{corner}: device set differs from {table.corners[0]}'s ({', '.join(changed)})")

        table.idle[corner] = []
        for device, name in zip(devices, shorts):
            if abs(device.values["id"]) < op_audit.LEAST_CURRENT:
                table.idle[corner].append(name)
            else:
                table.rows.setdefault(name, {})[corner] = op_audit.ratio(device)

        counted = [(value[corner], name) for name, value in table.rows.items() if corner in value]
        value, name = min(counted)
        table.least[corner] = (name, value)
        if value < table.overall[2]:
            table.overall = (corner, name, value)
    table.rows = dict(sorted(table.rows.items()))
    return table


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def three_cores():
    cores = sorted(os.sched_getaffinity(0))
    return set(cores[:WORKERS])


def run_op(corners):
    """The op bench on the schematic at every corner; {corner: (run.log text, op_audit figure, deck)}."""
    started = time.time()

    # signoff runs the corners side by side, so it is held to three cores
    cores = three_cores()
    try:
        done = subprocess.run(OP_COMMAND, cwd=ROOT, capture_output=True, text=True, timeout=1800,
                              preexec_fn=lambda: os.sched_setaffinity(0, cores))
    except FileNotFoundError:
        raise SizingError("signoff is not on PATH")
    except subprocess.TimeoutExpired:
        raise SizingError(f"{' '.join(OP_COMMAND)} timed out")
    if done.returncode != 0:
        last = (done.stdout + done.stderr).strip().splitlines() or ["no output"]
        raise SizingError(f"{' '.join(OP_COMMAND)} failed (exit {done.returncode}): {last[-1]}")

    results = {}
    for corner in corners:
        folder = OP_RUNS / corner["name"]
        log, post, deck = folder / "run.log", folder / "post.log", folder / "run.sp"
        for path in (log, post, deck):
            if not path.is_file():
                raise SizingError(f"{path} is missing after the op run")
            if path.stat().st_mtime < started - 1:
                raise SizingError(f"{path} is older than the op run")
        figures = re.findall(r"^vds_vdsat_min = (\S+)$", post.read_text(), re.MULTILINE)
        if len(figures) != 1:
            raise SizingError(f"{post} holds {len(figures)} vds_vdsat_min figures, not one")
        results[corner["name"]] = (log.read_text(errors="replace"), float(figures[0]), deck)
    return results


def signoff_version():
    try:
        done = subprocess.run(["signoff", "--version"], capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise SizingError("signoff --version did not run")
    found = re.fullmatch(r"signoff (\S+)", done.stdout.strip())
    if done.returncode != 0 or not found:
        raise SizingError("signoff --version printed no version")
    return found[1]


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise SizingError("ngspice -v did not run")
    found = re.search(r"ngspice-\S+", done.stdout)
    if not found:
        raise SizingError("ngspice -v printed no version")
    return found[0]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def rule(title, mark="="):
    return [title, mark * len(title), ""]


def columns(headers, rows, align="l"):
    """Aligned text table; align gives l or r a column, and columns past it are right-aligned."""
    widths = [max(len(str(row[index])) for row in [headers] + rows) for index in range(len(headers))]
    align = align.ljust(len(headers), "r")

    def line(cells):
        out = [str(cell).ljust(width) if side == "l" else str(cell).rjust(width)
               for cell, width, side in zip(cells, widths, align)]
        return "  ".join(out).rstrip()

    return [line(headers), "  ".join("-" * width for width in widths)] + [line(row) for row in rows] + [""]


def paragraph(text, width=88):
    """Wrapped lines; a no-break space keeps a number with its unit."""
    words, lines, line = [word for word in text.split(" ") if word], [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return [part.replace(NO_BREAK, " ") for part in lines + [line]] + [""]


def factor_text(factor):
    return f"{factor:.3g}x"


def departures(sized, instance, device):
    """[(quantity, factor, (sizing's text, netlist's or op's text))] where the two part."""
    found = []
    for label, mine, theirs, unit, form in [
            ("current", sized.current * 1e6, abs(device.values["id"]) * 1e6, "uA", ".1f"),
            ("W", sized.width, instance.parameters["w"], "um", ".1f"),
            ("L", sized.length, instance.parameters["l"], "um", "g"),
            ("Vdsat", sized.vdsat, abs(device.values["vdsat"]), "V", ".3f")]:
        factor = parting(mine, theirs)
        if factor:
            found.append((label, factor, (f"{mine:{form}}{NO_BREAK}{unit}", f"{theirs:{form}}{NO_BREAK}{unit}")))
    return found


def write_report(context):
    corners, netlist, points, sizes, op_tt, table, figures = (
        context["corners"], context["netlist"], context["points"], context["sizes"], context["op_tt"],
        context["table"], context["figures"])
    names = [corner["name"] for corner in corners]
    out = ["Doofold sizing report", "=" * 21, ""]
    out += paragraph("This file is written by sizing/size.py (make sizing) and is not edited by hand. "
                     "It holds the gm/ID sizing of the folded-cascode OTA and the Vds/Vdsat of every "
                     "conducting device of the driver at each corner.")

    # runs
    out += rule("1. Runs")
    out += paragraph(f"The kit sweeps are one deck a corner, written by size.py under build/sizing and run "
                     f"by {context['ngspice']} in batch mode with one thread. Each deck includes the kit "
                     f"files of $PDK_ROOT/{KIT} that signoff includes at that corner (continuous models "
                     f"and parameters, corners/PROCESS.spice and corners/PROCESS/specialized_cells.spice, "
                     f"rescap), and size.py checks that the two lists agree. The operating points come "
                     f"from the command `{' '.join(OP_COMMAND)}` (signoff {context['signoff']}) on the "
                     f"schematic, so every device keeps its schematic "
                     f"name. Its run.log and post.log are read for each corner under "
                     f"build/signoff/doofold.sim.op/spec/op. The schematic netlists are "
                     f"{', '.join(SCHEMATICS)}, and the device sizes are read from netlist/fc_ota.spice.")
    out += ["The corners are those of the specification's limits file.", ""]
    out += columns(["Corner", "Process", "VDD (V)", "Temperature (C)", "Res and cap"], align="ll", rows=
                   [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                     corner.get("res", "nom")] for corner in corners])

    # sweeps
    out += rule("2. Kit sweeps")
    out += paragraph(f"Each OTA device is swept outside the circuit with its netlist width, fingers and "
                     f"junction areas and the length given in section 3, body on source, Vgs from 0 to VDD in "
                     f"{SWEEP_STEP * 1e3:g} mV steps and |Vds| held at {SWEEP_VDS:g} V. In the OTA only "
                     f"the NMOS cascodes have a source above their body (by about 0.2 V), so their "
                     f"threshold sits a little higher in the circuit than in the sweep. The tables "
                     f"give each device at the gm/ID that section 3 chooses for it. Current density is "
                     f"drain current over total width, and intrinsic gain is gm times ro, with ro = 1/gds.")
    for title, unit, pick in [("Current density", "uA/um", lambda point: f"{point.density * 1e6:.3g}"),
                              ("Gate-source voltage", "V", lambda point: f"{point.vgs:.3f}"),
                              ("Vdsat", "V", lambda point: f"{point.vdsat:.3f}"),
                              ("Intrinsic gain gm*ro", "V/V", lambda point: f"{point.gain:.0f}")]:
        out += [f"{title} ({unit}) at the chosen gm/ID, by corner:", ""]
        rows = []
        for role in ROLES:
            instance = netlist[role.instance]
            rows.append([role.title, instance.model, f"{role.length:g}", f"{role.gm_id:g}"]
                        + [pick(points[corner][role.instance]) for corner in names])
        out += columns(["Device", "Kit device", "L (um)", "gm/ID (1/V)"] + names, rows, "ll")

    typical = context["typical"]
    out += paragraph(f"The design charts below give each device at {typical} against gm/ID. A dash marks a "
                     f"gm/ID above the device's peak in the sweep.")
    for title, unit, pick in [("Current density", "uA/um", lambda point: f"{point.density * 1e6:.3g}"),
                              ("Intrinsic gain gm*ro", "V/V", lambda point: f"{point.gain:.0f}")]:
        out += [f"{title} ({unit}) against gm/ID (1/V) at {typical}:", ""]
        rows = []
        for role in ROLES:
            sweep = context["sweeps"][typical][role.instance]
            cells = [pick(bias_point(sweep, gm_id)) if gm_id <= peak(sweep) else "-" for gm_id in CHART]
            rows.append([role.title, f"{role.length:g}"] + cells)
        out += columns(["Device", "L (um)"] + [f"{gm_id:g}" for gm_id in CHART], rows)

    # sizing
    out += rule("3. Sizing against the netlist")
    out += paragraph("The sizing holds each device at a chosen gm/ID at typical and takes its width from "
                     "the swept current density. The input pair is placed in weak inversion for its gm "
                     "per microampere, its noise and the tail's headroom. The tail, the folding sinks and "
                     "the PMOS loads are placed in strong inversion for matching and for a gm that is low "
                     "against the pair's, so that their noise referred to the input stays small. The "
                     "cascodes sit in between, where their Vdsat still fits the swing at the step's "
                     "extremes. The lengths are the design's.")
    out += columns(["Device", "Instance", "Kit device", "gm/ID (1/V)", "L (um)", "Reason"],
                   [[role.title, role.instance, netlist[role.instance].model, f"{role.gm_id:g}",
                     f"{role.length:g}", role.reason] for role in ROLES], "lllrrl")
    out += paragraph("The op bench at tt gives the OTA devices the operating points below, with the "
                     "netlist's sizes.")
    rows = []
    for role in ROLES:
        device, instance = op_tt[role.instance], netlist[role.instance]
        current = abs(device.values["id"])
        rows.append([role.title, role.instance, f"{instance.parameters['w']:g}", f"{instance.parameters['l']:g}",
                     f"{current * 1e6:.1f}", f"{device.values['gm'] / current:.1f}",
                     f"{abs(device.values['vds']):.3f}", f"{abs(device.values['vdsat']):.3f}",
                     f"{1 / device.values['gds'] / 1e3:.0f}"])
    out += columns(["Device", "Instance", "W (um)", "L (um)", "I (uA)", "gm/ID (1/V)", "Vds (V)", "Vdsat (V)",
                    "ro (kohm)"], rows, "ll")
    out += paragraph("Each table below sets the sizing at one starting point beside the netlist and the "
                     "op bench at tt. W, L and Vdsat part where one is more than 1.5 times the other, and "
                     "the factor given is the netlist's or op bench's figure over the sizing's. Headroom "
                     "is the device's Vds in the op bench at tt over the sized Vdsat. One row stands for "
                     "both devices of a pair (the p side is named), and the folding sink is split into a "
                     "fixed share on vbn and a common-mode share on vcmc, as in the netlist.")
    for start in STARTS:
        currents = start.currents()
        out += paragraph(f"At the {start.title}: tail {start.tail * 1e6:g} uA, folding current "
                         f"{start.folding * 1e6:g} uA of which {start.common * 1e6:g} uA on vcmc, output "
                         f"branch {currents['branch'] * 1e6:g} uA.")
        rows = []
        for role in ROLES:
            sized = sizes[start.title][role.instance]
            instance, device = netlist[role.instance], op_tt[role.instance]
            parts = [f"{label} {factor_text(factor)}"
                     for label, factor, _ in departures(sized, instance, device) if label != "current"]
            rows.append([role.title, f"{sized.current * 1e6:g}", f"{sized.width:.1f}", f"{sized.length:g}",
                         f"{sized.vdsat:.3f}", f"{sized.ro / 1e3:.0f}", f"{instance.parameters['w']:g}",
                         f"{instance.parameters['l']:g}", f"{abs(device.values['vdsat']):.3f}",
                         f"{abs(device.values['vds']) / sized.vdsat:.2f}", ", ".join(parts) or "none"])
        out += columns(["Device", "I (uA)", "W (um)", "L (um)", "Vdsat (V)", "ro (kohm)", "Net W", "Net L",
                        "Op Vdsat", "Headroom", "Parts"], rows, "l" + "r" * 9 + "l")

    # departures
    out += rule("4. Departures from the 0.18 um starting point")
    first = STARTS[0]
    out += paragraph(f"The list gives every OTA device whose current in the op bench at tt, or whose W, L "
                     f"or Vdsat in the netlist and the op bench, is more than 1.5 times that of the sizing "
                     f"at the {first.title} (or less than its reciprocal), with the reason that the "
                     f"netlist gives on the device's line.")
    count = 0
    for role in ROLES:
        sized = sizes[first.title][role.instance]
        instance, device = netlist[role.instance], op_tt[role.instance]
        items = [f"{label} {theirs} against {mine} ({factor_text(factor)})"
                 for label, factor, (mine, theirs) in departures(sized, instance, device)]
        headroom = abs(device.values["vds"]) / sized.vdsat
        if headroom < context["least_ratio"]:
            items.append(f"the sized Vdsat would leave Vds/Vdsat of {headroom:.2f} at the op bench's Vds of "
                         f"{abs(device.values['vds']):.3f}{NO_BREAK}V")
        if items:
            count += 1
            out += paragraph(f"{role.title} ({role.instance}): {'; '.join(items)}. Netlist: "
                             f"\"{instance.comment or 'no reason given'}\".")
    if not count:
        out += ["No device departs by more than a factor of 1.5.", ""]

    # corners
    out += rule("5. Vds/Vdsat at each corner")
    out += paragraph(f"The table gives |Vds|/|Vdsat| of every device that carries "
                     f"{op_audit.LEAST_CURRENT * 1e6:g} uA or more at one corner at least, from the op "
                     f"bench's operating point on the schematic. Names are instance paths under the "
                     f"driver. A device under {op_audit.LEAST_CURRENT * 1e6:g} uA at a corner reads idle "
                     f"there, as the audit excludes it. One asterisk marks the least figure of a corner, "
                     f"two the least of the whole table.")
    rows = []
    for name, values in table.rows.items():
        cells = []
        for corner in names:
            if corner not in values:
                cells.append("idle")
                continue
            mark = ""
            if (corner, name) == table.overall[:2]:
                mark = "**"
            elif table.least[corner][0] == name:
                mark = "*"
            cells.append(f"{values[corner]:.3f}{mark:<2}")
        rows.append([name] + cells)
    out += columns(["Device"] + names, rows)

    out += paragraph("The least figure of each corner is given below beside the figure that op_audit "
                     "printed for the same run, which size.py requires to agree.")
    out += columns(["Corner", "Least Vds/Vdsat", "Device", "op_audit figure"], align="lrlr", rows=
                   [[corner, f"{table.least[corner][1]:.4f}", table.least[corner][0],
                     f"{figures[corner]:g}"] for corner in names])
    corner, name, value = table.overall
    out += paragraph(f"The least figure of the whole table is {value:.4f}, on {name} at {corner}, against "
                     f"the specification's {context['least_ratio']:g}.")
    always = sorted(set.intersection(*(set(table.idle[corner]) for corner in names)))
    out += paragraph(f"The {len(always)} devices below carry under {op_audit.LEAST_CURRENT * 1e6:g} uA at "
                     f"every corner (pseudo-resistors, reset switches and other off devices): "
                     f"{', '.join(always) or 'none'}.")
    return "\n".join(out).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def sweep_devices(netlist):
    devices = []
    for role in ROLES:
        if role.instance not in netlist:
            raise SizingError(f"{role.instance} is not in {NETLIST.name}")
        instance = netlist[role.instance]
        for key in ("w", "l", "nf", "ad", "as", "pd", "ps"):
            if key not in instance.parameters:
                raise SizingError(f"{role.instance} in {NETLIST.name} lacks {key}")
        parameters = dict(instance.parameters, l=role.length)
        devices.append((role.instance, Instance(role.instance, instance.model, parameters, instance.comment)))
    return devices


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    corners, least_ratio = read_limits(LIMITS)
    typical = next((corner["name"] for corner in corners if corner["process"] == "tt"), None)
    if typical is None:
        raise SizingError(f"no typical corner in {LIMITS.name}")
    netlist = read_netlist(NETLIST)
    devices = sweep_devices(netlist)
    headers = {corner["name"]: kit_header(corner, pdk_root) for corner in corners}
    versions = {"ngspice": ngspice_version(), "signoff": signoff_version()}

    # operating points, and signoff's kit files against the sweep's
    ops = run_op(corners)
    for corner in corners:
        theirs = signoff_includes(ops[corner["name"]][2])
        mine = kit_files(corner, pdk_root)
        if [path.resolve() for path in theirs] != [path.resolve() for path in mine]:
            raise SizingError(f"{corner['name']}: signoff includes {len(theirs)} kit files that differ "
                              f"from the sweep's {len(mine)}")
    table = vds_vdsat_table({name: text for name, (text, _, _) in ops.items()})
    figures = {name: figure for name, (_, figure, _) in ops.items()}
    for name, figure in figures.items():
        if not math.isclose(table.least[name][1], figure, rel_tol=1e-5):
            raise SizingError(f"{name}: least Vds/Vdsat {table.least[name][1]:.6g} differs from "
                              f"op_audit's {figure:g}")

    # kit sweeps, three workers in corner order
    def work(corner):
        deck = sweep_deck(f"sizing sweep at {corner['name']}", headers[corner["name"]], corner["temp"],
                          corner["vdd"], devices)
        return run_sweep(SWEEP_RUNS / corner["name"], deck, devices, corner["vdd"])

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sweeps = dict(zip([corner["name"] for corner in corners], pool.map(work, corners)))

    points = {}
    for name, by_device in sweeps.items():
        points[name] = {}
        for role in ROLES:
            try:
                points[name][role.instance] = bias_point(by_device[role.instance], role.gm_id)
            except SizingError as error:
                raise SizingError(f"{role.instance} at {name}: {error}")

    # sizing at typical
    sizes = {}
    for start in STARTS:
        currents = start.currents()
        sizes[start.title] = {role.instance: size(currents[role.share], points[typical][role.instance],
                                                  role.length) for role in ROLES}

    devices_tt = {short_name(device.name): device for device in op_audit.read_tables(ops[typical][0])}
    op_tt = {}
    for role in ROLES:
        key = f"xota.{role.instance}"
        if key not in devices_tt:
            raise SizingError(f"{key} is not in the op run at {typical}")
        for quantity in ("id", "vds", "vdsat", "gm", "gds"):
            if not devices_tt[key].values.get(quantity):
                raise SizingError(f"{key} has no {quantity} other than zero in the op run at {typical}")
        op_tt[role.instance] = devices_tt[key]

    text = write_report({"corners": corners, "netlist": netlist, "points": points, "sizes": sizes,
                         "op_tt": op_tt, "table": table, "figures": figures, "sweeps": sweeps,
                         "typical": typical, "least_ratio": least_ratio, **versions})
    try:
        REPORT.write_text(text)
    except OSError as error:
        raise SizingError(f"cannot write {REPORT}: {error.strerror}")
    for name in table.corners:
        device, value = table.least[name]
        print(f"least Vds/Vdsat at {name:<8} {value:.4f}  {device}")
    print(f"size.py: wrote {REPORT.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except SizingError as error:
        sys.exit(f"size.py: {error}")
