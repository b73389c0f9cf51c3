"""Layout query: finds each guard ring, clock shield and isolated well that a
cell expects in its built GDS, and fails when one is missing.

The expectations come from the JSON that the GDS writer puts beside NAME.gds.
Nets are built by KLayout's LayoutToNetlist on the flattened top cell and are
named by the labels on their metal.
"""

from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass, fields
from pathlib import Path
from typing import ClassVar

import klayout.db as db

# GDS numbers of the kit's layer map
DRAWN = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
LABEL_DATATYPES = (25, 2)  # METAL.text and METAL.pin

# minimum space of each metal (rules M1.b, Mn.b and TM1.b)
MIN_SPACING_UM = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
                  "TopMetal1": 1.64}

SHIELD_REACH = 2.0        # times the layer's minimum spacing
SHIELD_COVER_PCT = 90.0   # of the clock's length on each side
PLANE_COVER_PCT = 90.0    # of the clock wire's area, on the metal below


class QueryError(Exception):
    """An input that can't be judged: a missing or garbled file, or an expectation that names nothing."""


@dataclass
class Result:
    title: str
    found: bool
    reason: str = ""

    def line(self) -> str:
        return f"{self.title}: found" if self.found else f"{self.title}: MISSING, {self.reason}"


def _box_text(box: db.DBox) -> str:
    return f"({box.left:g}, {box.bottom:g}, {box.right:g}, {box.top:g}) um"


