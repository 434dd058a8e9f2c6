import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from merge_fingers import merge, number  # noqa: E402


def test_numbers_with_scale_suffixes():
    assert number("1.02436k") == pytest.approx(1024.36)
    assert number("157.6824") == pytest.approx(157.6824)
    assert number("2.5e-1") == pytest.approx(0.25)
    assert number("3meg") == pytest.approx(3e6)
    assert number("20f") == pytest.approx(2e-14)


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        number("1.2.3")
    with pytest.raises(ValueError):
        number("k")


def test_fingers_merge_with_a_large_perimeter():
    lines = [
        "X1 vdd qb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1512 pd=1.56 as=157.6824 ps=1.02436k w=0.42 l=0.15\n",
        "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15\n",
        "X3 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15\n",
    ]
    out = merge(lines)
    assert len(out) == 2
    assert "ps=" in out[0] and "m=" not in out[0]
    assert "m=2 mult=2" in out[1]
    # the two fingers' areas are summed per net and shared out again
    assert "ad=0.4" in out[1] and "as=0.4" in out[1]
