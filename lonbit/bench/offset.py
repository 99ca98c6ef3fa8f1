# ============================================================================
# offset.py   sense offset deck run directly in ngspice
# ============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tb" / "sense_offset.sp"
CELLS = (ROOT / "cells" / "sense_amp.sp", ROOT / "cells" / "sense_driver.sp")

# ngspice start-up, as signoff writes it for its own runs
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"

ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|did not resolve|timestep too small|simulation\(s\) aborted|"
    r"warning from checkvalid|failed!|undefined parameter|unable to open",
    re.IGNORECASE)
OFFSET_LINE = re.compile(r"^\s*offset\s*=\s*(\S+)\s*$")


class OffsetRunError(RuntimeError):
    """A run of the offset deck that gave no trustworthy figure."""


def deck(corner="tt", vdd=1.8, temp=27.0, bench=None):
    """The bench with the kit's models, the corner and its cells, as signoff supplies them."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise OffsetRunError("PDK_ROOT is not set, so the kit's models cannot be found")
    text = Path(bench or BENCH).read_text()
    title, body = text.split("\n", 1)
    header = [
        title,
        f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
        f".param vdd={vdd}",
        f".temp {temp}",
    ] + [f".include {cell}" for cell in CELLS]
    return "\n".join(header) + "\n" + body


def read_offset(log):
    """The one offset in mV that a clean log prints. Any error, failed measure or second figure rejects the log."""
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise OffsetRunError(f"ngspice reported: {errors[0]}")
    found = [match[1] for match in map(OFFSET_LINE.match, log.splitlines()) if match]
    if len(found) != 1:
        raise OffsetRunError(f"{len(found)} offset lines, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise OffsetRunError(f"offset = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise OffsetRunError(f"offset = {found[0]} is not finite")
    return value


def run(text, folder, ngspice="ngspice", timeout=300):
    """Run a deck in ngspice on one thread. Returns the log, whatever it holds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / "sense_offset.sp"
    path.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run([ngspice, "-b", path.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise OffsetRunError(f"{ngspice}: not found") from None
    except subprocess.TimeoutExpired:
        raise OffsetRunError(f"ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "sense_offset.log").write_text(log)
    if done.returncode != 0:
        raise OffsetRunError(f"ngspice exited with {done.returncode}, see {folder / 'sense_offset.log'}")
    return log


def measure(text, folder, ngspice="ngspice"):
    """Offset in mV of one run of a deck."""
    return read_offset(run(text, folder, ngspice))
