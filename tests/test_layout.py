# ============================================================================
# test_layout.py   quick checks on the drawn core before sign-off
# ============================================================================

import json
import os
import re

import gdstk
import pytest

from layout.core import CAP, COUNT, LANE, LAYER, QUIET, RESET, ROWS, SHIELD, SIZE, STAGE, TRACK, build, plan_reset

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def core_ports():
    text = open(os.path.join(ROOT, "circuits", "core.sp")).read().replace("\n+", " ")
    return re.search(r"(?im)^\.subckt\s+gulpix_core\s+(.*)$", text)[1].split()


def subcircuits():
    """Every subcircuit in circuits/ as its body lines, continuations joined."""
    cells = {}
    for name in sorted(os.listdir(os.path.join(ROOT, "circuits"))):
        if name.endswith(".sp"):
            text = open(os.path.join(ROOT, "circuits", name)).read().replace("\n+", " ")
            for cell, body in re.findall(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
                cells[cell.lower()] = [line.split("$")[0].split() for line in body.splitlines()]
    return cells


def transistors(cell, cells):
    """Transistors under one subcircuit, each unit of m counted."""
    count = 0
    for words in cells[cell]:
        if not words or not words[0].lower().startswith("x"):
            continue
        if any(word.startswith("sg13_hv_") for word in words):
            m = re.search(r"\bm=(\d+)", " ".join(words))
            count += int(m[1]) if m else 1
        elif words[-1].lower() in cells:
            count += transistors(words[-1].lower(), cells)
    return count


def shapes(cell, name):
    layer, datatype = LAYER[name]
    return [poly for poly in cell.polygons if poly.layer == layer and poly.datatype == datatype]


def size(poly):
    (x0, y0), (x1, y1) = poly.bounding_box()
    return round(x1 - x0, 3), round(y1 - y0, 3)


def test_every_port_is_labelled_once():
    drawing, _ = build()
    labels = [label.text for label in drawing.cell.labels]
    assert sorted(labels) == sorted(core_ports())


def test_cap_array_and_cm():
    drawing, _ = build()
    sides = [size(poly)[0] for poly in shapes(drawing.cell, "MIM")]
    assert sides.count(CAP["unit"]) == (ROWS + 2) * 5             # 48 units and a ring of dummies
    assert sides.count(CAP["cm"]) == 1
    assert sides.count(CAP["timer"]) == 1 and sides.count(CAP["pon"]) == 1
    assert len(sides) == (ROWS + 2) * 5 + 3


def test_unit_pfets_share_one_shape():
    drawing, _ = build()
    units = [poly for poly in shapes(drawing.cell, "Activ") if size(poly) == (2.18, 0.75)]
    assert len(units) == sum(COUNT.values())


def test_every_transistor_is_drawn():
    drawing, _ = build()
    gates = gdstk.boolean(shapes(drawing.cell, "Activ"), shapes(drawing.cell, "GatPoly"), "and")
    assert len(gates) == transistors("gulpix_core", subcircuits()) == 165



def device_size(cell, name, cells):
    for words in cells[cell]:
        if words and words[0].lower() == name:
            return tuple(float(re.search(rf"\b{key}=([\d.]+)u", " ".join(words))[1]) for key in ("w", "l"))
    raise KeyError(f"{name} not in {cell}")


def test_loads_and_sink_follow_their_schematics():
    cells = subcircuits()
    for key, cell in (("msk_diff", "gulpix_diff"), ("mn_on", "gulpix_cmp_on"), ("mn_off", "gulpix_cmp_off")):
        name = "xmsk" if cell == "gulpix_diff" else "xmn"
        assert SIZE[key] == device_size(cell, name, cells), key
    drawing, _ = build()
    gates = gdstk.boolean(shapes(drawing.cell, "Activ"), shapes(drawing.cell, "GatPoly"), "and")
    for key in ("msk_diff", "mn_on"):
        assert [size(gate) for gate in gates].count(SIZE[key]) == 1, key


def test_bias_diodes_keep_the_geometry_of_their_copies():
    cells = subcircuits()
    for diode, cell, name in (("xmdiff", "gulpix_diff", "xmsk"), ("xmon", "gulpix_cmp_on", "xmn"),
                              ("xmoff", "gulpix_cmp_off", "xmn")):
        assert device_size("gulpix_bias", diode, cells) == device_size(cell, name, cells), diode

def test_reset_loop_follows_its_schematic():
    drawn = {}
    for words in subcircuits()["gulpix_reset"]:
        if words and words[0].lower().startswith("x") and words[5].startswith("sg13_hv_"):
            w, l = (float(re.search(rf"\b{key}=([\d.]+)u", " ".join(words))[1]) for key in ("w", "l"))
            drawn[words[0][1:].lower()] = (words[5][8], *words[1:4], w, l)
    assert len(drawn) == 95
    assert {name: (*RESET[name], *SIZE[name]) for name in RESET} == drawn
    placed = [name for lane in LANE.values() for name in lane] + [name for names, _ in STAGE.values() for name in names]
    assert sorted(placed) == sorted(RESET)


def test_quiet_tracks_are_shielded():
    plan = plan_reset(0.0, 10.4, 73.5, {"SET_ON_B": 14.9, "SET_OFF_B": 42.7})
    for channel, tracks in plan["tracks"].items():
        shields = {round(x, 3): (net, top) for x, net, top in plan["shield_x"][channel]}
        for (net, side), (column, lo, hi) in tracks.items():
            if net not in QUIET:
                continue
            x = plan["track_x"][channel][(net, side)]
            for dx in (-TRACK, TRACK):
                if dx < 0 and column == 0:
                    continue                                          # beside the left lane
                shield, top = shields[round(x + dx, 3)]
                assert shield == SHIELD[net] and (top is None or top >= hi), (channel, net, side)


def test_comparator_outputs_stay_at_the_stage():
    """CON and COFF end at the input stage, and only its outputs enter the reset loop."""
    plan = plan_reset(0.0, 10.4, 73.5, {"SET_ON_B": 14.9, "SET_OFF_B": 42.7})
    nets = {net for tracks in plan["tracks"].values() for net, _ in tracks} | set(plan["line"])
    assert not nets & {"CON", "COFF", "TRIP_OFF"}
    assert {"SET_ON_B", "SET_OFF_B"} <= nets
    for net, (names, columns) in STAGE.items():
        gates = {RESET[name][2] for name in names}
        drains = {RESET[name][1] for name in names}
        assert columns[0] == net and net in gates and net not in drains
        assert columns[-1] in drains and columns[-1] not in gates


def test_entry_lines_clear_the_stubs_of_event_right():
    plan = plan_reset(0.0, 10.4, 73.5, {"SET_ON_B": 14.9, "SET_OFF_B": 42.7})
    stubs = [y for dev in plan["lanes"]["event_right"] for _, y, _ in dev["pins"]]
    for net in ("SET_ON_B", "SET_OFF_B"):
        assert plan["line"][net] >= plan["y0"]
        assert min(abs(plan["line"][net] - y) for y in stubs) >= TRACK - 1e-9


# ---------------------------------------------------------------------------
# Vmim under TopMetal1. The kit's KLayout decks check TV1.d (TopMetal1 around TopVia1 by 0.42 um) on
# TopVia1 alone. They read Vmim, the cut between a MIM top plate and TopMetal1, only to find the cap
# and to see that each MIM has a cut (MIM.h), and no rule of theirs checks TopMetal1 over it. The kit's
# cmim PCell keeps the same 0.42 um around its Vmim cuts. This check stands in for that rule.
# ---------------------------------------------------------------------------

def tv1_d():
    """TV1.d from the kit's rule table under $PDK_ROOT, in um; without PDK_ROOT the check fails."""
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                        "sg13g2_tech_default.json")
    return float(json.load(open(path))["drc_rules"]["TV1_d"])


