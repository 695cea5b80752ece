import os

import pytest

from brunt_tools import hbm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_good_arguments():
    assert hbm.parse("ND", "slow", "2") == ("nd", "slow", 2.0)


@pytest.mark.parametrize("mode, corner, kv", [
    ("PTP", "slow", "2"),
    ("ND", "nokit", "2"),
    ("ND", "slow", "two"),
    ("ND", "slow", "-2"),
    ("ND", "slow", "0"),
])
def test_bad_arguments_fail(mode, corner, kv):
    with pytest.raises(ValueError):
        hbm.parse(mode, corner, kv)


def test_bad_arguments_write_nothing(tmp_path, capsys):
    before = set(os.listdir("build")) if os.path.isdir("build") else set()
    assert hbm.main(["ND", "nokit", "2"]) == 2
    after = set(os.listdir("build")) if os.path.isdir("build") else set()
    assert before == after
    assert "CORNER" in capsys.readouterr().err
