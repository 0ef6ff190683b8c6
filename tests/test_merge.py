#-------------------------------------------------------------------------------
# test_merge.py   Parallel fingers of an extracted netlist merged into one device
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge

HEAD = [".subckt pair vdd vss a b g"]
END = [".ends pair"]


def fets(out):
    return [line for line in out if "fet" in line]


def test_two_fingers_sum_and_a_reversed_finger_keeps_its_sides():
    lines = HEAD + [
        "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=10 l=0.5",
        "X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=10 w=10 l=0.5",
        "C0 a vss 1e-15",
    ] + END
    out, before, after = merge.merge(lines)
    assert (before, after) == (2, 1)
    (fet,) = fets(out)
    # X1 is written source first, so its as and ps belong to the drain a
    assert fet == ("X0 a g vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 "
                   "ad=6 as=5 pd=14 ps=14")
    assert "C0 a vss 1e-15" in out
    assert out[-1] == ".ends pair"


def test_other_gate_length_or_bulk_stays_apart():
    lines = HEAD + [
        "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=0.5",
        "X1 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=1",
        "X2 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=0.5",
        "X3 a g vss vdd sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=0.5",
        "X4 a g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=10 l=0.5",
    ] + END
    out, before, after = merge.merge(lines)
    assert (before, after) == (5, 5)
    assert all("nf=1 " in fet for fet in fets(out))


def test_kilo_suffix_is_read():
    lines = HEAD + ["X0 a a a vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1.5k as=2 ps=2 w=1 l=1"] + END
    (fet,) = fets(merge.merge(lines)[0])
    assert "pd=1500 " in fet


@pytest.mark.parametrize("bad", [
    "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 w=10 l=0.5",
    "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=x w=10 l=0.5",
    "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=0.5 mult=2",
])
def test_garbled_transistor_fails(bad):
    with pytest.raises(ValueError):
        merge.merge(HEAD + [bad] + END)


def test_no_transistor_or_no_ends_fails():
    with pytest.raises(ValueError):
        merge.merge(HEAD + ["C0 a vss 1e-15"] + END)
    with pytest.raises(ValueError):
        merge.merge(HEAD + ["X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=0.5"])
