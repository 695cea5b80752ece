import pytest

from brunt_tools import model, sweep
from brunt_tools.wrdata import WaveformError, read_wrdata


# ECHOED ROWS
def test_echoed_rows_are_read():
    rows = model.echoed("noise\ncv 0.9 3.9e-11\ncv 1.2 3.95e-11\n", "cv", 2)
    assert rows.shape == (2, 2)
    assert rows[1, 1] == pytest.approx(3.95e-11)


@pytest.mark.parametrize("log", ["cv 0.9\n", "cv 0.9 x\n", "nothing here\n"])
def test_echoed_bad_rows_fail(log):
    with pytest.raises(model.ModelError):
        model.echoed(log, "cv", 2)


# NESTED SWEEP TABLE
def test_nested_sweep_is_read(tmp_path):
    path = tmp_path / "channel.txt"
    path.write_text("v-sweep VDS VGS ID\n0 0 1 0\n1 1 1 2\n0 0 2 0\n1 1 2 5\n")
    columns = read_wrdata(path, ["VDS", "VGS", "ID"], rising=False)
    assert list(columns["ID"]) == [0, 2, 0, 5]
    with pytest.raises(WaveformError):
        read_wrdata(path, ["VDS", "VGS", "ID"])


# MODEL CARD
def test_card_adds_drawn_metal(tmp_path):
    path = tmp_path / "card.spice"
    model.write_card({"dp_rs": 0.97, "cl_beta": 3.0}, path)
    text = path.read_text()
    assert "+ dp_rs={0.97 + rrail_dp + rstrap_vdd}" in text
    assert "+ cl_beta=3\n" in text
    assert "+ rpad={max(rpad_dp, rpad_dn)}" in text


# SWEEP TABLE
def test_sweep_table_garbled_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("mode,kv,gate_v,pad_v,status\nps,2,2.5x,3.9,within\n")
    with pytest.raises(model.ModelError):
        sweep.read(path)


def test_sweep_table_keeps_failed_points(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("mode,kv,gate_v,pad_v,status\nps,2,2.5,3.9,within\nps,8,,,failed: timestep too small\n")
    rows = sweep.read(path)
    assert rows[0]["pad_v"] == pytest.approx(3.9)
    assert rows[1]["status"].startswith("failed")