class Layout:
    """The flattened top cell, its derived layers and its labelled nets.
    Labels that the expectations file gives are added to the GDS's own."""

    def __init__(self, path: Path, labels: list["Label"] = ()):
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise QueryError(f"{path}: not a readable layout ({error})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise QueryError(f"{path}: has {len(tops)} top cells, needs one")
        self.top = tops[0]
        self.top.flatten(True)
        self.dbu = self.layout.dbu
        for label in labels:
            layer = self.layout.layer(DRAWN[label.layer][0], LABEL_DATATYPES[0])
            self.top.shapes(layer).insert(db.DText(label.net, db.DTrans(label.x, label.y)))

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.regions = {name: self.l2n.make_layer(self.layout.layer(*number), name)
                        for name, number in DRAWN.items()}
        self.labels = []
        for metal in METALS:
            layer, _ = DRAWN[metal]
            for datatype in LABEL_DATATYPES:
                self.labels.append((metal, self.l2n.make_text_layer(self.layout.layer(layer, datatype),
                                                                    f"{metal}.{datatype}")))

        # taps
        regions = self.regions
        ptap = (regions["Activ"] & regions["pSD"]) - regions["NWell"] - regions["GatPoly"]
        ntap = (regions["Activ"] & regions["NWell"]) - regions["pSD"] - regions["GatPoly"]
        self.l2n.register(ptap, "ptap")
        self.l2n.register(ntap, "ntap")
        regions["ptap"], regions["ntap"] = ptap, ntap

        # connectivity
        for name in ("ptap", "ntap", "Cont", *METALS, *CUTS):
            self.l2n.connect(regions[name])
        self.l2n.connect(ptap, regions["Cont"])
        self.l2n.connect(ntap, regions["Cont"])
        self.l2n.connect(regions["Cont"], regions["Metal1"])
        for lower, cut, upper in zip(METALS, CUTS, METALS[1:]):
            self.l2n.connect(regions[lower], regions[cut])
            self.l2n.connect(regions[cut], regions[upper])
        for metal, texts in self.labels:
            self.l2n.connect(regions[metal], texts)
        self.l2n.extract_netlist()

        circuit = self.l2n.netlist().top_circuit()
        self.nets = list(circuit.each_net()) if circuit is not None else []
        self.names = {}
        for net in self.nets:
            found = set()
            for _, texts in self.labels:
                index = self.l2n.layer_index(texts)
                found.update(text.string for text in self.l2n.texts_of_net(net, index, True).each())
            self.names[net.cluster_id] = found

    @property
    def cell(self) -> str:
        return self.top.name

    def labelled(self, name: str) -> list[db.Net]:
        return [net for net in self.nets if name in self.names[net.cluster_id]]

    def net_shapes(self, name: str, layer: str) -> db.Region:
        """Everything on a layer that belongs to a net carrying this label, merged."""
        found = db.Region()
        for net in self.labelled(name):
            found += self.l2n.shapes_of_net(net, self.regions[layer], True)
        return found.merged()

    def net_on(self, layer: str, polygon: db.Polygon) -> db.Net:
        """The net that a merged polygon of a layer belongs to."""
        # The vertices' mean lies inside a convex piece, so it probes the polygon's own net.
        piece = polygon.decompose_trapezoids()[0]
        points = list(piece.each_point())
        inside = db.Point(sum(point.x for point in points) // len(points),
                          sum(point.y for point in points) // len(points))
        net = self.l2n.probe_net(self.regions[layer], inside)
        if net is None:
            raise RuntimeError(f"no net found at {inside} on {layer}")
        return net

    def names_on(self, layer: str, polygon: db.Polygon) -> set[str]:
        """Labels of the net that a merged polygon of a layer belongs to."""
        return self.names[self.net_on(layer, polygon).cluster_id] or {"an unlabelled net"}

    def to_dbu(self, box: db.DBox) -> db.Box:
        return box.to_itype(self.dbu)


def _field(entry: dict, key: str, kind: type, where: str):
    if key not in entry:
        raise QueryError(f"{where}: no {key!r}")
    value = entry[key]
    if not isinstance(value, kind) or isinstance(value, bool):
        raise QueryError(f"{where}: {key!r} is {value!r}, not a {kind.__name__}")
    if isinstance(value, str) and not value.strip():
        raise QueryError(f"{where}: {key!r} is empty")
    return value


def _listed(names: set[str]) -> str:
    return ", ".join(sorted(names)) or "an unlabelled net"


def _box(around: list, where: str) -> db.DBox:
    if len(around) != 4 or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                   for value in around):
        raise QueryError(f"{where}: 'around' is {around!r}, not [left, bottom, right, top] in um")
    left, bottom, right, top = around
    if not (left < right and bottom < top):
        raise QueryError(f"{where}: 'around' {around!r} is an empty box")
    return db.DBox(left, bottom, right, top)


def _holes(polygon: db.Polygon) -> list[db.Polygon]:
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def _inside(box: db.Box, polygon: db.Polygon) -> bool:
    return (db.Region(box) - db.Region(polygon)).is_empty()


@dataclass(frozen=True)
class GuardRing:
    """A closed ring of taps whose hole holds the box, on the named net.
    A ring of kind n also needs an n-well that closes around the box."""

    key: ClassVar[str] = "guard_rings"

    name: str
    kind: str
    net: str
    around: db.DBox

    @classmethod
    def parse(cls, entry: dict, where: str) -> "GuardRing":
        name = _field(entry, "name", str, where)
        where = f"{where} ({name})"
        kind = _field(entry, "kind", str, where)
        if kind not in ("p", "n"):
            raise QueryError(f"{where}: kind is {kind!r}, not p or n")
        around = _box(_field(entry, "around", list, where), where)
        return cls(name, kind, _field(entry, "net", str, where), around)

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.net,)

    @property
    def title(self) -> str:
        return f"guard ring {self.name}"

    def judge(self, layout: Layout) -> Result:
        box = layout.to_dbu(self.around)

        # n-well
        if self.kind == "n":
            wells = [polygon for polygon in layout.regions["NWell"].merged().each()
                     if _inside(box, db.Polygon(list(polygon.each_point_hull())))
                     and any(not (db.Region(hole) & db.Region(box)).is_empty() for hole in _holes(polygon))]
            if not wells:
                return Result(self.title, False, f"no n-well ring closes around {_box_text(self.around)}")

        # taps
        layer = f"{self.kind}tap"
        rings = [polygon for polygon in layout.regions[layer].merged().each()
                 if any(_inside(box, hole) for hole in _holes(polygon))]
        if not rings:
            return Result(self.title, False, f"no closed ring of {self.kind} taps surrounds {_box_text(self.around)}")

        # net
        names = set()
        for ring in rings:
            names |= layout.names_on(layer, ring)
        if self.net in names:
            return Result(self.title, True)
        return Result(self.title, False, f"the closed ring of {self.kind} taps around {_box_text(self.around)} "
                                         f"is on {', '.join(sorted(names))}, not {self.net}")


