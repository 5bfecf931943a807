import importlib.util
from pathlib import Path

import pytest

from hurla import spice

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "core_wired.py"
spec = importlib.util.spec_from_file_location("core_wired_bench", SCRIPT)
core_wired = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_wired)

NETLIST = Path(__file__).resolve().parent.parent / "build" / "lvs" / "hurla_asdm_core.spice"


def cells(names):
    return "".join(f".subckt {name} vdd vss\nxm1 a b c d dev\n.ends\n" for name in names)


def test_every_listed_net_gets_its_wire_in_its_own_cell():
    text = core_wired.wired(cells(core_wired.WIRING))
    for name, nets in core_wired.WIRING.items():
        body = text.split(f".subckt {name} ")[1].split(".ends")[0]
        for net, value in nets.items():
            assert f"cwire_{net} {net} vss {value}f\n" in body
        others = set().union(*(core_wired.WIRING[other] for other in core_wired.WIRING if other != name))
        assert not any(f"cwire_{net} " in body for net in others - set(nets))


def test_a_missing_cell_fails():
    names = [name for name in core_wired.WIRING if name != "hurla_driver"]
    with pytest.raises(spice.SimulationError, match="hurla_driver"):
        core_wired.wired(cells(names))


def test_every_listed_net_is_a_net_of_the_schematic():
    # the core's schematic netlist comes from make lvs, which make test runs first
    text = NETLIST.read_text()
    for name, nets in core_wired.WIRING.items():
        body = text.split(f".subckt {name} ")[1].split(".ends")[0].lower()
        for net in nets:
            assert f" {net.lower()} " in body.replace("\n", " ")
