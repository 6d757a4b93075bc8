import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import run_logic as rl  # noqa: E402

CLOCK = """.subckt fradq_clock ck1g {ports} vddrx vss
{body}
.ends
.subckt fradq_read dq {parent_ports} vddrx vss
xclock ck1g {parent_nets} vddrx vss fradq_clock
.ends
"""
WRITE = """.subckt fradq_write dq {ports} vddrx vss
{body}
.ends
"""
INVERTED = "xrst_inv rst_n div_rst vddrx vss inv1 $ slice inverter\nxckdiv ck1g div_rst ck250 ck125 vddrx vss ckdiv"
DIRECT = "xckdiv ck1g rx_rst ck250 ck125\n+ vddrx vss ckdiv"


def netlist(clock_body, write_body, ports="rst_n rx_rst", parent_nets=None):
    parent_nets = parent_nets or ports
    return (CLOCK.format(ports=ports, body=clock_body, parent_ports=ports, parent_nets=parent_nets)
            + WRITE.format(ports=ports, body=write_body))


# KNOWN ANSWERS

def test_the_project_netlist_resets_its_dividers_from_rst_n():
    assert rl.divider_reset(rl.NETLIST.read_text()) == "rst_n"


def test_an_inverted_rst_n_and_a_direct_rx_rst_are_told_apart():
    assert rl.divider_reset(netlist(INVERTED, INVERTED)) == "rst_n"
    assert rl.divider_reset(netlist(DIRECT, DIRECT)) == "rx_rst"


def test_comments_are_not_read_as_instances():
    text = netlist("* xckdiv ck1g rx_rst ck250 ck125 vddrx vss ckdiv\n" + INVERTED, INVERTED)
    assert rl.divider_reset(text) == "rst_n"


# WIRINGS THE TESTBENCH CANNOT FOLLOW

@pytest.mark.parametrize("first, second", [(INVERTED, DIRECT), (DIRECT, INVERTED)])
def test_dividers_on_different_resets_fail(first, second):
    with pytest.raises(rl.NetlistError, match="different resets"):
        rl.divider_reset(netlist(first, second))


def test_rst_n_straight_into_the_active_high_reset_fails():
    direct_rst_n = "xckdiv ck1g rst_n ck250 ck125 vddrx vss ckdiv"
    with pytest.raises(rl.NetlistError, match="cannot connect"):
        rl.divider_reset(netlist(direct_rst_n, direct_rst_n))


def test_a_reset_from_an_inner_net_fails():
    inner = "xckdiv ck1g other ck250 ck125 vddrx vss ckdiv"
    with pytest.raises(rl.NetlistError, match="neither a port"):
        rl.divider_reset(netlist(inner, INVERTED))


def test_a_parent_that_passes_another_net_fails():
    with pytest.raises(rl.NetlistError, match="does not pass its own rst_n"):
        rl.divider_reset(netlist(INVERTED, INVERTED, parent_nets="tied_high rx_rst"))


# MISSING OR GARBLED NETLISTS

def test_a_level_without_a_divider_fails():
    with pytest.raises(rl.NetlistError, match="0 ckdiv instances"):
        rl.divider_reset(netlist("xother a b c d vddrx vss inv1", INVERTED))


def test_a_missing_level_fails():
    with pytest.raises(rl.NetlistError, match="no subcircuit fradq_write"):
        rl.divider_reset(CLOCK.format(ports="rst_n", body=INVERTED, parent_ports="rst_n", parent_nets="rst_n"))


def test_a_continuation_ahead_of_every_card_fails():
    with pytest.raises(rl.NetlistError, match="continuation"):
        rl.divider_reset("+ ck1g rx_rst\n" + netlist(INVERTED, INVERTED))


# RESET CASE FIGURES

def test_the_reset_case_figures_are_read_ahead_of_the_notes():
    line = " ck125_after_reset=126 trained=1 train_us=123.0 ck125_in_retrain=125 retrained=1 | ck125_in_retrain=3"
    assert rl.reset_figures(line) == {"reset_ck125_edges": 126, "retrain_ck125_edges": 125}


def test_a_missing_or_garbled_reset_figure_is_left_out():
    assert rl.reset_figures(" ck125_after_reset=0 state=0 rx_rst=1 | no CK125 edge for 2.0 us") == \
        {"reset_ck125_edges": 0}
    assert rl.reset_figures(" ck125_after_reset=12x ck125_in_retrain= ") == {}
    assert rl.reset_figures("") == {}