@dataclass(frozen=True)
class ClockShield:
    """Shield wires on both long sides of the clock wire, and a plane below it.

    The sides are taken across the clock wire's long axis: left and right of
    a vertical wire, lower and upper of a horizontal one. Each edge of the
    clock on a side counts as covered where a shield wire lies within reach
    of it, and its ends and jogs are not judged. With a box, only the clock
    metal inside it is judged, so that the route of a block is judged apart
    from the driver's output bar that feeds it."""

    key: ClassVar[str] = "clock_shields"

    net: str
    layer: str
    shield: str
    around: db.DBox | None = None

    @classmethod
    def parse(cls, entry: dict, where: str) -> "ClockShield":
        net = _field(entry, "net", str, where)
        where = f"{where} ({net})"
        layer = _field(entry, "layer", str, where)
        if layer not in METALS[1:]:
            raise QueryError(f"{where}: layer {layer!r} is not one of {', '.join(METALS[1:])}")
        around = _box(_field(entry, "around", list, where), where) if "around" in entry else None
        return cls(net, layer, _field(entry, "shield", str, where), around)

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.net, self.shield)

    @property
    def title(self) -> str:
        return f"clock shield {self.net}"

    def judge(self, layout: Layout) -> Result:
        clock = layout.net_shapes(self.net, self.layer)
        if self.around is not None:
            clock = clock & db.Region(layout.to_dbu(self.around))
        if clock.is_empty():
            where = f" in {_box_text(self.around)}" if self.around is not None else ""
            return Result(self.title, False, f"{self.net} has no wire on {self.layer}{where}")
        shield = layout.net_shapes(self.shield, self.layer)
        reach = round(SHIELD_REACH * MIN_SPACING_UM[self.layer] / layout.dbu)

        # sides
        short = []
        frame = clock.bbox()
        if frame.height() >= frame.width():
            sides = (("left", lambda edge: edge.dx() == 0 and edge.dy() > 0),
                     ("right", lambda edge: edge.dx() == 0 and edge.dy() < 0))
        else:
            sides = (("lower", lambda edge: edge.dy() == 0 and edge.dx() < 0),
                     ("upper", lambda edge: edge.dy() == 0 and edge.dx() > 0))
        for side, facing in sides:
            edges = [edge for edge in clock.edges().each() if facing(edge)]
            length = sum(edge.length() for edge in edges)
            covered = sum(_covered(edge, shield, reach) for edge in edges)
            if covered * 100 < SHIELD_COVER_PCT * length:
                short.append(f"{side} side covers {100 * covered / length:.1f}% of {length * layout.dbu:.1f} um "
                             f"within {reach * layout.dbu:.2f} um, needs {SHIELD_COVER_PCT:g}%")

        # plane
        below = METALS[METALS.index(self.layer) - 1]
        plane = layout.net_shapes(self.shield, below)
        area = clock.area()
        under = (clock & plane).area()
        if under * 100 < PLANE_COVER_PCT * area:
            short.append(f"the {self.shield} plane on {below} covers {100 * under / area:.1f}% of the clock's "
                         f"{area * layout.dbu ** 2:.1f} um2, needs {PLANE_COVER_PCT:g}%")

        if short:
            return Result(self.title, False, "; ".join(short))
        return Result(self.title, True)


