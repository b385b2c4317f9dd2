import pytest

from benches import probe_filter

FILTER = """.subckt boclin_filter inp inn outp outn vcm iref code0 code1 code2 code3 code4 vdd vss
xint1 vg1p vg1n o1p o1n vcm cmc1 cmc1 ib1 vdd vss boclin_opamp
xint2 vg2p vg2n o2p o2n vcm cmc2 cmc2 ib2 vdd vss boclin_opamp
xint3 vg3p vg3n o3p o3n vcm cmc3 cmc3 ib3 vdd vss boclin_opamp
xint4 vg4p vg4n o4p o4n vcm cmc4 cmc4 ib4 vdd vss boclin_opamp
xint5 vg5p vg5n outp outn vcm cmc5 cmc5 ib5 vdd vss boclin_opamp
xr21p1 o1p r21p_1 vss sky130_fd_pr__res_high_po w={rw} l={r21_l}
xr21p2 r21p_1 r21p_2 vss sky130_fd_pr__res_high_po w={rw} l={r21_l}
xr21p3 r21p_2 vg2p vss sky130_fd_pr__res_high_po w={rw} l={r21_l}
.ends boclin_filter
"""


def test_ports_and_pins():
    text = probe_filter.probe(FILTER)
    header = text.splitlines()[0].split()
    assert header[1] == "boclin_filter_probed"
    assert header[2:15] == "inp inn outp outn vcm iref code0 code1 code2 code3 code4 vdd vss".split()
    assert header[15:21] == ["a1p", "a1n", "cmo1", "cmi1", "o1p", "o1n"]
    assert header[-4:] == ["a5p", "a5n", "cmo5", "cmi5"]
    assert "xint3 vg3p vg3n a3p a3n vcm cmo3 cmi3 ib3 vdd vss boclin_opamp" in text
    for line in FILTER.splitlines():
        if line.startswith("xr21p"):
            assert line in text.splitlines()
    assert text.rstrip().endswith(".ends boclin_filter_probed")


def test_missing_stage_fails():
    with pytest.raises(probe_filter.NetlistError):
        probe_filter.probe(FILTER.replace("xint4", "* xint4"))


def test_wrong_pin_count_fails():
    with pytest.raises(probe_filter.NetlistError):
        probe_filter.probe(FILTER.replace("cmc2 cmc2 ib2", "cmc2 ib2"))


def test_not_a_filter_fails():
    with pytest.raises(probe_filter.NetlistError):
        probe_filter.probe(".subckt other a b\n.ends other\n")
