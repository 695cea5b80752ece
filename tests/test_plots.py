import os

import pytest

from brunt_tools import plots
from brunt_tools.wrdata import WaveformError

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.mark.parametrize("case", ["cap_bias_garbled.txt", "cap_bias_short.txt"])
def test_bad_cap_record_fails(case):
    with pytest.raises(WaveformError):
        plots.read_sweep(os.path.join(CASES, case), plots.CAP_BIAS)


def test_missing_record_fails(tmp_path):
    with pytest.raises(WaveformError):
        plots.record("cap_bias", runs=str(tmp_path))
