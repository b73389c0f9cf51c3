"""Writes one view of one cell: python -m rims.build netlist|symbol CELL OUTPUT."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from rims.cells import CELLS
from rims.sizes import SIZES, make_cell


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m rims.build")
    parser.add_argument("view", choices=("netlist", "symbol", "cells", "sizes"))
    parser.add_argument("cell", nargs="?")
    parser.add_argument("output", nargs="?")
    args = parser.parse_args(argv)

    if args.view in ("cells", "sizes"):
        print(" ".join(CELLS if args.view == "cells" else SIZES))
        return 0
    if args.cell not in CELLS and args.cell not in SIZES or args.output is None:
        parser.error(f"give a cell ({', '.join(CELLS)}) or a size, and an output file")
    cell = make_cell(args.cell)
    text = cell.netlist() if args.view == "netlist" else cell.symbol()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
