import os

import pytest

from brunt_tools import netlist
from brunt_tools.netlist import NetlistError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# MERGING
def test_each_unit_becomes_one_ng2_instance_on_its_shared_drain():
    text, count = netlist.finger_units(read("fingers_extracted.spice"), read("fingers_schematic.spice"), "cell_a")
    assert count == 2
    found = instances(text)
    assert len(found) == 3
    units = [fields for fields in found if "ng=2" in fields]
    assert len(units) == 2
    for fields in units:
        # the shared drain is the pad in both orders that Magic wrote
        assert fields[1] == "PAD"
        params = dict(field.split("=") for field in fields[6:])
        assert float(params["w"]) == pytest.approx(40e-6)
        assert float(params["ad"]) == pytest.approx(7.6e-12)
        assert float(params["as"]) == pytest.approx(13.6e-12)
        assert float(params["pd"]) == pytest.approx(40.76e-6)
        assert float(params["ps"]) == pytest.approx(81.36e-6)
    assert "Cw0 PAD VDD 3.0e-13" in text


def test_single_finger_devices_are_kept():
    text, _ = netlist.finger_units(read("fingers_extracted.spice"), read("fingers_schematic.spice"), "cell_a")
    assert any(fields[0] == "X4" and "w=2u" in fields for fields in instances(text))


# FAILURES
@pytest.mark.parametrize("old, new", [
    # a finger lost
    ("X3 VSS VSS PAD VSS sg13_hv_nmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0\n", ""),
    # a finger on other nets
    ("X3 VSS VSS PAD VSS", "X3 VSS PAD PAD VSS"),
    # a garbled number
    ("ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=0.4u", "ad=6.8q pd=40.68u as=3.8p ps=20.38u w=20u l=0.4u"),
    # a continuation line
    (" pre_layout=0\nX1", "\n+ pre_layout=0\nX1"),
])
def test_a_broken_extraction_fails(old, new):
    extracted = read("fingers_extracted.spice")
    assert old in extracted
    with pytest.raises(NetlistError):
        netlist.finger_units(extracted.replace(old, new), read("fingers_schematic.spice"), "cell_a")


def test_a_missing_cell_fails():
    with pytest.raises(NetlistError):
        netlist.finger_units(read("fingers_extracted.spice"), read("fingers_schematic.spice"), "cell_b")


def test_command_reports_a_missing_file(tmp_path, capsys):
    status = netlist.main(["cell_a", str(tmp_path / "none.spice"), os.path.join(CASES, "fingers_schematic.spice"),
                           str(tmp_path / "out.spice")])
    assert status == 1
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
