"""Parallel fingers of an extraction merged into one device each (errtank/fingers.py)."""

from pathlib import Path

import pytest

from errtank.fingers import main, merge

CASE = Path(__file__).parent / "cases" / "fingers_in.spice"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def test_fingers_merge_by_nets_and_sizes():
    text, count, kept, dummies = merge(CASE.read_text())
    assert (count, kept, dummies) == (6, 3, 1)
    rows = {(row[1], row[2], row[3], row[4], row[7], row[-1]) for row in devices(text)}
    # the two outer fingers of A (drain and source named the other way round in one) are one group of 2,
    # the two inner ones another; B's finger stays alone
    assert rows == {("A", "G", "VSS", "VSS", "as=1.55", "m=2"), ("A", "G", "VSS", "VSS", "as=0.825", "m=2"),
                    ("B", "G", "VSS", "VSS", "as=0.825", "m=1")}
    for row in devices(text):
        assert row[-2] == "mult=" + row[-1][2:]


def test_other_lines_are_kept_and_devices_sit_inside_the_subcircuit():
    text, *_ = merge(CASE.read_text())
    lines = text.splitlines()
    assert "X6 A B sky130_fd_pr__cap_mim_m3_1 l=18 w=18" in lines
    assert "C0 A VSS 1.5e-15" in lines
    assert lines.index(".ends pair") > max(i for i, line in enumerate(lines) if line.startswith("XF"))
    assert not any(line.startswith("X0 ") for line in lines)


def test_multiplied_input_is_refused():
    with pytest.raises(ValueError):
        merge(".subckt a D G S B\nX1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n.ends a\n")


def test_command_writes_the_note(tmp_path):
    target = tmp_path / "out.spice"
    assert main([str(CASE), str(target)]) == 0
    assert target.read_text().startswith("* Written by errtank/fingers.py from fingers_in.spice: 6 fingers as 3 devices")


def test_ports_take_the_schematic_order(tmp_path):
    from errtank.fingers import port_order, schematic_ports
    text, *_ = merge(CASE.read_text())
    ports = schematic_ports(".subckt pair VSS G A B\n.ends pair\n", "pair")
    assert port_order(text, ports).splitlines()[1] == ".subckt pair VSS G A B"
    with pytest.raises(ValueError):
        port_order(text, ["A", "B", "G"])
    schematic = tmp_path / "pair.spice"
    schematic.write_text(".subckt pair G VSS A B\nX1 A G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends pair\n")
    target = tmp_path / "out.spice"
    assert main([str(CASE), str(target), str(schematic)]) == 0
    assert ".subckt pair G VSS A B" in target.read_text().splitlines()
