"""Controller input loads from a netlist and its Liberty cells"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import logic_power  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = CASES / "port_loads_cells.lib"
NETLIST = (CASES / "port_loads_netlist.v").read_text()
AREA = 40.0


def wire(sinks, kind):
    return 0.75 * math.sqrt(sinks * AREA / 0.4) * logic_power.WIRE_FF_PER_UM[kind]


def test_pin_capacitances_skip_rise_and_max_values():
    found = logic_power.pin_capacitances([LIBRARY], {"BUFx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"})
    print(found)
    assert found["BUFx2_ASAP7_75t_R"] == {"A": 0.5}
    assert found["NAND2xp5_ASAP7_75t_R"] == {"A": 0.44, "B": 0.46}


def test_late_sees_every_pin_on_its_net_and_through_an_alias():
    loads = logic_power.port_loads(NETLIST, [LIBRARY], ["late"], AREA)
    print(loads)
    late = loads["late"]
    assert late["sinks"] == 2
    assert late["pins_ff"] == pytest.approx(0.62 + 0.44)
    assert late["wire_ff"] == pytest.approx(wire(2, "signal"))
    assert late["total_ff"] == pytest.approx(0.62 + 0.44 + wire(2, "signal"))


def test_the_clock_sees_the_tree_root_and_reports_the_flop_pins():
    clock = logic_power.port_loads(NETLIST, [LIBRARY], ["upd_clk"], AREA)["upd_clk"]
    print(clock)
    assert clock["sinks"] == 1
    assert clock["pins_ff"] == pytest.approx(0.5)
    assert clock["netlist_sinks"] == 2
    assert clock["netlist_pins_ff"] == pytest.approx(2 * 0.52)
    assert clock["wire_ff"] == pytest.approx(wire(1, "clock"))


def test_a_port_with_no_pin_fails():
    with pytest.raises(logic_power.LogicPowerError, match="no cell pin"):
        logic_power.port_loads(NETLIST, [LIBRARY], ["stby"], AREA)


def test_a_cell_missing_from_the_libraries_fails():
    netlist = NETLIST.replace("NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R")
    with pytest.raises(logic_power.LogicPowerError, match="no Liberty cell"):
        logic_power.port_loads(netlist, [LIBRARY], ["late"], AREA)


def test_a_pin_without_capacitance_fails():
    netlist = NETLIST.replace(".A(late_copy)", ".Y(late_copy)")
    with pytest.raises(logic_power.LogicPowerError, match="no input capacitance"):
        logic_power.port_loads(netlist, [LIBRARY], ["late"], AREA)


def test_a_library_in_other_units_fails(tmp_path):
    path = tmp_path / "pf.lib"
    path.write_text(LIBRARY.read_text().replace("(1,ff)", "(1,pf)"))
    with pytest.raises(logic_power.LogicPowerError, match="fF"):
        logic_power.port_loads(NETLIST, [path], ["late"], AREA)


def test_netlist_loads_need_the_chip_area(tmp_path):
    netlist = tmp_path / "dll_ctrl_netlist.v"
    netlist.write_text(NETLIST)
    with pytest.raises(logic_power.LogicPowerError, match="chip area"):
        logic_power.netlist_loads(netlist, [LIBRARY], ["late"])
    (tmp_path / "stat.txt").write_text("   Chip area for module '\\\\dll_ctrl': 40.000000\n")
    assert logic_power.netlist_loads(netlist, [LIBRARY], ["late"])["late"]["wire_ff"] == pytest.approx(wire(2, "signal"))
