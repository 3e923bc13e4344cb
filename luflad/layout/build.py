# Write every cell's GDS

import argparse
from pathlib import Path

from luflad.layout import geometry, mim_examples, mosfet_examples, opamp, r2r_ladder, switch_bank

CELLS = {
    r2r_ladder.NAME: r2r_ladder.build,
    switch_bank.NAME: switch_bank.build,
    mosfet_examples.NAME: mosfet_examples.build,
    mim_examples.NAME: mim_examples.build,
}
CELLS.update({name: opamp.builder(name) for name in opamp.NAMES})


def write(name, folder):
    layout = geometry.new_layout()
    CELLS[name](layout)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the GDS of the project's cells.")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    options = parser.parse_args(argv)
    Path(options.out).mkdir(parents=True, exist_ok=True)
    for name in options.cells or CELLS:
        if name not in CELLS:
            parser.error(f"unknown cell {name}; known: {', '.join(CELLS)}")
        print(f"layout: {write(name, options.out)}")


if __name__ == "__main__":
    main()
