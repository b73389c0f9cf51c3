"""Tests of the layout query on small layouts drawn here with klayout.db, and on the built guard ring."""

import json
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rims.checks.layout_query import DRAWN, main
from rims.views.gds import LAYERS

ROOT = Path(__file__).resolve().parent.parent
BOX = (0.0, 0.0, 10.0, 10.0)


class Drawing:
    """A flat test layout in micrometres, written with its expectations beside it."""

    def __init__(self, cell="case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.expected = {"cell": cell, "guard_rings": [], "clock_shields": [], "isolated_wells": []}

    def rect(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[f"{layer}.text"])).insert(db.DText(text, db.DTrans(x, y)))

    def write(self, folder, name="case"):
        gds = folder / f"{name}.gds"
        self.layout.write(str(gds))
        gds.with_suffix(".json").write_text(json.dumps(self.expected, indent=2))
        return gds


def sides(inner, width):
    left, bottom, right, top = inner
    return [(left - width, bottom - width, right + width, bottom),
            (left - width, top, right + width, top + width),
            (left - width, bottom, left, top),
            (right, bottom, right + width, top)]


def tap_ring(drawing, kind, inner=BOX, width=0.6, gap_at=None, well_gap_at=None):
    """A ring of taps with Metal1 over it and a contact on each side.

    gap_at cuts a 0.5 um gap into the Activ of the right side at that height;
    well_gap_at cuts one into the n-well there."""
    for index, (left, bottom, right, top) in enumerate(sides(inner, width)):
        if index == 3 and gap_at is not None:
            drawing.rect("Activ", left, bottom, right, gap_at)
            drawing.rect("Activ", left, gap_at + 0.5, right, top)
        else:
            drawing.rect("Activ", left, bottom, right, top)
        drawing.rect("Metal1", left, bottom, right, top)
        x, y = (left + right) / 2, (bottom + top) / 2
        drawing.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    for index, side in enumerate(sides(inner, width + 0.24)):
        layer = "pSD" if kind == "p" else "NWell"
        left, bottom, right, top = side
        if index == 3 and well_gap_at is not None:
            drawing.rect(layer, left, bottom, right, well_gap_at)
            drawing.rect(layer, left, well_gap_at + 0.5, right, top)
        else:
            drawing.rect(layer, left, bottom, right, top)


def ring_case(tmp_path, kind="p", net="VSS", ring_net="VSS", **options):
    drawing = Drawing()
    tap_ring(drawing, kind, **options)
    drawing.label("Metal1", ring_net, 5.0, -0.3)
    if net != ring_net:
        drawing.rect("Metal1", 20.0, 0.0, 21.0, 1.0)
        drawing.label("Metal1", net, 20.5, 0.5)
    drawing.expected["guard_rings"].append({"name": "test ring", "kind": kind, "net": net, "around": list(BOX)})
    return drawing.write(tmp_path)


def clock_case(tmp_path, left=100.0, right=100.0, plane=100.0, left_gap=0.3, right_gap=0.3, length=100.0,
               horizontal=False):
    """A 0.3 um clock wire on Metal3 from 0 to length, with VSS shields of the
    given lengths at the given gaps, and a VSS plane on Metal2 under it."""
    drawing = Drawing()
    width = 0.3

    def rect(layer, across_low, along_low, across_high, along_high):
        if horizontal:
            drawing.rect(layer, along_low, across_low, along_high, across_high)
        else:
            drawing.rect(layer, across_low, along_low, across_high, along_high)

    def point(across, along):
        return (along, across) if horizontal else (across, along)

    rect("Metal3", 0.0, 0.0, width, length)
    drawing.label("Metal3", "CK", *point(width / 2, length / 2))
    shields = ((-left_gap - width, left), (width + right_gap, right))
    for low, extent in shields:
        if extent > 0:
            rect("Metal3", low, 0.0, low + width, extent)
            rect("Via2", low + 0.055, 0.2, low + 0.245, 0.39)
    rect("Metal2", -2.0, 0.0, width + 2.0, plane)
    drawing.label("Metal2", "VSS", *point(-1.5, 1.0))
    drawing.expected["clock_shields"].append({"net": "CK", "layer": "Metal3", "shield": "VSS"})
    return drawing.write(tmp_path)


