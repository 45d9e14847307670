"""Fixed-seed threshold mismatch"""

import math
import re
import shutil

import numpy as np

import spice
from measure import MeasureError


def with_mismatch(netlist, cells, sigma_1fin, seed):
    """Netlist text with a Gaussian delvtrand on every transistor of the named cells.

    Each device draws from sigma_1fin / sqrt(nfin), in the order the devices appear.
    """
    if sigma_1fin < 0:
        raise MeasureError("negative threshold sigma")
    generator = np.random.default_rng(seed)
    lines = netlist.splitlines()
    found = set()
    inside = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"line {index + 1}: .subckt without a name")
            inside = words[1] if words[1] in cells else None
            if inside:
                found.add(inside)
            continue
        if keyword == ".ends":
            inside = None
            continue
        if inside is None or not keyword.startswith("n"):
            continue
        fins = re.search(r"\bnfin\s*=\s*(\d+)", line, re.IGNORECASE)
        if not fins or int(fins.group(1)) < 1:
            raise MeasureError(f"line {index + 1}: transistor of {inside} without nfin")
        if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
            raise MeasureError(f"line {index + 1}: transistor already has a delvtrand")
        shift = generator.normal(0.0, sigma_1fin / math.sqrt(int(fins.group(1))))
        lines[index] = f"{line} delvtrand={shift:.6g}"
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise MeasureError(f"cells not in the netlist: {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def seed_folder(folder, header, cells, seed):
    """Run folder of one seed, whose corner.sp includes the seeded cells in place of the bench's."""
    path = folder / f"seed{seed:02d}"
    path.mkdir(exist_ok=True)
    # ngspice reads .spiceinit from its working folder, so each seed folder needs its own copy
    shutil.copy(folder / ".spiceinit", path / ".spiceinit")
    (path / spice.CORNER_FILE).write_text(
        f"* corner and cells of seed {seed}\n.include {header}\n.include {cells}\n")
    return path


def extremes(values):
    """Least and greatest of a list of figures."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(values.min()), float(values.max())
