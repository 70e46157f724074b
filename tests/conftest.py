# ------------------------------------------------------------------------------
# conftest.py   Runs a bench deck around a test double
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BROKEN = re.compile(r"fatal error|Netlist line no\.|Error on line|Undefined parameter|unknown subckt|no such command")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def figures(text):
    """{name: [values]} of the 'name = number' lines that ngspice printed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found


def run_in(base, name, double, vdd=1.8, wire_loads=""):
    """Run benches/NAME.sp under base with netlist/doofold.spice replaced by a double from tests/cases."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = Path(tempfile.mkdtemp(dir=base))
    shutil.copytree(ROOT / "benches", folder / "benches")
    (folder / "netlist").mkdir()
    shutil.copy(CASES / double, folder / "netlist" / "doofold.spice")
    (folder / "netlist" / "wire_loads.spice").write_text(wire_loads or "* no wire loads\n")
    (folder / "netlist" / "well_diodes.spice").write_text("* no well diodes for a stand-in\n")
    # The guesses name the driver's inner nets, which a stand-in lacks.
    (folder / "benches" / "nodesets.spice").write_text("* no nodesets for a stand-in\n")
    title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)

    # The sign-off tool puts models, temperature and vdd ahead of the body the same way.
    header = [title, f'.include "{CASES / "kit_standin.spice"}"', ".temp 27", f".param vdd={vdd}"]
    deck = folder / "benches" / f"{name}_test.sp"
    deck.write_text("\n".join(header) + "\n" + body)
    (folder / "benches" / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                          text=True, timeout=300, env=dict(os.environ, HOME=str(base)))

    # A failed measure is an answer; a deck that ngspice cannot read is not.
    log = done.stdout + done.stderr
    if done.returncode != 0 or BROKEN.search(log):
        pytest.fail(f"ngspice could not run {name} around {double}:\n{log[-3000:]}")
    return figures(done.stdout), log


@pytest.fixture
def run_bench(tmp_path):
    """Run benches/NAME.sp around a double, in the test's own folder."""

    def run(name, double, vdd=1.8, wire_loads=""):
        return run_in(tmp_path, name, double, vdd, wire_loads)

    return run


@pytest.fixture(scope="session")
def run_bench_once(tmp_path_factory):
    """As run_bench, but each bench and double runs once a session, for tests that read one long run."""
    done = {}

    def run(name, double, vdd=1.8, wire_loads=""):
        key = (name, double, vdd, wire_loads)
        if key not in done:
            done[key] = run_in(tmp_path_factory.mktemp(name), name, double, vdd, wire_loads)
        return done[key]

    return run
