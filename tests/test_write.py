"""C-element writes at ss, hot and cold."""

import pytest

from benches import drive, write
from ocelx.characterise import measure
from test_drive import VDD, canned

WRITES = {"ocx_c2_x1": 4, "ocx_c2r_x1": 10, "ocx_c3_x1": 6, "ocx_c2t_x1": 8, "ocx_gc2_x1": 6}

# Longest output ramp that still reaches 90 % by the end of its window
LATEST = (drive.WINDOW - drive.LEAD - drive.EDGE / 2) / (1 - drive.TOLERANCE)


@pytest.mark.parametrize("label", list(write.TEMPERATURES))
@pytest.mark.parametrize("name", write.CELLS)
def test_c_element_writes_at_ss(name, label):
    found = write.writes(name, label)
    assert len(found) == WRITES[name]
    assert all(0 < item.delay < drive.WINDOW for item in found)


@pytest.mark.parametrize("name", write.CELLS)
def test_output_that_does_not_switch_fails(name):
    with pytest.raises(measure.MeasureError):
        drive.edges(canned(name, stuck=True), name, VDD)


# The canned ramps of ocx_c2r_x1 overlap, because its reset steps switch Q in consecutive windows
SPACED = ("ocx_c2_x1", "ocx_c3_x1", "ocx_c2t_x1", "ocx_gc2_x1")


@pytest.mark.parametrize("name", SPACED)
def test_write_just_past_its_window_fails(name):
    with pytest.raises(measure.MeasureError):
        drive.edges(canned(name, ramp=LATEST * 1.001), name, VDD)


@pytest.mark.parametrize("name", SPACED)
def test_write_just_inside_its_window_passes(name):
    found = drive.edges(canned(name, ramp=LATEST * 0.999), name, VDD)
    assert len(found) == WRITES[name]


def test_cold_run_overrides_only_the_temperature():
    text = drive.deck("ocx_c2_x1", write.spice.corners()["ss"], write.TEMPERATURES["cold"])
    assert ".lib cornerMOShv.lib mos_ss\n.temp -40.0\n" in text
    assert "Vvdd vdd 0 3.0\n" in text
