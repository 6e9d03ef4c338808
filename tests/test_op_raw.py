"""benches/korvane_meas.py read_op_raw and nodeset_lines: the operating point that the trim
bench's transients start from (benches/trim.py op_guess).

tests/cases/op_raw_good.txt is an ngspice ASCII raw file of a known divider (1 V, 1k over 2k,
then 1k over 1k): v(a) = 1, v(b) = 0.5, v(c) = 0.25, i(v1) = -0.5 mA."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import korvane_meas as km  # noqa: E402

GOOD = os.path.join(HERE, "cases", "op_raw_good.txt")


def test_known_divider():
    v = km.read_op_raw(GOOD)
    assert v == {"a": 1.0, "b": 0.5, "c": 0.25}     # the branch current is not a node


def _garbled(tmp_path, old, new):
    text = open(GOOD).read()
    assert old in text
    path = tmp_path / "raw.txt"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old,new", [
    ("No. Points: 1", "No. Points: 2"),            # not an operating point
    ("No. Variables: 4", "No. Variables: 5"),      # count differs from the list
    ("\t5.000000000000000e-01", "\tnan"),           # not finite
    ("\t5.000000000000000e-01", "\t5.0e-01x"),      # does not parse
    ("\t2.500000000000000e-01\n", ""),              # a value missing
    ("\t1\tv(b)\tvoltage", "\t1\tv(b)"),            # a variable line short
])
def test_garbled_raw_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        km.read_op_raw(_garbled(tmp_path, old, new))


def test_missing_and_empty_fail(tmp_path):
    with pytest.raises(ValueError):
        km.read_op_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(ValueError):
        km.read_op_raw(tmp_path / "empty.raw")


def test_nodeset_lines_skip_and_continue():
    volts = {"a": 1.0, "xsen.bp": -400.0, "x1.m1#dbody": 0.1, "b": 0.5, "c": 0.25}
    text = km.nodeset_lines(volts, skip=("xsen.",), per_line=2)
    assert text == ".nodeset v(a)=1 v(b)=0.5\n+ v(c)=0.25\n"
    with pytest.raises(ValueError):
        km.nodeset_lines({"xsen.bp": 1.0}, skip=("xsen.",))


SETS = {"extracted": ["x.op_a", "x.op_b"], "schematic": ["x.op.a", "x.op.b"]}


def test_tc_sets_attached_picks_the_live_set():
    volts = {"x.op_a": 0.5, "x.op_b": 0.65, "x.op.a": 0.0, "x.op.b": 0.0}
    assert km.tc_sets_attached(volts, SETS) == "extracted"
    volts = {"x.op.a": 0.5, "x.op.b": 0.65, "x.op_a": 0.0}      # one idle node absent
    assert km.tc_sets_attached(volts, SETS) == "schematic"


@pytest.mark.parametrize("volts", [
    {"x.op_a": 0.0, "x.op_b": 0.0, "x.op.a": 0.0, "x.op.b": 0.0},       # neither attached
    {"x.op_a": 0.5, "x.op_b": 0.6, "x.op.a": 0.5, "x.op.b": 0.6},       # both attached
    {"x.op_a": 0.5, "x.op_b": 0.0, "x.op.a": 0.0, "x.op.b": 0.0},       # partly attached
    {},                                                                  # nothing at all
])
def test_tc_sets_attached_refuses(volts):
    with pytest.raises(ValueError):
        km.tc_sets_attached(volts, SETS)