def run(capsys, gds, *options):
    code = main([str(gds), *options])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_layer_numbers_agree_with_the_gds_writer():
    assert {name: LAYERS[name] for name in DRAWN} == DRAWN


# guard rings

def test_closed_p_ring_is_found(tmp_path, capsys):
    code, out, _ = run(capsys, ring_case(tmp_path))
    assert code == 0
    assert out == "guard ring test ring: found\n"


def test_p_ring_with_a_gap_is_missing(tmp_path, capsys):
    code, out, _ = run(capsys, ring_case(tmp_path, gap_at=5.0))
    assert code == 1
    assert out == "guard ring test ring: MISSING, no closed ring of p taps surrounds (0, 0, 10, 10) um\n"


def test_p_ring_on_the_wrong_net_is_missing(tmp_path, capsys):
    code, out, _ = run(capsys, ring_case(tmp_path, ring_net="VDD"))
    assert code == 1
    assert "MISSING, the closed ring of p taps around (0, 0, 10, 10) um is on VDD, not VSS" in out


def test_p_ring_without_contacts_is_on_no_net(tmp_path, capsys):
    drawing = Drawing()
    tap_ring(drawing, "p")
    drawing.top.shapes(drawing.layout.layer(*LAYERS["Cont"])).clear()
    drawing.label("Metal1", "VSS", 5.0, -0.3)
    drawing.expected["guard_rings"].append({"name": "bare", "kind": "p", "net": "VSS", "around": list(BOX)})
    code, out, _ = run(capsys, drawing.write(tmp_path))
    assert code == 1
    assert "is on an unlabelled net, not VSS" in out


def test_closed_n_ring_is_found(tmp_path, capsys):
    code, out, _ = run(capsys, ring_case(tmp_path, kind="n", net="VDD", ring_net="VDD"))
    assert code == 0
    assert out == "guard ring test ring: found\n"


def test_n_ring_with_an_open_well_is_missing(tmp_path, capsys):
    code, out, _ = run(capsys, ring_case(tmp_path, kind="n", net="VDD", ring_net="VDD", well_gap_at=5.0))
    assert code == 1
    assert "MISSING, no n-well ring closes around (0, 0, 10, 10) um" in out


def test_n_ring_whose_well_fills_the_box_is_missing(tmp_path, capsys):
    drawing = Drawing()
    tap_ring(drawing, "n")
    drawing.rect("NWell", *BOX)
    drawing.label("Metal1", "VDD", 5.0, -0.3)
    drawing.expected["guard_rings"].append({"name": "filled", "kind": "n", "net": "VDD", "around": list(BOX)})
    code, out, _ = run(capsys, drawing.write(tmp_path))
    assert code == 1
    assert "no n-well ring closes around" in out


def test_p_ring_is_not_taken_for_an_n_ring(tmp_path, capsys):
    drawing = Drawing()
    tap_ring(drawing, "p")
    drawing.label("Metal1", "VSS", 5.0, -0.3)
    drawing.expected["guard_rings"].append({"name": "p as n", "kind": "n", "net": "VSS", "around": list(BOX)})
    code, out, _ = run(capsys, drawing.write(tmp_path))
    assert code == 1
    assert "MISSING" in out


def test_ring_must_hold_the_whole_box(tmp_path, capsys):
    drawing = Drawing()
    tap_ring(drawing, "p")
    drawing.label("Metal1", "VSS", 5.0, -0.3)
    around = [0.0, 0.0, 10.005, 10.0]
    drawing.expected["guard_rings"].append({"name": "wide", "kind": "p", "net": "VSS", "around": around})
    code, out, _ = run(capsys, drawing.write(tmp_path))
    assert code == 1
    assert "no closed ring of p taps surrounds (0, 0, 10.005, 10) um" in out


