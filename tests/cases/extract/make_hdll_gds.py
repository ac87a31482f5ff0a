"""Altered hdll layouts"""

# Writes the hdll clkinv_1 out of the kit's GDS with KLayout, as it stands and with one
# fault each, into one-cell GDS files beside this script. Run it with a python3 that
# imports klayout.db, from any folder, with PDK_ROOT set.

import os
import sys
from pathlib import Path

import klayout.db as db

CELL = "sky130_fd_sc_hdll__clkinv_1"
FOLDER = Path(__file__).resolve().parent

# Shapes of the second pfet finger: the pdiff beyond the first finger and its two contacts
PDIFF = db.Box(135, 1645, 1345, 2485)
PDIFF_FIRST_FINGER = db.Box(135, 1645, 860, 2485)
CONTACTS = (db.Box(1115, 1745, 1285, 1915), db.Box(1115, 2255, 1285, 2425))


def unchanged(layout, cell):
    pass


def removed_device(layout, cell):
    """Cut the pdiff back to the first finger and drop the contacts beyond it."""
    diffusion, contact = layout.layer(65, 20), layout.layer(66, 44)
    for shape in list(cell.shapes(diffusion).each()):
        if shape.box == PDIFF:
            shape.box = PDIFF_FIRST_FINGER
    for shape in list(cell.shapes(contact).each()):
        if shape.box in CONTACTS:
            cell.shapes(contact).erase(shape)


def removed_port_label(layout, cell):
    """Drop every label A of the li1 text layer."""
    text = layout.layer(67, 5)
    for shape in list(cell.shapes(text).each()):
        if shape.text_string == "A":
            cell.shapes(text).erase(shape)


def write(name, change):
    layout = db.Layout()
    layout.read(os.path.join(os.environ["PDK_ROOT"], "sky130_fd_sc_hdll", "gds", "sky130_fd_sc_hdll.gds"))
    cell = layout.cell(CELL)
    change(layout, cell)

    # Write the one cell, without KLayout's context cell and with no time stamps, so each run gives the same bytes
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    options.select_cell(cell.cell_index())
    path = FOLDER / name
    layout.write(str(path), options)
    print(f"wrote {path.name}: {path.stat().st_size} bytes")


def main():
    if not os.environ.get("PDK_ROOT"):
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1
    write("hdll_clkinv_1.gds", unchanged)
    write("hdll_clkinv_1_removed_device.gds", removed_device)
    write("hdll_clkinv_1_removed_port_label.gds", removed_port_label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
