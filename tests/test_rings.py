import json
import os

import pytest

from brunt_tools import rings
from brunt_tools.rings import UNMET, RingError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run(data):
    """The report's figures by name, and its status."""
    lines, status = rings.report(rings.measure(data))
    figures = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures, status


# KNOWN NETWORKS
def test_a_bar_reads_its_sheet_times_length_over_width():
    figures, status = run(rings.read(text("rings_bar.json")))
    # Metal1, 2 um wide, from the port's edge at 1 um to the last contact at 99.5 um
    assert status == 0
    assert figures["bar_ohm"] == pytest.approx(0.11 * 98.5 / 2, rel=0.03)
    assert figures["collector_ohm"] == figures["bar_ohm"]


def test_the_worst_point_of_a_bar_is_its_far_end():
    data = rings.read(text("rings_bar.json"))
    found = rings.measure(data)
    assert found[0]["x"] == pytest.approx(99.5)


def test_two_equal_layers_in_parallel_halve_the_bar():
    # Metal1 and Metal2 at the same sheet over one bar, joined at both ends by cuts of 0.01 ohm
    figures, _ = run(rings.read(text("rings_parallel.json")))
    assert figures["bar_ohm"] == pytest.approx(0.11 * 98.5 / 2 / 2, rel=0.03)


@pytest.mark.parametrize("order", [("short", "long"), ("long", "short")])
def test_the_worst_of_unequal_rings_is_picked_in_either_order(order):
    data = json.loads(text("rings_two.json"))
    by_name = {ring["name"]: ring for ring in data["rails"][0]["rings"]}
    data["rails"][0]["rings"] = [by_name[name] for name in order]
    figures, status = run(rings.read(json.dumps(data)))
    assert status == 0
    # the arms are 19.5 and 79.5 um of 2 um Metal1 beyond the port
    assert figures["short_ohm"] == pytest.approx(0.11 * 19.5 / 2, rel=0.08)
    assert figures["long_ohm"] == pytest.approx(0.11 * 79.5 / 2, rel=0.03)
    assert figures["collector_ohm"] == figures["long_ohm"]


def test_the_worst_role_figures_are_kept_apart():
    data = json.loads(text("rings_two.json"))
    data["rails"][0]["rings"][1]["role"] = "tie"
    figures, _ = run(rings.read(json.dumps(data)))
    assert figures["collector_ohm"] == figures["short_ohm"]
    assert figures["tie_ohm"] == figures["long_ohm"]


# UNMET RINGS
def test_a_ring_cut_off_from_its_port_is_unmet_and_not_zero():
    figures, status = run(rings.read(text("rings_island.json")))
    assert status == UNMET
    assert "island_ohm" not in figures and "collector_ohm" not in figures


def test_a_ring_that_is_not_drawn_is_unmet():
    data = json.loads(text("rings_two.json"))
    data["rails"][0]["rings"].append({"name": "lost", "role": "collector", "points": [],
                                      "missing": "5 n+ junctions on the pin sit in no such ring"})
    figures, status = run(rings.read(json.dumps(data)))
    assert status == UNMET
    assert "collector_ohm" not in figures
    assert "long_ohm" in figures


# BROKEN INPUT
def test_a_truncated_file_fails():
    with pytest.raises(RingError):
        rings.read(text("rings_garbled.json"))


def test_the_command_refuses_a_truncated_file(capsys):
    assert rings.main([os.path.join(CASES, "rings_garbled.json")]) == 2
    assert "not JSON" in capsys.readouterr().out


@pytest.mark.parametrize("change", [
    lambda d: d["rails"][0]["shapes"]["Metal1"][0].pop(),
    lambda d: d["rails"][0]["shapes"].update(Metal9=[[0, 0, 1, 1]]),
    lambda d: d["sheet_ohm"].update(Metal1=-0.11),
    lambda d: d["sheet_ohm"].pop("TopMetal2"),
    lambda d: d["cut_ohm"].update(Via2="9"),
    lambda d: d["rails"][0].update(port=[]),
    lambda d: d["rails"][0].update(port_layer="Via1"),
    lambda d: d["rails"][0]["rings"][0].update(points=[]),
    lambda d: d["rails"][0]["rings"][0].update(role="guard"),
    lambda d: d["rails"][0]["shapes"]["Metal1"].append([5, 5, 4, 6]),
    lambda d: d.pop("rails"),
])
def test_a_garbled_input_fails(change):
    data = json.loads(text("rings_bar.json"))
    change(data)
    with pytest.raises(RingError):
        rings.read(json.dumps(data))


def test_a_port_off_the_metal_fails():
    data = json.loads(text("rings_bar.json"))
    data["rails"][0]["port"] = [[200, 0, 201, 2]]
    with pytest.raises(RingError):
        rings.measure(rings.read(json.dumps(data)))


# KIT VALUES
def test_the_sheet_and_cut_values_come_from_the_itf():
    sheet, cut = rings.kit_values(text("rings_stack.itf"))
    assert sheet["Metal1"] == 0.1 and sheet["TopMetal2"] == 0.01
    assert cut["Via1"] == 10 and cut["TopVia2"] == 1.0
    # the contact to Activ, not to poly
    assert cut["Cont"] == 20.0


def test_an_itf_without_a_metal_fails():
    stack = "".join(line for line in text("rings_stack.itf").splitlines(True) if "Metal3 " not in line)
    with pytest.raises(RingError):
        rings.kit_values(stack)
