"""ngspice log check tests"""

import pytest

from measure import CosimLoadError, check_cosim_loaded
from tests.conftest import CASES


def test_log_without_logic_fails():
    print("checking a calibration log from a run with an unloadable library")
    with pytest.raises(CosimLoadError) as error:
        check_cosim_loaded((CASES / "cosim_not_loaded.log").read_text())
    assert "/tmp/hb_fake/build/cosim/hortune_sar_cosim.so" in str(error.value)
    assert "make build" in str(error.value)


def test_log_with_logic_passes():
    print("checking a calibration log from a run with the library loaded")
    check_cosim_loaded((CASES / "cosim_loaded.log").read_text())
