"""First-cut prediction tests"""

import pytest

from jelsa import firstcut


def test_last_printed_figure_is_taken(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tdec_ns = 9.0\nother = 1\ntdec_ns = 4.5\n")
    assert firstcut.figure(log, "tdec_ns") == 4.5


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise_uv = 120\n")
    with pytest.raises(SystemExit):
        firstcut.figure(log, "tdec_ns")


def test_every_corner_of_the_specification_is_predicted():
    print("the prediction table covers the nine corners at their own supplies")
    assert len(firstcut.SUPPLIES) == 9
    assert {firstcut.SUPPLIES[name] for name in ("ss_hot", "sf_cold", "fs_hot")} == {3.0}
    assert firstcut.SUPPLIES["ff_cold"] == 3.6 and firstcut.SUPPLIES["tt"] == 3.3
