"""Bench command of open_loop and, with --screen, of pump_screen: the run
with its stress scan, then the thesis's stage equation from the extracted
capacitances against the run."""

import argparse
import os
import sys
from pathlib import Path

from rims.checks import sizing, stress

DECK = Path("benches/open_loop.sp")
WINDOWS = ("0.3u:0.5u", "1.3u:1.5u")
SCREEN_CUT = "* phase timing and node levels, which the pump screen leaves out"
SCREEN_DECK = "screen.sp"


def screen_deck(deck: Path, folder: Path) -> Path:
    """The deck without its phase timing and node levels, whose edge
    measures may find no edge under a fault."""
    text = deck.read_text()
    if SCREEN_CUT not in text:
        raise ValueError(f"{deck} has no line {SCREEN_CUT!r} to cut the screen at")
    path = folder / SCREEN_DECK
    path.write_text(text[:text.index(SCREEN_CUT)] + ".endc\n.end\n")
    return path


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 benches/open_loop.py")
    parser.add_argument("--screen", action="store_true",
                        help="leave out the phase timing and node levels, for the pump screen")
    given = parser.parse_args(argv)
    deck = DECK
    if given.screen:
        try:
            deck = screen_deck(deck, Path(os.environ["SIGNOFF_DIR"]))
        except (OSError, KeyError, ValueError) as error:
            print(f"open_loop: no screen deck: {error}", file=sys.stderr)
            return 1
    arguments = argparse.Namespace(deck=deck, window=list(WINDOWS), figure="vmax",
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
        process = sizing.process_corner(environment=os.environ)
        transfers = sizing.read_transfers(os.environ["SIGNOFF_NETLIST"], process, temp_c)
        prediction = sizing.predict(*sizing.mean(nodes), transfers=transfers)
        comparison = sizing.compare(prediction, figures.get("vout"), figures.get("vout_100u"))
    except (sizing.SizingError, KeyError) as error:
        print(f"open_loop: the stage equation could not be compared: {error}", file=sys.stderr)
        return 1
    print("\n".join(sizing.report(nodes, prediction, corner, temp_c, process)))
    print(f"sizing_vout_error_pct = {comparison.vout_error_pct:.3f}")
    print(f"sizing_drop_error_pct = {comparison.drop_error_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
