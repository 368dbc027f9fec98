# ============================================================================
# test_simnet.py  Merging of the extracted netlist's parallel fingers
# ============================================================================
import pytest

from cruvet import simnet

NFET = "sky130_fd_pr__nfet_01v8"


def netlist(*body):
    return [".subckt cell a b c avss", *body, ".ends"]


def transistors(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_fingers_become_one_instance_with_m_and_mult():
    lines, counts = simnet.merge(netlist(
        f"X0 a b c avss {NFET} ad=1 pd=4 as=2 ps=6 w=2 l=1",
        f"X1 a b c avss {NFET} ad=3 pd=8 as=2 ps=6 w=2 l=1",
        "C0 a avss 1.5f"))
    assert counts == (2, 1, 0)
    (merged,) = transistors(lines)
    assert merged[:6] == ["X0", "a", "b", "c", "avss", NFET]
    assert "m=2" in merged and "mult=2" in merged
    assert "ad=2" in merged and "pd=6" in merged
    assert "C0 a avss 1.5f" in lines


def test_swapped_finger_joins_with_its_junctions_swapped():
    lines, counts = simnet.merge(netlist(
        f"X0 a b c avss {NFET} ad=1 pd=4 as=3 ps=8 w=2 l=1",
        f"X1 c b a avss {NFET} ad=3 pd=8 as=1 ps=4 w=2 l=1"))
    assert counts == (2, 1, 0)
    (merged,) = transistors(lines)
    assert "ad=1" in merged and "as=3" in merged


def test_different_sizes_or_gates_stay_apart():
    lines, counts = simnet.merge(netlist(
        f"X0 a b c avss {NFET} w=2 l=1",
        f"X1 a b c avss {NFET} w=2 l=2",
        f"X2 a c b avss {NFET} w=2 l=1"))
    assert counts == (3, 3, 0)
    assert not any("m=" in " ".join(words) for words in transistors(lines))


def test_shorted_dummy_is_dropped():
    lines, counts = simnet.merge(netlist(f"X0 avss avss avss avss {NFET} w=2 l=1"))
    assert counts == (1, 0, 1)
    assert not transistors(lines)


@pytest.mark.parametrize("body", [
    f"X0 a b c avss {NFET} w=2 l=1 nf=2",
    f"X0 a b c avss {NFET} w=2",
    f"X0 a b c avss {NFET} w=2 l=1 bad",
    "+ w=2",
])
def test_unhandled_lines_fail(body):
    with pytest.raises(simnet.NetlistError):
        simnet.merge(netlist(body))


def test_transistor_outside_a_subcircuit_fails():
    with pytest.raises(simnet.NetlistError):
        simnet.merge([f"X0 a b c avss {NFET} w=2 l=1"])


def test_main_fails_without_transistors(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell a avss\nC0 a avss 1f\n.ends\n")
    assert simnet.main([str(source), str(tmp_path / "out.spice")]) == 1


def test_fingers_with_and_without_junctions_stay_apart():
    lines, counts = simnet.merge(netlist(
        f"X0 a b c avss {NFET} ad=1 pd=4 as=2 ps=6 w=2 l=1",
        f"X1 a b c avss {NFET} w=2 l=1"))
    assert counts == (2, 2, 0)


RES = "sky130_fd_pr__res_high_po_0p35"


def resistors(lines):
    return [line.split() for line in lines if line.split() and line.split()[0].startswith("X")
            and RES in line]


def test_series_segments_join_and_their_capacitance_splits():
    lines, joins = simnet.chain(netlist(
        f"X0 a n1 avss {RES} l=107",
        f"X1 b n1 avss {RES} l=107",
        "C0 n1 avss 2f",
        "C1 n1 a 1f"))
    assert joins == 1
    (joined,) = resistors(lines)
    assert joined[1:3] == ["a", "b"] and "l=214" in joined
    caps = [line.split() for line in lines if line.startswith("C")]
    assert sum(float(c[3]) for c in caps) == pytest.approx(2e-15 + 0.5e-15)
    assert all("n1" not in c for c in caps)


def test_port_or_device_on_a_joint_keeps_it():
    lines, joins = simnet.chain(netlist(
        f"X0 a c avss {RES} l=107",
        f"X1 c b avss {RES} l=107",
        f"X2 a n1 avss {RES} l=107",
        f"X3 n1 b avss {RES} l=107",
        f"X4 n1 a b avss {NFET} w=1 l=1"))
    assert joins == 0
    assert len(resistors(lines)) == 4


def test_shorted_resistor_is_dropped():
    lines, _ = simnet.chain(netlist(f"X0 avss avss avss {RES} l=107"))
    assert resistors(lines) == []


def test_unparsed_capacitance_fails():
    with pytest.raises(simnet.NetlistError):
        simnet.chain(netlist(f"X0 a n1 avss {RES} l=1", f"X1 n1 b avss {RES} l=1", "C0 n1 a 2q"))
