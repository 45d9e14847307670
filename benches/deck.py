"""One bench deck by hand at the typical corner"""

import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

import spice

LIMITS = spice.ROOT / "signoff" / "pll.limits.toml"
CONFIG = spice.ROOT / "signoff" / "pll.toml"


def typical_header():
    """The typical corner as signoff writes it, from the locked corner list."""
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    corner = next(entry for entry in corners if entry["name"] == "tt")
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"
    models = models / f"7nm_{corner['process'].upper()}.pm"
    if not models.is_file():
        raise spice.SimulationError(f"no model file {models}")
    lines = [f"* {corner['name']}", f".include {models}", ".option seed=1",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    lines.append(f".include {spice.ROOT / 'cells/wire_nominal.sp'}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="name of a deck in benches/decks")
    parser.add_argument("--folder", type=pathlib.Path, help="run folder (default build/deck/DECK)")
    args = parser.parse_args()
    source = spice.DECKS / f"{args.deck}.sp"
    if not source.is_file():
        sys.exit(f"deck: no deck {source}")
    folder = args.folder or spice.ROOT / "build" / "deck" / args.deck
    folder.mkdir(parents=True, exist_ok=True)

    # write the corner, the cells and the simulator settings
    cells = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    lines = [typical_header()] + [f".include {spice.ROOT / 'cells' / f'{cell}.sp'}" for cell in cells]
    (folder / spice.CORNER_FILE).write_text("* typical corner and every cell\n" + "\n".join(lines) + "\n")
    spice.prepare(folder)
    shutil.copy(source, folder / source.name)

    # run it as a designer would
    print(f"deck: ngspice -b {source.name} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", source.name], cwd=folder)
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
