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
    """A cell being drawn. A canvas made by instance() draws a child cell of
    its parent's layout. Only the top cell's pins are labelled in the GDS:
    Magic attaches a plain text label to whatever layer lies lowest under
    it, which can be a well or a tap of another net, so the child's pins go
    into the expectations file as labels of the top cell's nets instead,
    for the layout query."""

    def __init__(self, name: str, parent: "Canvas | None" = None, nets: dict[str, str] | None = None,
                 prefix: str = ""):
        self.parent, self.prefix = parent, prefix
        self.nets = nets or {}
        if parent is None:
            self.layout = pya.Layout()
            self.layout.technology_name = "sg13g2"
            self.layout.dbu = 0.001
            self.top = self.layout.create_cell(name)
        else:
            self.layout = parent.layout
            self.top = self.layout.create_cell(self.layout.unique_cell_name(name))
        self._layers = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.expected = {"cell": name, "guard_rings": [], "clock_shields": [], "isolated_wells": []}
        self.pins: dict[str, list[tuple[str, Box]]] = {}
        self.labels: list[dict] = []
        self.children: list[tuple[str, dict[str, str], Instance]] = []
        if pya.Library.library_by_name(LIBRARY) is None:
            raise RuntimeError(f"the kit's {LIBRARY} library is not loaded; set KLAYOUT_PATH")

    def net(self, name: str) -> str:
        """A net of this canvas by its name in the top cell: a pin by the
        net it is connected to, an inner net after the instance's name, as
        Cell.include() names it in the netlist."""
        if name in self.nets:
            return self.nets[name]
        if self.parent is None:
            return name
        return self.parent.net(f"{self.prefix}{name}")

    def _dbox(self, box: Box) -> pya.DBox:
        return pya.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))

    def rect(self, layer: str, box: Box) -> Box:
        self.top.shapes(self._layers[layer]).insert(self._dbox(box))
        return box

    def pin(self, net: str, layer: str, box: Box) -> Box:
        """Draws a port: metal, its pin shape and a label at its centre. In
        a child cell the pin is metal, and its label goes to the layout
        query only."""
        self.rect(layer, box)
        self.pins.setdefault(net, []).append((layer, box))
        x, y = box.centre
        if self.parent is None:
            self.rect(f"{layer}.pin", box)
            text = pya.DText(net, pya.DTrans(snap(x), snap(y)))
            self.top.shapes(self._layers[f"{layer}.text"]).insert(text)
        else:
            self.labels.append({"net": self.net(net), "layer": layer, "at": [round(snap(x), 3), round(snap(y), 3)]})
        return box

    def name_net(self, net: str, layer: str, box: Box) -> None:
        """Writes a net's name into the GDS as plain text, in a child cell
        too. The caller picks a spot where the named metal has no other
        conductor under it, since Magic gives the text to the lowest one;
        the name then survives extraction even where LVS cannot match."""
        x, y = box.centre
        text = pya.DText(self.net(net), pya.DTrans(snap(x), snap(y)))
        self.top.shapes(self._layers[f"{layer}.text"]).insert(text)

    def instance(self, cell, name: str, x: float, y: float, nets: dict[str, str], rotation: int = 0,
                 mirror: bool = False) -> "Instance":
        """Draws a cell as a child and places it, rotated by a multiple of
        90 degrees and mirrored about the x axis first if asked. nets maps
        each of the child's pins to a net of this canvas."""
        missing = [pin.name for pin in cell.pins if pin.name not in nets]
        if missing:
            raise ValueError(f"{cell.name}: pins {', '.join(missing)} are not connected")
        names = {pin: self.net(net) for pin, net in nets.items()}
        child = Canvas(cell.name, parent=self, nets=names, prefix=f"{name}_")
        cell.draw(child)
        trans = pya.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        placed = Instance(child, trans, self.top.insert(pya.DCellInstArray(child.top.cell_index(), trans)))

        self.children.append((name, names, placed))
        return placed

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

    def expect_clock_shield(self, net: str, layer: str, shield: str, around: Box | None = None) -> None:
        """Tells the layout query that the clock net on this layer must have
        shield wires on both sides and a plane below, all on the shield net,
        inside the box if one is given."""
        entry = {"net": net, "layer": layer, "shield": shield}
        if around is not None:
            entry["around"] = [round(snap(value), 3) for value in (around.left, around.bottom, around.right, around.top)]
        self.expected["clock_shields"].append(entry)

    def expect_isolated_well(self, device: str, around: Box, tap: str, ring: str) -> None:
        """Tells the layout query that the NMOS gates inside the box sit in a
        p-well over nBuLay inside a closed n-well ring, with the p-well tap on
        one net and the ring on another."""
        self.expected["isolated_wells"].append({
            "device": device, "tap": tap, "ring": ring,
            "around": [round(snap(value), 3) for value in (around.left, around.bottom, around.right, around.top)]})

    def everything_expected(self) -> dict:
        """This cell's expectations and its children's, in this cell's
        coordinates and with the top cell's net names."""
        net = self.net
        found = {
            "cell": self.expected["cell"],
            "guard_rings": [dict(entry, net=net(entry["net"])) for entry in self.expected["guard_rings"]],
            "clock_shields": [dict(entry, net=net(entry["net"]), shield=net(entry["shield"]))
                              for entry in self.expected["clock_shields"]],
            "isolated_wells": [dict(entry, tap=net(entry["tap"]), ring=net(entry["ring"]))
                               for entry in self.expected["isolated_wells"]],
            "labels": list(self.labels),
        }
        for name, _, placed in self.children:
            inner = placed.child.everything_expected()
            for entry in inner["clock_shields"]:
                moved = dict(entry, around=placed.around(entry["around"])) if "around" in entry else entry
                found["clock_shields"].append(moved)
            for entry in inner["guard_rings"]:
                found["guard_rings"].append(dict(entry, name=f"{name}.{entry['name']}",
                                                 around=placed.around(entry["around"])))
            for entry in inner["isolated_wells"]:
                found["isolated_wells"].append(dict(entry, device=f"{name}.{entry['device']}",
                                                    around=placed.around(entry["around"])))
            for entry in inner["labels"]:
                moved = placed.trans * pya.DPoint(*entry["at"])
                found["labels"].append(dict(entry, at=[round(snap(moved.x), 3), round(snap(moved.y), 3)]))
        return found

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

        # The kit's PCells write their own texts ("well", "sub!") on the
        # drawing layers. Magic reads some of them as net names, and in a
        # block a well's text can land on another net, so only the pins'
        # labels are kept.
        kept = {self._layers[name] for name in LAYERS if name.endswith(".text")}
        for index in self.layout.layer_indexes():
            if index in kept:
                continue
            texts = [shape for shape in self.top.shapes(index).each() if shape.is_text()]
            for shape in texts:
                self.top.shapes(index).erase(shape)
        self.layout.write(path, options)
        expected = self.everything_expected()
        Path(path).with_suffix(".json").write_text(json.dumps(expected, indent=2) + "\n")


