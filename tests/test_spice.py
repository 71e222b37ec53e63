import re

import pytest

from cureg import spice
from cureg.rules import ROOT

LOG = """
Circuit: C-element truth table
y_00                =  1.199e+00
y_10 = 1.19
"""


def test_parse_reads_each_figure():
    assert spice.parse(LOG, ["y_00", "y_10"]) == {"y_00": 1.199, "y_10": 1.19}


@pytest.mark.parametrize("log, says", [
    (LOG, "no value for y_11"),
    (LOG + "y_11 = failed\n", "failed"),
    (LOG + " meas tran y_11 find v(y) at=1n failed!\n", "y_11 failed"),
    (LOG + "y_10 = 0.2\n", "twice"),
    (LOG + "y_11 = 1,2\n", "no value"),
])
def test_parse_refuses_a_missing_or_garbled_figure(log, says):
    with pytest.raises(spice.SpiceError, match=says):
        spice.parse(log, ["y_00", "y_10", "y_11"])


@pytest.mark.parametrize("line", [
    'doAnalyses: TRAN:  Timestep too small; time = 2.5e-08, timestep = 2.5e-23: trouble with node "vd#branch"',
    "tran simulation(s) aborted",
])
def test_a_transient_given_up_part_way_fails(line):
    with pytest.raises(spice.SpiceError, match=re.escape(line.split(":")[0])):
        spice.stopped(LOG + line + "\n")


def test_a_whole_transient_passes():
    spice.stopped(LOG + "No. of Data Rows : 1288\n")


# HOLD OF THE EXTRACTED C-ELEMENT
# signoff's logic check takes a floating Y as floating. The TFF also needs Y to keep its value
# while one input alone has moved, through the charge sharing with the stack's inner node.

@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_celem_holds_while_inputs_differ(corner, tmp_path):
    netlist = spice.extracted("cureg_celem_1")
    deck = spice.compose(ROOT / "benches" / "celem_truth.sp", corner, [netlist])
    y = spice.run(deck, tmp_path / corner, ["y_00", "y_10", "y_11", "y_01", "y_00b"])
    vdd = spice.CORNERS[corner]["vdd"]
    high, low = 0.9 * vdd, 0.1 * vdd
    assert y["y_00"] > high
    assert y["y_10"] > high      # A alone moved, Y holds
    assert y["y_11"] < low
    assert y["y_01"] < low       # B alone held, Y holds
    assert y["y_00b"] > high