def vmim_misses(cuts, metal, enclosure):
    """The indices, from 1, of the cuts (gdstk polygons) that the TopMetal1 polygons metal do not cover
    out to enclosure um beyond every edge. No cut at all is an error, not a clean layout."""
    if not cuts:
        raise ValueError("no Vmim cut to check")
    cover = gdstk.boolean(metal, [], "or")
    misses = []
    for i, cut in enumerate(cuts, 1):
        (x0, y0), (x1, y1) = cut.bounding_box()
        grown = gdstk.rectangle((x0 - enclosure, y0 - enclosure), (x1 + enclosure, y1 + enclosure))
        if sum(poly.area() for poly in gdstk.boolean(grown, cover, "not")) > 1e-6:
            misses.append(i)
    return misses


def read_vmim_cases(name="vmim_enclosure.txt"):
    cases, case = {}, None
    for number, line in enumerate(open(os.path.join(CASES, name)), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "case" and len(words) == 2:
            case = words[1]
            cases[case] = {"Vmim": [], "TM1": [], "expect": None}
        elif words[0] in ("Vmim", "TM1") and len(words) == 5 and case:
            x0, y0, x1, y1 = map(float, words[1:])
            cases[case][words[0]].append(gdstk.rectangle((x0, y0), (x1, y1)))
        elif words[0] == "expect" and len(words) == 2 and case:
            cases[case]["expect"] = [] if words[1] == "none" else [int(i) for i in words[1].split(",")]
        else:
            raise ValueError(f"{name} line {number} not read: {line.strip()}")
    return cases


def test_the_kit_gives_tv1_d():
    assert tv1_d() == pytest.approx(0.42)


@pytest.mark.parametrize("name", sorted(read_vmim_cases()))
def test_vmim_check_on_its_cases(name):
    case = read_vmim_cases()[name]
    assert case["expect"] is not None
    assert vmim_misses(case["Vmim"], case["TM1"], 0.42) == case["expect"]


def test_vmim_cases_fail_on_a_garbled_line():
    with pytest.raises(ValueError):
        read_vmim_cases("vmim_garbled.txt")


def test_vmim_check_fails_without_cuts():
    with pytest.raises(ValueError):
        vmim_misses([], [gdstk.rectangle((0, 0), (1, 1))], 0.42)


def test_every_vmim_lies_under_topmetal1_by_tv1_d():
    drawing, _ = build()
    cuts = shapes(drawing.cell, "Vmim")
    assert len(cuts) == 504                          # 90 units of 4, Cm 64, the timer's 64 and PON's 16
    assert vmim_misses(cuts, shapes(drawing.cell, "TM1"), tv1_d()) == []
