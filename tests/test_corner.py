import pytest

from dunstrobe.corner import Corner


def test_locked_corner_keeps_its_table(tmp_path):
    corner = Corner("ss", folder=tmp_path)
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 0.665, 100.0)
    assert corner.params["rscale"] == "1.15"


def test_crossed_corners_move_only_what_they_name(tmp_path):
    cold = Corner("ss_cold", folder=tmp_path)
    assert (cold.process, cold.vdd, cold.temp, cold.params["rscale"]) == ("ss", 0.665, 0.0, "1.15")
    hot = Corner("ff_hot_low", folder=tmp_path)
    assert (hot.process, hot.vdd, hot.temp, hot.params["cscale"]) == ("ff", 0.665, 100.0, "0.85")
    low = Corner("ss_passives_low", folder=tmp_path)
    assert (low.temp, low.params["rscale"], low.params["cscale"]) == (100.0, "0.85", "0.85")
    high = Corner("ff_passives_high", folder=tmp_path)
    assert (high.vdd, high.params["rscale"]) == (0.735, "1.15")
    assert ".temp 0" in high.header and "7nm_FF.pm" in high.header


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ValueError):
        Corner("nokit", folder=tmp_path)
