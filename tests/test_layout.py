# ============================================================================
# test_layout.py : port lists, nets and arrays of the drawn core
# ============================================================================
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("core", ROOT / "layout" / "core.py")
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)


def subckt_ports(name):
    lines = (ROOT / "cells" / f"{name}.spice").read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", name]:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise AssertionError(f"cells/{name}.spice has no subcircuit {name}")


@pytest.mark.parametrize("name", ["ota", "integ1_sc", "integ2_sc", "integ3_sc", "trim", "comp"])
def test_ports_follow_the_schematic(name):
    assert core.PORTS[name].split() == subckt_ports(name)


@pytest.mark.parametrize("name", sorted(core.NETWORKS))
def test_every_net_has_a_spine(name):
    network = core.NETWORKS[name]
    nets = set(core.PORTS[name].split())
    for _, terminals, *_ in network["devices"].values():
        nets |= set(terminals.split())
    for terminals in network["gates"].values():
        nets |= set(terminals.split())
    for pair in network["caps"].values():
        nets |= set(pair)
    assert nets == set(core.SPINES[name].split())


@pytest.mark.parametrize("name", sorted(core.NETWORKS))
def test_array_places_every_unit(name):
    network = core.NETWORKS[name]
    caps = core.read_caps(network)
    slots, columns, _ = core.array_plan(caps, network)
    assert columns % 2 == 1
    for cap, units in caps.items():
        assert sum(1 for value in slots.values() if value[0] == cap) == len(units)


def test_trim_nets_have_spines():
    nets = set(core.PORTS["trim"].split())
    for _, terminals, *_ in core.TRIM_DEVICES.values():
        nets |= set(terminals.split())
    nets |= {"BOT" + bit for bit in core.TRIM_BITS}
    assert nets == set(core.SPINES["trim"].split())


def test_trim_array_places_every_unit_about_the_centre():
    slots = core.trim_plan()
    assert set(slots) == {(r, c) for r in range(core.TRIM_ROWS) for c in range(core.TRIM_COLUMNS)}
    centre = ((core.TRIM_ROWS - 1) / 2, (core.TRIM_COLUMNS - 1) / 2)
    for bit, units in core.TRIM_BITS.items():
        placed = [slot for slot, name in slots.items() if name == bit]
        assert len(placed) == units
        assert sum(r for r, _ in placed) / units == pytest.approx(centre[0])
        assert sum(c for _, c in placed) / units == pytest.approx(centre[1])
    assert slots[(core.TRIM_ROWS // 2, core.TRIM_COLUMNS // 2)] == "B0"


def schematic_devices(name):
    found = {}
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[5].startswith("sg13_lv_"):
            size = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[5][8:], " ".join(words[1:5]), float(size["w"].rstrip("u")),
                               float(size["l"].rstrip("u")))
    return found


@pytest.mark.parametrize("name, table", [("comp", core.COMP_DEVICES), ("trim", core.TRIM_DEVICES)])
def test_devices_follow_the_schematic(name, table):
    drawn = {device: terms[:4] for device, terms in table.items()}
    assert drawn == schematic_devices(name)


def test_trim_units_follow_the_design():
    text = (ROOT / "design" / "filter.toml").read_text()
    side = float(next(line.split("=")[1] for line in text.splitlines() if line.startswith("unit_side_um")))
    assert core.TRIM_UNIT == (side, side)


def test_comp_nets_have_spines_and_nested_twins():
    nets = set(core.PORTS["comp"].split())
    for _, terminals, *_ in core.COMP_DEVICES.values():
        nets |= set(terminals.split())
    order = core.SPINES["comp"].split()
    assert nets == set(order)
    mirror = dict(core.COMP_PAIRS) | {second: first for first, second in core.COMP_PAIRS}
    mirror |= {"VSS": "VDD", "VDD": "VSS"}
    for _, items in core.comp_plan()[-3:]:
        for side in core.row_nets(items):
            tracks = sorted((set(side) | {"VSS", "VDD"}) - set(core.COMP_QUIET), key=order.index)
            tracks = tracks[:tracks.index("VDD") + 1]
            assert [mirror.get(net, net) for net in tracks[::-1]] == tracks


def test_comp_pair_is_in_common_centroid():
    fingers = core.comp_pair()
    assert len(fingers) == 2 * core.COMP_DEVICES["xinp"][4]
    positions = {name: [index for index, finger in enumerate(fingers) if finger == name]
                 for name in ("xinp", "xinn")}
    assert len(positions["xinp"]) == len(positions["xinn"])
    assert sum(positions["xinp"]) == sum(positions["xinn"])
    other = {"xinp": "xinn", "xinn": "xinp"}
    assert fingers[::-1] == [other[name] for name in fingers]


def test_comp_rows_are_mirrored():
    twins = core.COMP_PAIRS + [core.COMP_QUIET]
    mirror = dict(twins) | {second: first for first, second in twins}
    for _, items in core.comp_plan()[-3:]:
        for left, right in zip(items, items[::-1]):
            assert left[0] == right[0] and left[1] == right[1] and left[3:] == right[3:]
            if left[0] == "mos" and left is not right:
                drain, gate, source, body = left[2].split()
                twin = [mirror.get(net, net) for net in (source, gate, drain)]
                assert right[2].split()[:3] == twin
