import pytest

from cureg.study import strobe

SDC = """
create_generated_clock -name strobe -source [get_ports LOAD] -divide_by 1 -invert \\
  [get_pins u_filter_celem/Y]
set_clock_latency -source -early 0.0 [get_clocks strobe]
set_clock_latency -source -late 2.0 [get_clocks strobe]
"""
LOG = "Startpoint: LOAD\nfilter_delay rise 1.378020 fall 1.209800\n"

# rising and falling t-delta of cureg_tdly_1 at slow, tdelta bench in the CI run on 9cf047c
TDELTA_RISE_NS = 0.8755
TDELTA_FALL_NS = 0.8522


# STATED LATENCY

def test_latency_from_the_block_sdc():
    assert strobe.latency(strobe.SDC.read_text()) == (0.0, 2.0)


@pytest.mark.parametrize("text", [
    SDC.replace("-late 2.0", "-late two"),
    SDC.replace("set_clock_latency -source -late 2.0 [get_clocks strobe]\n", ""),
    SDC + "set_clock_latency -source -late 3.0 [get_clocks strobe]\n",
    SDC.replace("-early 0.0", "-early 2.5"),
    SDC.replace("-late 2.0", "-late nan"),
    ""])
def test_missing_or_garbled_latency(text):
    with pytest.raises(strobe.StrobeError):
        strobe.latency(text)


# OPENROAD LOG

def test_delays_from_the_log():
    assert strobe.read_delays(LOG) == (1.37802, 1.2098)


@pytest.mark.parametrize("text", [
    "", "filter_delay rise 1.3 fall\n", "filter_delay rise 1.3 fall x\n",
    "filter_delay rise -1.3 fall 1.2\n", "filter_delay rise inf fall 1.2\n", LOG + LOG])
def test_missing_or_garbled_log(text):
    with pytest.raises(strobe.StrobeError):
        strobe.read_delays(text)


# BOUND

@pytest.mark.parametrize("rise, fall", [(1.3005, 1.2), (1.2, 1.3005)])
def test_just_past_the_late_bound_in_both_orders(rise, fall):
    assert not strobe.spans(rise, fall, 0.0, 1.3)


@pytest.mark.parametrize("rise, fall", [(1.2995, 1.2), (1.2, 1.2995)])
def test_just_inside_the_late_bound_in_both_orders(rise, fall):
    assert strobe.spans(rise, fall, 0.0, 1.3)


@pytest.mark.parametrize("rise, fall", [(0.4995, 1.2), (1.2, 0.4995)])
def test_just_past_the_early_bound_in_both_orders(rise, fall):
    assert not strobe.spans(rise, fall, 0.5, 2.0)


def test_missing_database(tmp_path):
    with pytest.raises(strobe.StrobeError):
        strobe.measure(tmp_path / "6_final.odb", tmp_path / "6_final.spef")


# ROUTED BLOCK

def test_routed_filter_delay_against_the_delay_element():
    """Each output edge holds one t-delta of the opposite sense and a C-element, so it lies between
    that t-delta and twice it."""
    rise, fall = strobe.measure(strobe.RESULTS / "6_final.odb", strobe.RESULTS / "6_final.spef")
    assert TDELTA_FALL_NS < rise < 2 * TDELTA_FALL_NS
    assert TDELTA_RISE_NS < fall < 2 * TDELTA_RISE_NS
