"""Copies of a MOS line put on the offsets wrapper for mismatch runs"""

import pytest

from qvco import measure
from qvco.decks import separate_copy_offsets

SLICE = "X1 vtune g1in vtune vss sg13_lv_nmos w=4e-06 ad=0 as=0 pd=0 ps=0 ng=4 m=16 rfmode=1 l=0.18u pre_layout=0"
SINGLE = "X3 s0ip gb0 s0in vss sg13_lv_nmos w=1.6e-05 ad=3.04e-12 as=3.64e-12 pd=1.904e-05 ps=2.364e-05 ng=8 m=1 rfmode=1 l=0.13u pre_layout=0"
HBT = "X1422 i_p bsip ti_sw vss npn13G2 Nx=1 selft=0"


def test_copies_go_on_the_wrapper():
    text, count = separate_copy_offsets("\n".join([SLICE, SINGLE, HBT]))
    lines = text.splitlines()
    assert count == 1
    assert lines[0].split()[:6] == ["X1", "vtune", "g1in", "vtune", "vss", "mos_copies"]
    assert "copies=16" in lines[0].split() and not any(word.startswith("m=") for word in lines[0].split())
    assert "rfmode=1" in lines[0].split() and "l=0.18u" in lines[0].split()
    assert lines[1] == SINGLE and lines[2] == HBT


def test_unknown_parameter_on_copies_fails():
    with pytest.raises(measure.MeasureError):
        separate_copy_offsets(SLICE + " trise=5")
