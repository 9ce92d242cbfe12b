"""C-element writes at ss, hot and cold."""

import pytest

from benches import drive, write
from ocelx.characterise import measure
from test_drive import VDD, canned

WRITES = {"ocx_c2_x1": 4, "ocx_c2r_x1": 10}

# Longest output ramp that still reaches 90 % by the end of its window
LATEST = (drive.WINDOW - drive.LEAD - drive.EDGE / 2) / (1 - drive.TOLERANCE)


@pytest.mark.parametrize("label", list(write.TEMPERATURES))
@pytest.mark.parametrize("name", write.CELLS)
def test_c_element_writes_at_ss(name, label):
    found = write.writes(name, label)
    assert len(found) == WRITES[name]
    assert all(0 < item.delay < drive.WINDOW for item in found)


def test_output_that_does_not_switch_fails():
    with pytest.raises(measure.MeasureError):
        drive.edges(canned("ocx_c2_x1", stuck=True), "ocx_c2_x1", VDD)


def test_write_just_past_its_window_fails():
    with pytest.raises(measure.MeasureError):
        drive.edges(canned("ocx_c2_x1", ramp=LATEST * 1.001), "ocx_c2_x1", VDD)


def test_write_just_inside_its_window_passes():
    found = drive.edges(canned("ocx_c2_x1", ramp=LATEST * 0.999), "ocx_c2_x1", VDD)
    assert len(found) == WRITES["ocx_c2_x1"]


def test_cold_run_overrides_only_the_temperature():
    text = drive.deck("ocx_c2_x1", write.spice.corners()["ss"], write.TEMPERATURES["cold"])
    assert ".lib cornerMOShv.lib mos_ss\n.temp -40.0\n" in text
    assert "Vvdd vdd 0 3.0\n" in text