def test_one_missing_ring_of_two_fails(tmp_path, capsys):
    drawing = Drawing()
    tap_ring(drawing, "p")
    drawing.label("Metal1", "VSS", 5.0, -0.3)
    drawing.expected["guard_rings"] += [
        {"name": "inner", "kind": "p", "net": "VSS", "around": list(BOX)},
        {"name": "outer", "kind": "n", "net": "VSS", "around": [-2.0, -2.0, 12.0, 12.0]}]
    code, out, _ = run(capsys, drawing.write(tmp_path))
    assert code == 1
    assert out.splitlines()[0] == "guard ring inner: found"
    assert out.splitlines()[1].startswith("guard ring outer: MISSING")


@pytest.mark.parametrize("inner_net, outer_net", [("VSS", "VDD"), ("VDD", "VSS")])
def test_either_of_two_nested_rings_may_be_the_one(tmp_path, capsys, inner_net, outer_net):
    drawing = Drawing()
    tap_ring(drawing, "p")
    tap_ring(drawing, "p", inner=(-2.0, -2.0, 12.0, 12.0))
    drawing.label("Metal1", inner_net, 5.0, -0.3)
    drawing.label("Metal1", outer_net, 5.0, -2.3)
    drawing.expected["guard_rings"].append({"name": "nested", "kind": "p", "net": "VSS", "around": list(BOX)})
    code, out, _ = run(capsys, drawing.write(tmp_path))
    assert code == 0, out
    assert out == "guard ring nested: found\n"


def test_label_on_a_pin_shape_names_the_net(tmp_path, capsys):
    drawing = Drawing()
    tap_ring(drawing, "p")
    pin = drawing.layout.layer(8, 2)
    drawing.top.shapes(pin).insert(db.DBox(4.5, -0.6, 5.5, 0.0))
    drawing.top.shapes(pin).insert(db.DText("VSS", db.DTrans(5.0, -0.3)))
    drawing.expected["guard_rings"].append({"name": "pinned", "kind": "p", "net": "VSS", "around": list(BOX)})
    code, out, _ = run(capsys, drawing.write(tmp_path))
    assert code == 0, out


# clock shields

def test_full_shield_is_found(tmp_path, capsys):
    code, out, _ = run(capsys, clock_case(tmp_path))
    assert code == 0
    assert out == "clock shield CK: found\n"


def test_shield_of_89_um_along_100_um_prints_89_percent(tmp_path, capsys):
    code, out, _ = run(capsys, clock_case(tmp_path, left=89.0))
    assert code == 1
    assert out == "clock shield CK: MISSING, left side covers 89.0% of 100.0 um within 0.42 um, needs 90%\n"


@pytest.mark.parametrize("short", ["left", "right"])
@pytest.mark.parametrize("length, found", [(89.0, False), (90.0, True), (91.0, True)])
def test_shield_cover_limit_on_each_side(tmp_path, capsys, short, length, found):
    code, out, _ = run(capsys, clock_case(tmp_path, **{short: length}))
    assert code == (0 if found else 1)
    if not found:
        other = "right" if short == "left" else "left"
        assert f"{short} side covers {length:.1f}%" in out
        assert f"{other} side" not in out


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("gap, found", [(0.42, True), (0.425, False)])
def test_shield_reach_limit_on_each_side(tmp_path, capsys, side, gap, found):
    code, out, _ = run(capsys, clock_case(tmp_path, **{f"{side}_gap": gap}))
    assert code == (0 if found else 1)
    if not found:
        assert f"{side} side covers 0.0% of 100.0 um within 0.42 um" in out


def test_shield_on_one_side_only_is_missing(tmp_path, capsys):
    code, out, _ = run(capsys, clock_case(tmp_path, right=0.0))
    assert code == 1
    assert "right side covers 0.0%" in out


@pytest.mark.parametrize("plane, found", [(89.0, False), (91.0, True)])
def test_plane_cover_limit(tmp_path, capsys, plane, found):
    code, out, _ = run(capsys, clock_case(tmp_path, plane=plane))
    assert code == (0 if found else 1)
    if not found:
        assert out == ("clock shield CK: MISSING, the VSS plane on Metal2 covers 89.0% of the clock's 30.0 um2, "
                       "needs 90%\n")


