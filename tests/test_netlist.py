# ============================================================================
# test_netlist.py  subcircuit walk on known and garbled netlists
# ============================================================================

from pathlib import Path

import pytest

from cometshift.netlist import NetlistError, hbt_nodes, subcircuits

CASES = Path(__file__).parent / "cases"
TOP_NETS = ["rfp", "rfn", "op", "on", "vcc", "0"]


def two_level():
    return [(CASES / "two_level.sp").read_text()]


# ---------------------------------------------------------------- known answer

def test_subcircuit_ports():
    cells = subcircuits(two_level())
    assert sorted(cells) == ["pair", "stage", "top"]
    assert cells["pair"][0] == ["in_p", "in_n", "out_p", "out_n", "tail", "gnd"]
    assert cells["top"][1][1] == ["xs2", "m_p", "m_n", "out_p", "out_n", "vcc", "gnd", "stage"]


def test_hbts_flattened_through_two_levels():
    found = hbt_nodes(two_level(), top="top", instance="xdut", ports=TOP_NETS)
    assert found == [
        ("xdut.xs1.xp.xq1", "xdut.m_p", "xdut.xs1.t"),
        ("xdut.xs1.xp.xq2", "xdut.m_n", "xdut.xs1.t"),
        ("xdut.xs1.xqt", "xdut.xs1.t", "0"),
        ("xdut.xs2.xp.xq1", "op", "xdut.xs2.t"),
        ("xdut.xs2.xp.xq2", "on", "xdut.xs2.t"),
        ("xdut.xs2.xqt", "xdut.xs2.t", "0"),
    ]


def test_top_ports_default_to_own_names():
    found = hbt_nodes(two_level(), top="stage", instance="x1")
    assert found[0] == ("x1.xp.xq1", "y_p", "x1.t")


# ---------------------------------------------------------------- garbled

def garbled(old, new):
    text = two_level()[0]
    assert old in text
    return [text.replace(old, new)]


def test_undefined_subcircuit_raises():
    texts = garbled("t gnd pair", "t gnd pear")
    with pytest.raises(NetlistError, match="pear, which is not defined"):
        hbt_nodes(texts, top="top", ports=TOP_NETS)


def test_missing_ends_raises():
    with pytest.raises(NetlistError, match="stage has no .ends|opens inside stage"):
        subcircuits(garbled(".ends stage", ""))


def test_unterminated_last_subcircuit_raises():
    with pytest.raises(NetlistError, match="top has no .ends"):
        subcircuits(garbled(".ends top", ""))


def test_missing_top_raises():
    with pytest.raises(NetlistError, match="top cell comet_shift is not defined"):
        hbt_nodes(two_level(), ports=TOP_NETS)


def test_port_count_mismatch_raises():
    texts = garbled("xs2 m_p m_n out_p out_n\n+ vcc gnd stage", "xs2 m_p m_n out_p out_n vcc stage")
    with pytest.raises(NetlistError, match="5 nodes for the 6 ports of stage"):
        hbt_nodes(texts, top="top", ports=TOP_NETS)


def test_top_net_count_mismatch_raises():
    with pytest.raises(NetlistError, match="5 nets given for the 6 ports of top"):
        hbt_nodes(two_level(), top="top", ports=TOP_NETS[:5])


# ---------------------------------------------------------------- repeated cells

def test_same_cell_twice_is_kept_once():
    text = two_level()[0]
    cells = subcircuits([text, text])
    assert sorted(cells) == ["pair", "stage", "top"]
    assert len(cells["top"][1]) == 2
    assert hbt_nodes([text, text], top="top", ports=TOP_NETS) == hbt_nodes([text], top="top", ports=TOP_NETS)


def test_cell_redefined_differently_raises():
    text = two_level()[0]
    with pytest.raises(NetlistError, match="pair is defined twice, differently"):
        subcircuits([text, garbled("t gnd pair", "t gnd pair")[0].replace("xq2", "xq9")])
