"""Kit devices of IHP SG13G2, drawn by the kit's own KLayout PCells and handed to gdstk."""

import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

for name in ("PDK_ROOT", "PYTHON_EXE"):
    if not os.environ.get(name):
        sys.exit(f"devices: {name} is not set")
KLAYOUT_PATH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
PYTHON_EXE = os.environ["PYTHON_EXE"]

# Runs under $PYTHON_EXE, which has the klayout module, and writes every requested
# PCell as a plain cell of its own into one GDS file.
GENERATOR = r"""
import json, sys
from pathlib import Path
root = Path(sys.argv[1])
sys.path += [str(root / "python"), str(root / "python/pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib

requests, target = json.loads(Path(sys.argv[2]).read_text()), sys.argv[3]
layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
made = []
for name, device, parameters in requests:
    declaration = library.layout().pcell_declaration(device)
    known = {parameter.name for parameter in declaration.get_parameters()}
    if set(parameters) - known:
        sys.exit(f"{device} has no parameter {sorted(set(parameters) - known)}")
    variant = layout.create_cell(device, "SG13_dev", parameters)
    if variant is None or variant.bbox().empty():
        sys.exit(f"the {device} PCell drew nothing for {parameters}")
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    made.append(cell.cell_index())
options = pya.SaveLayoutOptions()
options.format, options.write_context_info = "GDS2", False
options.clear_cells()
for index in made:
    options.add_cell(index)
layout.write(target, options)
"""


def on_grid(length):
    """A gate or resistor length on the 5 nm drawing grid; the MOS PCell would round it down to 10 nm."""
    return round(round(length / 0.005) * 0.005, 3)


def micron(value):
    """A size in um as the PCells take it: at most 10 nm resolution, no float noise."""
    return f"{round(value, 3):g}u"


def cell_name(device, parameters):
    words = [device] + [f"{key}{value}" for key, value in sorted(parameters.items())]
    return "_".join(words).replace(".", "p").replace("-", "m")


class Devices:
    """Collects PCell requests, then makes them all in one $PYTHON_EXE run, one after another."""

    def __init__(self, folder):
        self.folder = Path(folder)
        for old in self.folder.glob("pcells_*"):
            old.unlink()
        self.requests = {}
        self.cells = {}

    def want(self, device, **parameters):
        parameters = {key: str(value) for key, value in parameters.items()}
        name = cell_name(device, parameters)
        self.requests.setdefault(name, (device, parameters))
        return name

    def make(self):
        """Generate every PCell asked for since the last call, in one $PYTHON_EXE run."""
        pending = {name: entry for name, entry in self.requests.items() if name not in self.cells}
        if not pending:
            return self.cells
        self.folder.mkdir(parents=True, exist_ok=True)
        batch = len(list(self.folder.glob("pcells_*.json")))
        request_file, target = self.folder / f"pcells_{batch}.json", self.folder / f"pcells_{batch}.gds"
        request_file.write_text(json.dumps([[name, *entry] for name, entry in pending.items()], indent=1))
        environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH))
        result = subprocess.run([PYTHON_EXE, "-c", GENERATOR, str(KLAYOUT_PATH), str(request_file), str(target)],
                                env=environment, capture_output=True, text=True)
        if result.returncode or not target.exists():
            sys.exit(f"PCell generation failed:\n{result.stdout}{result.stderr}")
        made = {cell.name: cell for cell in gdstk.read_gds(str(target)).cells}
        missing = set(pending) - set(made)
        if missing:
            sys.exit(f"PCells missing from {target}: {sorted(missing)}")
        self.cells.update(made)
        return self.cells

    def __getitem__(self, name):
        if name not in self.cells:
            self.make()
        return self.cells[name]