@dataclass(frozen=True)
class IsolatedWell:
    """Every NMOS gate of the device within the box lies in one p-well that
    nBuLay covers whole and a closed n-well ring surrounds. The ring's n taps
    and the p-well's p taps must be on the named nets, and on different ones."""

    key: ClassVar[str] = "isolated_wells"

    device: str
    around: db.DBox
    tap: str
    ring: str

    @classmethod
    def parse(cls, entry: dict, where: str) -> "IsolatedWell":
        device = _field(entry, "device", str, where)
        where = f"{where} ({device})"
        around = _box(_field(entry, "around", list, where), where)
        tap, ring = _field(entry, "tap", str, where), _field(entry, "ring", str, where)
        if tap == ring:
            raise QueryError(f"{where}: the p-well tap and the ring are both {tap}")
        return cls(device, around, tap, ring)

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.tap, self.ring)

    @property
    def title(self) -> str:
        return f"isolated well of {self.device}"

    def judge(self, layout: Layout) -> Result:
        regions = layout.regions
        box = db.Region(layout.to_dbu(self.around))

        # gates of the device
        gates = ((regions["GatPoly"] & regions["Activ"]) - regions["NWell"] - regions["pSD"]).merged()
        gates = gates.interacting(box)
        if gates.is_empty():
            return Result(self.title, False, f"no NMOS gate lies in {_box_text(self.around)}")

        # n-well ring
        rings = [(polygon, hole) for polygon in regions["NWell"].merged().each() for hole in _holes(polygon)
                 if (gates - db.Region(hole)).is_empty()]
        if not rings:
            return Result(self.title, False, f"no closed n-well ring surrounds the gates in {_box_text(self.around)}")
        ring, hole = rings[0]
        well = db.Region(hole)

        # buried layer
        bare = well - regions["nBuLay"]
        if not bare.is_empty():
            return Result(self.title, False, f"nBuLay leaves {bare.area() * layout.dbu ** 2:.4f} um2 of the p-well "
                                             f"uncovered")

        # ties and their nets
        ring_taps = list((regions["ntap"] & db.Region(ring)).merged().each())
        well_taps = list((regions["ptap"] & well).merged().each())
        if not ring_taps:
            return Result(self.title, False, "the n-well ring has no n tap")
        if not well_taps:
            return Result(self.title, False, "the p-well has no p tap")
        ring_nets = {layout.net_on("ntap", polygon).cluster_id for polygon in ring_taps}
        well_nets = {layout.net_on("ptap", polygon).cluster_id for polygon in well_taps}
        ring_names = set().union(*(layout.names[net] for net in ring_nets))
        well_names = set().union(*(layout.names[net] for net in well_nets))
        if ring_nets & well_nets:
            return Result(self.title, False, "the n-well ring and the p-well tap are one net")
        if self.ring not in ring_names:
            return Result(self.title, False, f"the n-well ring is on {_listed(ring_names)}, not {self.ring}")
        if self.tap not in well_names:
            return Result(self.title, False, f"the p-well tap is on {_listed(well_names)}, not {self.tap}")
        return Result(self.title, True)


def _covered(edge: db.Edge, shield: db.Region, reach: int) -> int:
    """Length of a clock edge that has shield metal within reach on its outer side.

    The band reaches one database unit further, so that a shield exactly at
    the limit still overlaps it."""
    if edge.dx() == 0:
        x, low, high = edge.p1.x, min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y)
        outward = -1 if edge.dy() > 0 else 1
        band = db.Box(x, low, x + outward * (reach + 1), high)
        spans = [(piece.bbox().bottom, piece.bbox().top) for piece in (shield & db.Region(band)).each()]
    else:
        y, low, high = edge.p1.y, min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x)
        outward = 1 if edge.dx() > 0 else -1
        band = db.Box(low, y, high, y + outward * (reach + 1))
        spans = [(piece.bbox().left, piece.bbox().right) for piece in (shield & db.Region(band)).each()]

    # union of the spans along the edge
    covered, reached = 0, low
    for start, end in sorted(spans):
        start, end = max(start, reached), min(end, high)
        if end > start:
            covered += end - start
            reached = end
    return covered


