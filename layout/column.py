# ============================================================================
# column.py   draws one column of the lonbit macro
# ============================================================================
# Bottom to top: sense amplifier, write driver, array (tap row, cells 0 to 7,
# tap row, cells 8 to 15, tap row), precharge. Each block is drawn in its own
# file to the frame in rules.py and abuts the next; this script stacks them,
# runs din's metal 3 over the sense amplifier and labels every port on metal
# in the top cell.
#
#   python layout/column.py build/gds/column.gds

import sys
from pathlib import Path

import gdstk

import bitcell
import periphery
import rules
import sense_amp


def draw_column(lib):
    """The column cell and its port labels."""
    column = lib.new_cell("column")
    ports = []
    y = 0.0
    blocks = [sense_amp.draw_sense_amp(lib), periphery.draw_write_driver(lib),
              bitcell.draw_array(lib), periphery.draw_precharge(lib)]
    offsets = []
    for cell, height, block_ports in blocks:
        column.add(gdstk.Reference(cell, (0, y)))
        offsets.append(y)
        ports += [(net, layer, x, y + y_port) for net, layer, x, y_port in block_ports]
        y += height

    # din's track from the write driver's bottom edge down over the sense
    # amplifier to the column's bottom edge
    sense_height = blocks[0][1]
    rules.rect(column, "met3", rules.DIN_TRACK[0], 0, rules.DIN_TRACK[1], sense_height)
    rules.rect(column, "boundary", 0, 0, rules.COLUMN_W, y)

    # one label per port: the first place a block names it
    labelled = set()
    for net, layer, x, y_port in ports:
        if net in labelled:
            continue
        labelled.add(net)
        rules.label(column, net, layer, x, y_port)
    return column, y


def main(argv):
    target = Path(argv[1] if len(argv) > 1 else "build/gds/column.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("lonbit_column", unit=1e-6, precision=1e-9)
    column, height = draw_column(lib)
    lib.write_gds(str(target))
    print(f"column {rules.COLUMN_W:.2f} x {height:.2f} um written to {target}")


if __name__ == "__main__":
    main(sys.argv)
