import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge_fingers import NetlistError, merge  # noqa: E402

CASES = Path(__file__).parent / "cases"


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            found[words[0]] = (words[1:6], dict(w.split("=") for w in words[6:]))
    return found


def test_fingers_become_one_instance():
    out, before, after = merge((CASES / "fingers.spice").read_text().splitlines(True))
    assert (before, after) == (5, 4)
    found = devices(out)
    assert set(found) == {"X0", "X2", "X3", "X4"}
    nodes, params = found["X0"]
    assert nodes == ["out", "in", "vdd", "vdd", "sky130_fd_pr__pfet_01v8_hvt"]
    assert params["m"] == params["mult"] == "2"


def test_areas_follow_the_node_when_a_finger_is_reversed():
    out, _, _ = merge((CASES / "fingers.spice").read_text().splitlines(True))
    _, params = devices(out)["X0"]
    # out side: 0.7 and 0.7; vdd side: 0.9 and 1.1
    assert float(params["ad"]) == pytest.approx(0.7)
    assert float(params["as"]) == pytest.approx(1.0)
    assert float(params["pd"]) == pytest.approx(5.28)
    assert float(params["ps"]) == pytest.approx(6.8)


def test_other_gate_or_size_stays_apart():
    out, _, _ = merge((CASES / "fingers.spice").read_text().splitlines(True))
    found = devices(out)
    for name in ("X2", "X3", "X4"):
        assert "m" not in found[name][1]
    text = "".join(out)
    assert "X5 out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2" in text
    assert "C0 out vss 1.5f" in text


def test_existing_multiplier_is_kept():
    lines = [".subckt a d g s\n",
             "X0 d g s s sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4\n",
             "X1 d g s s sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4\n",
             ".ends a\n"]
    out, before, after = merge(lines)
    assert (before, after) == (2, 2)


def test_continuation_lines_are_joined():
    lines = [".subckt a d g s\n",
             "X0 d g s s sky130_fd_pr__nfet_01v8\n", "+ w=1 l=0.15 ad=0.2 as=0.2 pd=1 ps=1\n",
             "X1 s g d s sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.2 as=0.2 pd=1 ps=1\n",
             ".ends a\n"]
    out, before, after = merge(lines)
    assert (before, after) == (2, 1)


@pytest.mark.parametrize("line, message", [
    ("X0 d g s sky130_fd_pr__nfet_01v8\n", "fewer than four nodes"),
    ("X0 d g s s sky130_fd_pr__nfet_01v8 w=1 l\n", "without a value"),
    ("X0 d g s s sky130_fd_pr__nfet_01v8 w=1 ad=big\n", "not a number"),
])
def test_garbled_device_fails(line, message):
    with pytest.raises(NetlistError, match=message):
        merge([".subckt a d g s\n", line, ".ends a\n"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError, match="ends inside"):
        merge([".subckt a d g s\n", "X0 d g s s sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"])
