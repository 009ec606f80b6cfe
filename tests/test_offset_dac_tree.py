from pathlib import Path

from akarel import offset_dac_tree

NETLIST = Path(__file__).parent.parent / "circuit" / "akarel_offset_dac.sp"


def test_committed_netlist_is_the_generator_output():
    assert NETLIST.read_text() == "\n".join(offset_dac_tree.lines()) + "\n"


def test_tree_has_62_pass_devices_and_every_tap_once():
    lines = offset_dac_tree.lines()
    passes = [line.split() for line in lines if line.startswith("xmt")]
    assert len(passes) == 62
    leaves = sorted(int(fields[3][3:]) for fields in passes if fields[3].startswith("tap"))
    assert leaves == list(range(32))


def test_window_units_are_equal():
    units = {line.split()[5] + line.split()[6] for line in offset_dac_tree.lines() if line.startswith("xru")}
    assert len(units) == 1