@pytest.mark.parametrize("short", ["left", "right"])
def test_horizontal_clock_names_lower_and_upper_sides(tmp_path, capsys, short):
    code, out, _ = run(capsys, clock_case(tmp_path, horizontal=True, **{short: 89.0}))
    assert code == 1
    # the across axis becomes y, so the first shield lies below the clock
    side = "lower" if short == "left" else "upper"
    assert f"{side} side covers 89.0% of 100.0 um" in out


def test_shield_wire_off_the_shield_net_does_not_count(tmp_path, capsys):
    drawing = Drawing()
    drawing.rect("Metal3", 0.0, 0.0, 0.3, 100.0)
    drawing.label("Metal3", "CK", 0.15, 50.0)
    drawing.rect("Metal3", -0.6, 0.0, -0.3, 100.0)
    drawing.rect("Metal3", 0.6, 0.0, 0.9, 100.0)
    drawing.rect("Via2", 0.655, 0.2, 0.845, 0.39)
    drawing.rect("Metal2", -2.0, 0.0, 2.3, 100.0)
    drawing.label("Metal2", "VSS", -1.5, 1.0)
    drawing.expected["clock_shields"].append({"net": "CK", "layer": "Metal3", "shield": "VSS"})
    code, out, _ = run(capsys, drawing.write(tmp_path))
    assert code == 1
    assert "left side covers 0.0%" in out and "right side" not in out


def test_clock_without_wire_on_its_layer_is_missing(tmp_path, capsys):
    drawing = Drawing()
    drawing.rect("Metal5", 0.0, 0.0, 0.3, 100.0)
    drawing.label("Metal5", "CK", 0.15, 50.0)
    drawing.rect("Metal2", -2.0, 0.0, 2.3, 100.0)
    drawing.label("Metal2", "VSS", -1.5, 1.0)
    drawing.expected["clock_shields"].append({"net": "CK", "layer": "Metal3", "shield": "VSS"})
    code, out, _ = run(capsys, drawing.write(tmp_path))
    assert code == 1
    assert out == "clock shield CK: MISSING, CK has no wire on Metal3\n"


def fed_route(tmp_path, around=None, shield_cut=False, labels=None):
    """A shielded vertical route on Metal3 whose clock net goes on into an
    unshielded 6 um by 10 um output bar beside its foot, as a driver's is.
    With labels, the clock is named by the expectations file only."""
    drawing = Drawing()
    drawing.rect("Metal3", 0.0, -7.0, 1.0, 45.0)
    drawing.rect("Metal3", -10.0, -7.0, 0.0, -1.0)
    if labels is None:
        drawing.label("Metal3", "CK", 0.5, 20.0)
    else:
        drawing.expected["labels"] = labels
    drawing.rect("Metal3", -0.64, 0.0, -0.24, 45.0)
    drawing.rect("Metal3", 1.24, 0.0, 1.64, 20.0 if shield_cut else 45.0)
    drawing.rect("Via2", -0.535, 0.2, -0.345, 0.39)
    drawing.rect("Via2", 1.345, 0.2, 1.535, 0.39)
    drawing.rect("Metal2", -0.74, 0.0, 1.74, 45.0)
    drawing.label("Metal2", "VSS", -0.5, 1.0)
    entry = {"net": "CK", "layer": "Metal3", "shield": "VSS"}
    if around is not None:
        entry["around"] = around
    drawing.expected["clock_shields"].append(entry)
    return drawing.write(tmp_path)


def test_route_judged_inside_its_box_leaves_the_output_bar_out(tmp_path, capsys):
    code, out, _ = run(capsys, fed_route(tmp_path, around=[-0.74, 0.0, 1.74, 45.0]))
    assert (code, out) == (0, "clock shield CK: found\n")


def test_whole_net_with_its_output_bar_is_short_of_shield(tmp_path, capsys):
    code, out, _ = run(capsys, fed_route(tmp_path))
    assert code == 1
    assert "MISSING" in out


