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


@pytest.mark.parametrize("name", ["ota", "integ1_sc", "integ2_sc", "integ3_sc", "trim"])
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