# Each kind of expectation is a key of the JSON with a class that reads and judges its entries.
KINDS = (GuardRing, ClockShield, IsolatedWell)


@dataclass(frozen=True)
class Label:
    """The name of a net at a point of its metal, for a pin of a child cell."""

    net: str
    layer: str
    x: float
    y: float

    @classmethod
    def parse(cls, entry: object, where: str) -> "Label":
        if not isinstance(entry, dict):
            raise QueryError(f"{where} is not an object")
        extra = sorted(set(entry) - {"net", "layer", "at"})
        if extra:
            raise QueryError(f"{where}: unknown keys {', '.join(extra)}")
        net = _field(entry, "net", str, where)
        layer = _field(entry, "layer", str, where)
        if layer not in METALS:
            raise QueryError(f"{where} ({net}): layer {layer!r} is not one of {', '.join(METALS)}")
        at = _field(entry, "at", list, where)
        if len(at) != 2 or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in at):
            raise QueryError(f"{where} ({net}): 'at' is {at!r}, not [x, y] in um")
        return cls(net, layer, float(at[0]), float(at[1]))


def read_labels(data: dict, path: Path) -> list[Label]:
    if "labels" not in data:
        return []
    entries = _field(data, "labels", list, str(path))
    return [Label.parse(entry, f"{path}: labels[{index}]") for index, entry in enumerate(entries)]


def read_expectations(path: Path) -> tuple[str, list, list[Label]]:
    if not path.is_file():
        raise QueryError(f"{path}: no such expectations file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise QueryError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise QueryError(f"{path}: not a JSON object")
    known = {"cell", "labels", *(kind.key for kind in KINDS)}
    unknown = sorted(set(data) - known)
    if unknown:
        raise QueryError(f"{path}: unknown keys {', '.join(unknown)}")
    cell = _field(data, "cell", str, str(path))

    items = []
    for kind in KINDS:
        entries = _field(data, kind.key, list, str(path))
        for index, entry in enumerate(entries):
            where = f"{path}: {kind.key}[{index}]"
            if not isinstance(entry, dict):
                raise QueryError(f"{where} is not an object")
            extra = sorted(set(entry) - {field.name for field in fields(kind)})
            if extra:
                raise QueryError(f"{where}: unknown keys {', '.join(extra)}")
            items.append(kind.parse(entry, where))
    if not items:
        keys = " and ".join(kind.key for kind in KINDS)
        raise QueryError(f"{path}: {keys} are all empty, and nothing to check is no pass")
    return cell, items, read_labels(data, path)


def query(gds: Path, expect: Path) -> list[Result]:
    if not gds.is_file():
        raise QueryError(f"{gds}: no such layout")
    cell, items, labels = read_expectations(expect)
    layout = Layout(gds, labels)
    if layout.cell != cell:
        raise QueryError(f"{expect} is for cell {cell}, but the top cell of {gds} is {layout.cell}")
    unlabelled = sorted({net for item in items for net in item.nets if not layout.labelled(net)})
    if unlabelled:
        raise QueryError(f"{gds}: no net is labelled {', '.join(unlabelled)}")
    return [item.judge(layout) for item in items]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rims.checks.layout_query",
                                     description="Find the guard rings, clock shields and isolated wells a cell "
                                                 "expects in its GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--expect", type=Path, help="expectations JSON (default: beside the GDS)")
    arguments = parser.parse_args(argv)
    expect = arguments.expect or arguments.gds.with_suffix(".json")
    try:
        results = query(arguments.gds, expect)
    except QueryError as error:
        print(f"layout query: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(result.line())
    missing = sum(not result.found for result in results)
    if missing:
        print(f"layout query: {missing} of {len(results)} missing in {arguments.gds}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
