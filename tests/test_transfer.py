# ==============================================================================
# test_transfer.py : transfer resistances over a resistor network, against hand values
# ==============================================================================

import pytest

from copcolumnsizer.measure import transfer
from copcolumnsizer.measure.transfer import Resistor, TransferError


def network(*items):
    return [Resistor(f"R{index}", one, other, ohm) for index, (one, other, ohm) in enumerate(items)]


def test_series_pair_shares_the_first_resistor():
    # P -2- a -3- b: a unit current drawn at b raises a by 2 ohm, and b by 5
    found = transfer.transfer(network(("P", "a", 2.0), ("a", "b", 3.0)), ["P"], ["a", "b"])
    assert found[("a", "b")] == pytest.approx(2.0)
    assert found[("b", "a")] == pytest.approx(2.0)
    assert found[("b", "b")] == pytest.approx(5.0)
    assert transfer.shared(network(("P", "a", 2.0), ("a", "b", 3.0)), ["P"], {0: ["a"], 1: ["b"]}) == (
        pytest.approx(2.0), (0, 1))


def test_parallel_pair_shares_their_parallel_value():
    # P =(6 || 3)= a -1- b and a -4- c: b and c share 6 x 3 / 9 = 2 ohm
    items = network(("P", "a", 6.0), ("P", "a", 3.0), ("a", "b", 1.0), ("a", "c", 4.0))
    found = transfer.transfer(items, ["P"], ["b", "c"])
    assert found[("b", "c")] == pytest.approx(2.0)
    assert found[("c", "c")] == pytest.approx(6.0)


def test_bridge_against_its_hand_value():
    # P to x and y through 1 and 2, x and y to B through 3 and 4, 5 across x and y:
    # R = (R1 R2 (R3 + R4) + R3 R4 (R1 + R2) + R5 (R1 + R3)(R2 + R4)) / ((R1 + R2)(R3 + R4) + R5 (R1 + R2 + R3 + R4))
    #   = (14 + 36 + 120) / (21 + 50) = 170 / 71 ohm
    items = network(("P", "x", 1.0), ("P", "y", 2.0), ("x", "B", 3.0), ("y", "B", 4.0), ("x", "y", 5.0))
    assert transfer.transfer(items, ["P"], ["B"])[("B", "B")] == pytest.approx(170 / 71)
    assert transfer.driving(items, ["P"], {"B": ["B"]}) == {"B": pytest.approx(170 / 71)}


LADDER = network(("P", "t0", 1.0), ("t0", "t1", 0.5), ("t1", "t2", 0.5), ("t0", "n0", 9.0), ("t1", "n1", 9.0),
                 ("t2", "n2", 9.0), ("t2", "n2b", 20.0))


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_largest_pair_whatever_the_order_of_the_rows(order):
    # rows 1 and 2 share P-t0-t1, 1.5 ohm; rows 0 and 1 only P-t0, 1.0 ohm; row 2 has two nodes
    rows = {0: ["n0"], 1: ["n1"], 2: ["n2", "n2b"]}
    value, pair = transfer.shared(LADDER, ["P"], {row: rows[row] for row in order})
    assert value == pytest.approx(1.5)
    assert set(pair) == {1, 2}


def test_two_nodes_that_no_resistor_joins_fail():
    items = network(("P", "a", 1.0), ("Q", "b", 1.0))
    with pytest.raises(TransferError, match="no resistor joins the nodes a and b"):
        transfer.transfer(items, ["P", "Q"], ["a", "b"])


def test_a_node_that_reaches_no_held_node_fails():
    with pytest.raises(TransferError, match="reaches no held node"):
        transfer.transfer(network(("P", "a", 1.0), ("b", "c", 1.0)), ["P"], ["b"])


def test_a_missing_node_fails():
    with pytest.raises(TransferError, match="no resistor reaches the node z"):
        transfer.transfer(LADDER, ["P"], ["n0", "z"])
    with pytest.raises(TransferError, match="no resistor reaches the node Q"):
        transfer.transfer(LADDER, ["Q"], ["n0"])


@pytest.mark.parametrize("line", ["R1 a b", "R1 a b 2.5q", "R1 a b 0", "R1 a b -3", "R1 a b 2 extra", "R1 a b two"])
def test_a_garbled_resistor_line_fails(line):
    with pytest.raises(TransferError):
        transfer.resistor(line)


def test_values_with_a_suffix():
    assert transfer.resistor("Rw1 a b 1.5k").ohm == pytest.approx(1500)
    assert transfer.resistor("Rw1 a b 2meg").ohm == pytest.approx(2e6)
    assert transfer.resistor("Rw1 a b 12.5").ohm == pytest.approx(12.5)


def test_a_shared_figure_needs_two_groups():
    with pytest.raises(TransferError, match="at least two groups"):
        transfer.shared(LADDER, ["P"], {0: ["n0"]})


@pytest.mark.parametrize("members", [["n2", "n2b"], ["n2b", "n2"]])
def test_driving_resistance_takes_the_farther_node_in_either_order(members):
    # P-t0-t1-t2 is 2.0 ohm; n2 hangs 9 ohm further, n2b 20 ohm
    assert transfer.driving(LADDER, ["P"], {"row": members}) == {"row": pytest.approx(22.0)}