def test_cut_shield_inside_the_box_is_missing(tmp_path, capsys):
    code, out, _ = run(capsys, fed_route(tmp_path, around=[-0.74, 0.0, 1.74, 45.0], shield_cut=True))
    assert code == 1
    assert "right side covers 44.4% of 45.0 um" in out


def test_label_from_the_expectations_names_a_child_net(tmp_path, capsys):
    labels = [{"net": "CK", "layer": "Metal3", "at": [0.5, 20.0]}]
    code, out, _ = run(capsys, fed_route(tmp_path, around=[-0.74, 0.0, 1.74, 45.0], labels=labels))
    assert (code, out) == (0, "clock shield CK: found\n")


def test_label_off_its_metal_names_nothing(tmp_path, capsys):
    labels = [{"net": "CK", "layer": "Metal3", "at": [5.0, 20.0]}]
    code, _, err = run(capsys, fed_route(tmp_path, around=[-0.74, 0.0, 1.74, 45.0], labels=labels))
    assert code == 2
    assert "no net is labelled CK" in err


@pytest.mark.parametrize("label, message", [
    ({"net": "CK", "layer": "Metal9", "at": [0.5, 20.0]}, "layer 'Metal9' is not one of"),
    ({"net": "CK", "layer": "Metal3", "at": [0.5]}, "not [x, y] in um"),
    ({"net": "CK", "layer": "Metal3", "at": [0.5, "20"]}, "not [x, y] in um"),
    ({"net": "CK", "layer": "Metal3"}, "no 'at'"),
    ({"net": "", "layer": "Metal3", "at": [0.5, 20.0]}, "'net' is empty"),
    ({"net": "CK", "layer": "Metal3", "at": [0.5, 20.0], "size": 1}, "unknown keys size"),
    ("CK", "is not an object"),
])
def test_bad_labels_fail(tmp_path, capsys, label, message):
    code, _, err = run(capsys, fed_route(tmp_path, around=[-0.74, 0.0, 1.74, 45.0], labels=[label]))
    assert code == 2
    assert message in err


def test_box_without_the_clock_is_missing(tmp_path, capsys):
    code, out, _ = run(capsys, fed_route(tmp_path, around=[20.0, 0.0, 30.0, 45.0]))
    assert code == 1
    assert out == "clock shield CK: MISSING, CK has no wire on Metal3 in (20, 0, 30, 45) um\n"


# inputs that can't be judged

def test_missing_gds_fails(tmp_path, capsys):
    code, _, err = run(capsys, tmp_path / "none.gds")
    assert code == 2
    assert "no such layout" in err


def test_garbled_gds_fails(tmp_path, capsys):
    gds = clock_case(tmp_path)
    gds.write_bytes(random.Random(7).randbytes(4096))
    code, _, err = run(capsys, gds)
    assert code == 2
    assert "not a readable layout" in err


@pytest.mark.parametrize("keep", [0.0, 0.5])
def test_empty_or_cut_short_gds_fails(tmp_path, capsys, keep):
    gds = clock_case(tmp_path)
    content = gds.read_bytes()
    gds.write_bytes(content[:int(len(content) * keep)])
    code, _, err = run(capsys, gds)
    assert code == 2
    assert "not a readable layout" in err


def test_missing_json_fails(tmp_path, capsys):
    gds = clock_case(tmp_path)
    gds.with_suffix(".json").unlink()
    code, _, err = run(capsys, gds)
    assert code == 2
    assert "no such expectations file" in err


def test_garbled_json_fails(tmp_path, capsys):
    gds = clock_case(tmp_path)
    json_path = gds.with_suffix(".json")
    json_path.write_text(json_path.read_text()[:-20])
    code, _, err = run(capsys, gds)
    assert code == 2
    assert "not JSON" in err


