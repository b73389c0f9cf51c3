"""Bench command of open_loop: the run with its stress scan, then the
thesis's stage equation from the extracted capacitances against the run."""

import argparse
import os
import sys
from pathlib import Path

from rims.checks import sizing, stress

WINDOWS = ("1.8u:2u", "3u:3.2u")


def main() -> int:
    arguments = argparse.Namespace(deck=Path("benches/open_loop.sp"), window=list(WINDOWS), figure="vmax",
                                   instance="xdut", body=False)
    try:
        lines = stress.scan(arguments)
    except stress.StressError as error:
        print(f"open_loop: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))

    # a measure prints "name = value from= ... to= ...", an echo "name = value"
    figures = {}
    for line in lines:
        name, equals, rest = line.partition("=")
        if equals and rest.split():
            figures[name.strip()] = rest.split()[0]
    try:
        corner = sizing.capacitor_corner(environment=os.environ)
        temp_c = sizing.temperature(environment=os.environ)
        nodes = sizing.read_capacitances(os.environ["SIGNOFF_NETLIST"], corner=corner, temp_c=temp_c)
        prediction = sizing.predict(*sizing.mean(nodes))
        comparison = sizing.compare(prediction, figures.get("vout"), figures.get("vout_100u"))
    except (sizing.SizingError, KeyError) as error:
        print(f"open_loop: the stage equation could not be compared: {error}", file=sys.stderr)
        return 1
    print("\n".join(sizing.report(nodes, prediction, corner, temp_c)))
    print(f"sizing_vout_error_pct = {comparison.vout_error_pct:.3f}")
    print(f"sizing_drop_error_pct = {comparison.drop_error_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