class Instance:
    """A placed child cell, with its pins in the parent's coordinates."""

    def __init__(self, child: Canvas, trans: "pya.DCplxTrans", placed: "pya.Instance"):
        self.child, self.trans, self.placed = child, trans, placed

    def move_to(self, left: float, bottom: float) -> None:
        """Moves the instance so that its outline's lower left corner lands on (left, bottom)."""
        box = self.bbox()
        shift = pya.DCplxTrans(1.0, 0, False, snap(left - box.left), snap(bottom - box.bottom))
        self.trans = shift * self.trans
        self.placed.dcplx_trans = self.trans

    def _box(self, box: Box) -> Box:
        moved = pya.DBox(box.left, box.bottom, box.right, box.top).transformed(self.trans)
        return Box(moved.left, moved.bottom, moved.right, moved.top)

    def pin(self, name: str, layer: str | None = None) -> Box:
        """The largest shape of a pin, on a layer if one is given."""
        shapes = [box for found, box in self.child.pins.get(name, []) if layer is None or found == layer]
        if not shapes:
            raise KeyError(f"{self.child.top.name} has no pin {name}" + (f" on {layer}" if layer else ""))
        return self._box(max(shapes, key=lambda box: box.width * box.height))

    def layer_of(self, name: str) -> str:
        return max(self.child.pins[name], key=lambda item: item[1].width * item[1].height)[0]

    def around(self, values: list[float]) -> list[float]:
        box = self._box(Box(*values))
        return [round(snap(value), 3) for value in (box.left, box.bottom, box.right, box.top)]

    def bbox(self) -> Box:
        box = self.child.top.dbbox().transformed(self.trans)
        return Box(box.left, box.bottom, box.right, box.top)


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