def test_gds_with_two_top_cells_fails(tmp_path, capsys):
    drawing = Drawing()
    tap_ring(drawing, "p")
    drawing.label("Metal1", "VSS", 5.0, -0.3)
    drawing.layout.create_cell("stray")
    drawing.expected["guard_rings"].append({"name": "ring", "kind": "p", "net": "VSS", "around": list(BOX)})
    code, _, err = run(capsys, drawing.write(tmp_path))
    assert code == 2
    assert "has 2 top cells" in err


def test_label_off_metal_names_no_net(tmp_path, capsys):
    drawing = Drawing()
    tap_ring(drawing, "p")
    drawing.label("Metal1", "VSS", 30.0, 30.0)
    drawing.expected["guard_rings"].append({"name": "ring", "kind": "p", "net": "VSS", "around": list(BOX)})
    code, _, err = run(capsys, drawing.write(tmp_path))
    assert code == 2
    assert "no net is labelled VSS" in err


def rewrite(gds, change):
    path = gds.with_suffix(".json")
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("change, message", [
    (lambda data: data["guard_rings"][0].update(kind="q"), "kind is 'q', not p or n"),
    (lambda data: data["guard_rings"][0].pop("net"), "no 'net'"),
    (lambda data: data["guard_rings"][0].update(around="0 0 10 10"), "'around' is '0 0 10 10', not a list"),
    (lambda data: data["guard_rings"][0].update(around=[0, 0, 10]), "not [left, bottom, right, top]"),
    (lambda data: data["guard_rings"][0].update(around=[10, 0, 0, 10]), "is an empty box"),
    (lambda data: data["guard_rings"][0].update(net=5), "'net' is 5, not a str"),
    (lambda data: data["guard_rings"][0].update(extra=1), "unknown keys extra"),
    (lambda data: data.pop("clock_shields"), "no 'clock_shields'"),
    (lambda data: data.update(guard_rings={}), "not a list"),
    (lambda data: data.update(bond_pads=[]), "unknown keys bond_pads"),
    (lambda data: data.update(cell="other"), "is for cell other, but the top cell"),
    (lambda data: data.update(guard_rings=[]), "nothing to check is no pass"),
])
def test_bad_ring_expectations_fail(tmp_path, capsys, change, message):
    gds = ring_case(tmp_path)
    rewrite(gds, change)
    code, _, err = run(capsys, gds)
    assert code == 2
    assert message in err


@pytest.mark.parametrize("change, message", [
    (lambda data: data["clock_shields"][0].update(layer="Metal9"), "layer 'Metal9' is not one of"),
    (lambda data: data["clock_shields"][0].update(layer="Metal1"), "layer 'Metal1' is not one of"),
    (lambda data: data["clock_shields"][0].pop("shield"), "no 'shield'"),
    (lambda data: data["clock_shields"][0].update(shield="GND"), "no net is labelled GND"),
    (lambda data: data["clock_shields"][0].update(net="CK2"), "no net is labelled CK2"),
    (lambda data: data.update(clock_shields=[]), "nothing to check is no pass"),
    (lambda data: data["clock_shields"][0].update(around=[0, 0, 1]), "not [left, bottom, right, top]"),
    (lambda data: data["clock_shields"][0].update(around="all"), "'around' is 'all', not a list"),
])
def test_bad_shield_expectations_fail(tmp_path, capsys, change, message):
    gds = clock_case(tmp_path)
    rewrite(gds, change)
    code, _, err = run(capsys, gds)
    assert code == 2
    assert message in err


def test_expectations_given_apart_from_the_gds(tmp_path, capsys):
    gds = ring_case(tmp_path)
    moved = tmp_path / "elsewhere.json"
    gds.with_suffix(".json").rename(moved)
    code, out, _ = run(capsys, gds, "--expect", str(moved))
    assert code == 0


