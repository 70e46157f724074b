# ------------------------------------------------------------------------------
# op_audit.py   Least Vds/Vdsat and the OTA's fold ratio
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

LEAST_CURRENT = 1e-7
REQUIRED = ("id", "vds", "vdsat")
OTA = "m.xdut.xota."
LEAST_SINK_LENGTH = 2e-6
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?(nan|inf)", re.IGNORECASE)


class AuditError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str = ""
    values: dict[str, float] = field(default_factory=dict)


@dataclass
class Audit:
    minimum: float
    worst: Device
    excluded: list[Device]


# table parsing

def number(text, line_number):
    if not NUMBER.fullmatch(text):
        raise AuditError(f"line {line_number}: {text!r} is not a number")
    return float(text)


def read_tables(text):
    lines = text.splitlines()
    devices = []
    index = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if len(words) < 2 or words[0] != "device" or not lines[index - 1][0].isspace():
            continue

        # rows up to the blank line closing the block
        block = [Device(name) for name in words[1:]]
        while index < len(lines) and lines[index].strip():
            label, *cells = lines[index].split()
            index += 1
            if len(cells) != len(block):
                raise AuditError(f"line {index}: row {label} has {len(cells)} values for {len(block)} devices")
            for device, cell in zip(block, cells):
                if label == "model":
                    device.model = cell
                else:
                    device.values[label] = number(cell, index)
        devices += block

    if not devices:
        raise AuditError("no device table")
    shared = [name for name, count in Counter(device.name for device in devices).items() if count > 1]
    if shared:
        raise AuditError(f"devices share a truncated name: {', '.join(shared)}")
    return devices


# judging

def ratio(device):
    return abs(device.values["vds"]) / abs(device.values["vdsat"])


def audit(devices, least_current=LEAST_CURRENT):
    for device in devices:
        missing = [key for key in REQUIRED if key not in device.values]
        if missing:
            raise AuditError(f"{device.name} lacks {', '.join(missing)}")
        if not math.isfinite(device.values["id"]):
            raise AuditError(f"{device.name} has id {device.values['id']}")

    counted = [device for device in devices if abs(device.values["id"]) >= least_current]
    excluded = [device for device in devices if abs(device.values["id"]) < least_current]
    if not counted:
        raise AuditError(f"no device carries {least_current * 1e6:g} uA or more")
    for device in counted:
        vds, vdsat = device.values["vds"], device.values["vdsat"]
        if vdsat == 0 or not math.isfinite(vdsat) or not math.isfinite(vds):
            raise AuditError(f"{device.name} has vds {vds} and vdsat {vdsat}")

    worst = min(counted, key=ratio)
    return Audit(ratio(worst), worst, excluded)


# fold ratio

def family(device):
    """The model family after the instance name: plowvt, pshort, nshort, ..."""
    return device.model.rpartition(":")[2]


def fold_ratio(devices):
    """Folding sink current over half the tail current, both sides together.

    Devices are found by kind and length, not by name, because an extracted
    netlist numbers them afresh. The input pair is the OTA's only pfet_01v8_lvt
    and carries the tail current; the folding sinks are its nfets of 2 um or
    longer, the cascodes being shorter. Shorted dummies carry nothing.
    """
    ota = [device for device in devices if device.name.startswith(OTA)]
    if not ota:
        raise AuditError(f"no device under {OTA}")
    for device in ota:
        if "l" not in device.values:
            raise AuditError(f"{device.name} lacks l")
    pair = [device for device in ota if family(device).startswith("plowvt")]
    sinks = [device for device in ota if family(device).startswith("n") and device.values["l"] >= LEAST_SINK_LENGTH]
    tail = sum(abs(device.values["id"]) for device in pair)
    folding = sum(abs(device.values["id"]) for device in sinks)
    if not sinks or tail < LEAST_CURRENT:
        raise AuditError(f"no input pair or folding sink conducts under {OTA}")
    return folding / tail


# report

def main(arguments):
    if len(arguments) > 1:
        raise AuditError("usage: python3 benches/op_audit.py [LOG]")
    if arguments:
        path = Path(arguments[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        raise AuditError("no log given and SIGNOFF_DIR unset")

    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise AuditError(f"cannot read {path}: {error.strerror}")
    if not text.strip():
        raise AuditError(f"{path} is empty")

    devices = read_tables(text)
    result = audit(devices)
    ratio_of_fold = fold_ratio(devices)

    # Keep "=" off every line but the figure, because the sign-off tool reads each such line as one.
    worst = result.worst
    excluded = ", ".join(device.name for device in result.excluded) or "none"
    print(f"counted {len(devices) - len(result.excluded)} of {len(devices)} devices")
    print(f"excluded, carrying under {LEAST_CURRENT * 1e6:g} uA: {excluded}")
    print(f"worst {worst.name}: vds {worst.values['vds']:g} V, vdsat {worst.values['vdsat']:g} V")
    print(f"vds_vdsat_min = {result.minimum:.6g}")
    print(f"fold_ratio = {ratio_of_fold:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except AuditError as error:
        sys.exit(f"op_audit: {error}")
