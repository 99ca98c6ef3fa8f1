# ============================================================================
# make_cases.py   writes the sweep tables of the alpha-power tests
# ============================================================================
# Run from the project root: .venv/bin/python tests/cases/model_sweeps/make_cases.py

from pathlib import Path

import numpy as np

from lonbit.model.alpha_power import alpha_power_current
from lonbit.model.devices import Geometry, write_table

HERE = Path(__file__).parent
GENERATOR = "tests/cases/model_sweeps/make_cases.py"

# made-up devices: vth0 gamma k alpha kv lam eta smooth
DEVICES = (
    (Geometry("nfet", 0.42, 0.15), (0.45, 0.30, 2.0e-4, 1.3, 0.8, 0.05, 0.03, 0.03)),
    (Geometry("nfet", 0.84, 0.15), (0.45, 0.30, 4.0e-4, 1.3, 0.8, 0.05, 0.03, 0.03)),
)
DELVTO = (0.0, 0.03)
BODY = (0.0, 0.5)
GATE = np.round(np.arange(0.0, 1.81, 0.3), 4)
DRAIN = np.round(np.arange(0.0, 1.81, 0.6), 4)


def valid_rows():
    rows = []
    for shift in DELVTO:
        for body in BODY:
            for gate in GATE:
                for drain in DRAIN:
                    currents = []
                    for _, params in DEVICES:
                        shifted = (params[0] + shift,) + params[1:]
                        currents.append(float(alpha_power_current(*shifted, gate, drain, body)))
                    rows.append([shift, body, gate, drain, *currents])
    return np.array(rows)


def write(name, rows):
    grid = (len(DELVTO), len(BODY), len(GATE), len(DRAIN))
    return write_table(HERE / name, "nfet", "made-up alpha-power devices", 1.8, grid,
                       [geometry for geometry, _ in DEVICES], rows, GENERATOR)


def edit(source, target, line, change):
    lines = (HERE / source).read_text().splitlines()
    lines[line - 1] = change(lines[line - 1])
    (HERE / target).write_text("\n".join(lines) + "\n")


def main():
    write("valid.txt", valid_rows())
    header = 6 + len(DEVICES)
    # missing column: the last current of row 20 dropped
    edit("valid.txt", "missing_column.txt", header + 20, lambda text: text.rsplit(" ", 1)[0])
    # text in a number: a letter typed into row 33
    edit("valid.txt", "text_in_number.txt", header + 33,
         lambda text: " ".join(text.split()[:4] + ["1.2O4e-05"] + text.split()[5:]))
    # non-monotonic: row 47 carries a tenth of its current, below the row under vgs - 0.3
    edit("valid.txt", "non_monotonic.txt", header + 47,
         lambda text: " ".join(text.split()[:4] + [f"{float(value) / 10:.6e}"
                                                   for value in text.split()[4:]]))
    # truncated: the last 30 rows lost
    lines = (HERE / "valid.txt").read_text().splitlines()
    (HERE / "truncated.txt").write_text("\n".join(lines[:-30]) + "\n")


if __name__ == "__main__":
    main()