def test_command_line_exit_codes(tmp_path):
    command = [sys.executable, "-m", "rims.checks.layout_query"]
    found = subprocess.run([*command, str(ring_case(tmp_path))], cwd=ROOT, capture_output=True, text=True)
    assert found.returncode == 0, found.stderr
    missing = subprocess.run([*command, str(tmp_path / "none.gds")], cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 2
    assert "no such layout" in missing.stderr


# isolated wells

GATE = (2.0, 3.0, 6.0, 5.0)


def isolated_case(tmp_path, ring=True, ring_gap=False, buried=(-0.5, -0.5, 10.5, 10.5), tap_net="B",
                  ring_net="NW", joined=False, expect_net="NW"):
    """An NMOS gate and its p tap in a p-well (the inner box), a ring of n
    taps in a 1.2 um n-well ring around it, and nBuLay under both."""
    drawing = Drawing()

    # device and p-well tap
    left, bottom, right, top = GATE
    drawing.rect("Activ", left, bottom, right, top)
    drawing.rect("GatPoly", 3.5, bottom - 0.2, 4.0, top + 0.2)
    drawing.rect("Activ", 2.0, 1.0, 6.0, 1.6)
    drawing.rect("pSD", 1.97, 0.97, 6.03, 1.63)
    drawing.rect("Cont", 3.92, 1.22, 4.08, 1.38)
    drawing.rect("Metal1", 2.0, 1.0, 6.0, 1.6)
    drawing.label("Metal1", tap_net, 4.0, 1.3)

    # n-well ring with its n taps
    if ring:
        for index, (side_left, side_bottom, side_right, side_top) in enumerate(sides(BOX, 1.2)):
            if index == 3 and ring_gap:
                drawing.rect("NWell", side_left, side_bottom, side_right, 5.0)
                drawing.rect("NWell", side_left, 5.5, side_right, side_top)
            else:
                drawing.rect("NWell", side_left, side_bottom, side_right, side_top)
        for side_left, side_bottom, side_right, side_top in sides((-0.3, -0.3, 10.3, 10.3), 0.6):
            drawing.rect("Activ", side_left, side_bottom, side_right, side_top)
            drawing.rect("Metal1", side_left, side_bottom, side_right, side_top)
            x, y = (side_left + side_right) / 2, (side_bottom + side_top) / 2
            drawing.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        drawing.label("Metal1", ring_net, 5.0, -0.6)
        if joined:
            drawing.rect("Metal1", 4.0, -0.4, 4.6, 1.2)
    else:
        # the pin stays, on a stray piece of metal
        drawing.rect("Metal1", 4.0, -0.9, 5.0, -0.3)
        drawing.label("Metal1", ring_net, 4.5, -0.6)
    if buried:
        drawing.rect("nBuLay", *buried)

    drawing.expected["isolated_wells"].append({"device": "M1", "around": list(GATE), "tap": "B", "ring": expect_net})
    return drawing.write(tmp_path)


def test_isolated_well_is_found(tmp_path, capsys):
    code, out, _ = run(capsys, isolated_case(tmp_path))
    assert code == 0
    assert out == "isolated well of M1: found\n"


def test_buried_layer_just_covering_the_p_well_is_found(tmp_path, capsys):
    code, out, _ = run(capsys, isolated_case(tmp_path, buried=BOX))
    assert code == 0, out


def test_deleted_isolation_box_is_missing(tmp_path, capsys):
    code, out, _ = run(capsys, isolated_case(tmp_path, ring=False, buried=None))
    assert code == 1
    assert "isolated well of M1: MISSING, no closed n-well ring surrounds the gates in (2, 3, 6, 5) um" in out


def test_ring_with_one_gap_is_missing(tmp_path, capsys):
    code, out, _ = run(capsys, isolated_case(tmp_path, ring_gap=True))
    assert code == 1
    assert "no closed n-well ring surrounds the gates" in out


@pytest.mark.parametrize("buried", [(0.005, 0.0, 10.0, 10.0), (0.0, 0.0, 9.995, 10.0), (0.0, 0.0, 10.0, 9.995)])
def test_buried_layer_one_grid_step_short_is_missing(tmp_path, capsys, buried):
    code, out, _ = run(capsys, isolated_case(tmp_path, buried=buried))
    assert code == 1
    assert "MISSING, nBuLay leaves 0.0500 um2 of the p-well uncovered" in out


def test_missing_buried_layer_is_missing(tmp_path, capsys):
    code, out, _ = run(capsys, isolated_case(tmp_path, buried=None))
    assert code == 1
    assert "nBuLay leaves 100.0000 um2 of the p-well uncovered" in out


def test_ring_joined_to_the_p_well_tap_is_missing(tmp_path, capsys):
    code, out, _ = run(capsys, isolated_case(tmp_path, joined=True))
    assert code == 1
    assert "the n-well ring and the p-well tap are one net" in out


def test_ring_on_another_net_is_missing(tmp_path, capsys):
    gds = isolated_case(tmp_path, ring_net="VDD")
    # NW must still name some net, or the query refuses the input
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(20.0, 0.0, 21.0, 1.0))
    top.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(db.DText("NW", db.DTrans(20.5, 0.5)))
    layout.write(str(gds))
    code, out, _ = run(capsys, gds)
    assert code == 1
    assert "the n-well ring is on VDD, not NW" in out


