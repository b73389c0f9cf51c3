"""GDS writer, run inside `klayout -zz` with the kit's SG13_dev PCells.

Cells draw through a Canvas in micrometres. The canvas places kit PCells,
plain shapes and pins, and reads back where a PCell put its shapes so that
wiring can follow the device as the kit drew it.
"""

from __future__ import annotations

import json
from pathlib import Path

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "Recog.diode": (99, 31),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
}

LIBRARY = "SG13_dev"


class Box:
    """An axis-aligned box in micrometres."""

    def __init__(self, left: float, bottom: float, right: float, top: float):
        self.left, self.bottom = min(left, right), min(bottom, top)
        self.right, self.top = max(left, right), max(bottom, top)

    @property
    def width(self) -> float:
        return self.right - self.left

    @property
    def height(self) -> float:
        return self.top - self.bottom

    @property
    def centre(self) -> tuple[float, float]:
        return (self.left + self.right) / 2, (self.bottom + self.top) / 2

    def grown(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def __repr__(self) -> str:
        return f"Box({self.left:.3f}, {self.bottom:.3f}, {self.right:.3f}, {self.top:.3f})"


def snap(value: float) -> float:
    """Rounds to the 5 nm manufacturing grid."""
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, name: str):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self._layers = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.expected = {"cell": name, "guard_rings": [], "clock_shields": [], "isolated_wells": []}
        if pya.Library.library_by_name(LIBRARY) is None:
            raise RuntimeError(f"the kit's {LIBRARY} library is not loaded; set KLAYOUT_PATH")

    def _dbox(self, box: Box) -> pya.DBox:
        return pya.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))

    def rect(self, layer: str, box: Box) -> Box:
        self.top.shapes(self._layers[layer]).insert(self._dbox(box))
        return box

    def pin(self, net: str, layer: str, box: Box) -> Box:
        """Draws a port: metal, its pin shape and a label at its centre."""
        self.rect(layer, box)
        self.rect(f"{layer}.pin", box)
        x, y = box.centre
        text = pya.DText(net, pya.DTrans(snap(x), snap(y)))
        self.top.shapes(self._layers[f"{layer}.text"]).insert(text)
        return box

    def place(self, pcell: str, x: float, y: float, **parameters: object) -> "Placed":
        """Places a kit PCell with its origin at (x, y)."""
        values = {key: (value if isinstance(value, (int, str)) else f"{value:.4f}u")
                  for key, value in parameters.items()}
        cell = self.layout.create_cell(pcell, LIBRARY, values)
        if cell is None:
            raise RuntimeError(f"{LIBRARY} has no PCell {pcell!r}")
        trans = pya.DTrans(snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return Placed(self, cell, snap(x), snap(y))

    def expect_guard_ring(self, name: str, kind: str, net: str, around: Box) -> None:
        """Tells the layout query that a closed ring of taps of this kind, on
        this net, must surround the box. Cells say so apart from drawing the
        ring, so that a ring that is lost is still expected."""
        if kind not in ("p", "n"):
            raise ValueError(f"a guard ring is of kind p or n, got {kind!r}")
        self.expected["guard_rings"].append({
            "name": name, "kind": kind, "net": net,
            "around": [round(snap(value), 3) for value in (around.left, around.bottom, around.right, around.top)]})

    def expect_clock_shield(self, net: str, layer: str, shield: str) -> None:
        """Tells the layout query that the clock net on this layer must have
        shield wires on both sides and a plane below, all on the shield net."""
        self.expected["clock_shields"].append({"net": net, "layer": layer, "shield": shield})

    def expect_isolated_well(self, device: str, around: Box, tap: str, ring: str) -> None:
        """Tells the layout query that the NMOS gates inside the box sit in a
        p-well over nBuLay inside a closed n-well ring, with the p-well tap on
        one net and the ring on another."""
        self.expected["isolated_wells"].append({
            "device": device, "tap": tap, "ring": ring,
            "around": [round(snap(value), 3) for value in (around.left, around.bottom, around.right, around.top)]})

    def remove_layer(self, layer: str) -> None:
        """Clears a layer everywhere, in the top cell and in every placed PCell."""
        index = self._layers[layer]
        for cell in self.layout.each_cell():
            cell.shapes(index).clear()

    def write(self, path: str) -> None:
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        self.top.flatten(True)
        self.layout.cleanup()
        self.layout.write(path, options)
        Path(path).with_suffix(".json").write_text(json.dumps(self.expected, indent=2) + "\n")


class Placed:
    """A placed PCell, whose shapes are read back in the canvas's coordinates."""

    def __init__(self, canvas: Canvas, cell: "pya.Cell", x: float, y: float):
        self.canvas, self.cell, self.x, self.y = canvas, cell, x, y

    def boxes(self, layer: str) -> list[Box]:
        """Bounding boxes of the PCell's shapes on a layer, left to right, bottom to top."""
        index = self.canvas._layers[layer]
        found = []
        for shape in self._shapes(index):
            found.append(Box(shape.left + self.x, shape.bottom + self.y, shape.right + self.x, shape.top + self.y))
        unique = {(round(b.left, 4), round(b.bottom, 4), round(b.right, 4), round(b.top, 4)): b for b in found}
        return sorted(unique.values(), key=lambda b: (b.left, b.bottom))

    def _shapes(self, index: int):
        iterator = self.cell.begin_shapes_rec(index)
        while not iterator.at_end():
            if not iterator.shape().is_text():
                yield iterator.shape().dbbox().transformed(iterator.dtrans())
            iterator.next()

    def bbox(self) -> Box:
        box = self.cell.dbbox()
        return Box(box.left + self.x, box.bottom + self.y, box.right + self.x, box.top + self.y)
