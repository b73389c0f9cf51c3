"""xschem symbol writer: a box with the cell's pins, inputs left and the rest right."""

from __future__ import annotations

GRID = 20
PIN_LAYER = 5
LINE_LAYER = 4


def symbol(name: str, pins: list[tuple[str, str]], source: str) -> str:
    """The symbol is a primitive, so xschem writes only the instance line and the
    cell's netlist comes from the library's SPICE view."""
    left = [pin for pin in pins if pin[1] == "in"]
    right = [pin for pin in pins if pin[1] != "in"]
    rows = max(len(left), len(right), 1)
    height = (rows + 1) * GRID
    width = 6 * GRID
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {type=primitive",
        'format="@name @pinlist @symname"',
        "template=\"name=x1\"",
        f"generated=\"by rims from {source}; do not edit\"",
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"B {LINE_LAYER} 0 0 {width} {height} {{fill=false}}",
    ]
    # pins in the subcircuit's order, which sets the order of @pinlist
    rows = {"left": 0, "right": 0}
    for pin, direction in pins:
        side = "left" if direction == "in" else "right"
        rows[side] += 1
        y = rows[side] * GRID
        x_pin, x_line = (-GRID, 0) if side == "left" else (width + GRID, width)
        lines.append(f"L {LINE_LAYER} {x_pin} {y} {x_line} {y} {{}}")
        lines.append(f"B {PIN_LAYER} {x_pin - 2.5} {y - 2.5} {x_pin + 2.5} {y + 2.5} "
                     f"{{name={pin} dir={direction}}}")
        if side == "left":
            lines.append(f"T {{{pin}}} {x_line + 4} {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{pin}}} {x_line - 4} {y - 6} 0 1 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {width / 2:g} {-GRID} 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append(f"T {{@name}} {width / 2:g} {height + 4} 0 0 0.2 0.2 {{hcenter=true}}")
    return "\n".join(lines) + "\n"