def test_no_gate_in_the_box_is_missing(tmp_path, capsys):
    gds = isolated_case(tmp_path)
    rewrite(gds, lambda data: data["isolated_wells"][0].update(around=[20.0, 20.0, 21.0, 21.0]))
    code, out, _ = run(capsys, gds)
    assert code == 1
    assert "no NMOS gate lies in (20, 20, 21, 21) um" in out


@pytest.mark.parametrize("isolated_first", [True, False])
def test_the_missing_one_of_two_devices_is_named(tmp_path, capsys, isolated_first):
    gds = isolated_case(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    # a second device out in the substrate
    top.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(20.0, 3.0, 24.0, 5.0))
    top.shapes(layout.layer(*LAYERS["GatPoly"])).insert(db.DBox(21.5, 2.8, 22.0, 5.2))
    layout.write(str(gds))
    second = {"device": "M2", "around": [20.0, 3.0, 24.0, 5.0], "tap": "B", "ring": "NW"}
    rewrite(gds, lambda data: data["isolated_wells"].insert(1 if isolated_first else 0, second))
    code, out, _ = run(capsys, gds)
    assert code == 1
    assert "isolated well of M1: found" in out
    assert "isolated well of M2: MISSING, no closed n-well ring surrounds the gates" in out


@pytest.mark.parametrize("change, message", [
    (lambda data: data["isolated_wells"][0].update(ring="B"), "the p-well tap and the ring are both B"),
    (lambda data: data["isolated_wells"][0].pop("tap"), "no 'tap'"),
    (lambda data: data["isolated_wells"][0].update(device=3), "'device' is 3, not a str"),
    (lambda data: data["isolated_wells"][0].update(around=[6, 3, 2, 5]), "is an empty box"),
    (lambda data: data.pop("isolated_wells"), "no 'isolated_wells'"),
])
def test_bad_well_expectations_fail(tmp_path, capsys, change, message):
    gds = isolated_case(tmp_path)
    rewrite(gds, change)
    code, _, err = run(capsys, gds)
    assert code == 2
    assert message in err


@pytest.mark.parametrize("content", [None, b"", bytes(random.Random(8).randrange(256) for _ in range(512))])
def test_missing_or_garbled_layout_of_a_well_fails(tmp_path, capsys, content):
    gds = isolated_case(tmp_path)
    if content is None:
        gds.unlink()
    else:
        gds.write_bytes(content)
    code, _, err = run(capsys, gds)
    assert code == 2
    assert err


# the built cells

def test_built_cts_nmos_is_isolated(capsys):
    gds = ROOT / "build" / "gds" / "cts_nmos.gds"
    assert gds.is_file(), f"{gds} is missing; run make first"
    code, out, err = run(capsys, gds)
    assert code == 0, out + err
    assert out == "isolated well of M1: found\n"



def test_built_guard_ring_has_both_rings(capsys):
    gds = ROOT / "build" / "gds" / "guard_ring.gds"
    assert gds.is_file(), f"{gds} is missing; run make first"
    code, out, err = run(capsys, gds)
    assert code == 0, out + err
    assert out == "guard ring p+ ring: found\nguard ring n-well ring: found\n"
