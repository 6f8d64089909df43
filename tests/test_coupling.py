import pytest

from isecop import coupling

NETLIST = """* extracted
Cw0 BUS OUT0 3.4e-16
Cw1 OUT1 OUT0 2f
Cw2 OUT0 OUT1 0.5f
Cw3 OUT1 VSS 10f
Cw4 VBP OUT3 1e-15
C5 OUT2 xa0_r 0.1f
"""


def test_pairs_are_summed_in_both_orders_and_grounds_dropped():
    pairs = coupling.couplings(NETLIST)
    assert pairs[("OUT0", "OUT1")] == pytest.approx(2.5)
    assert pairs[("BUS", "OUT0")] == pytest.approx(0.34)
    assert pairs[("OUT3", "VBP")] == pytest.approx(1.0)
    assert not any("VSS" in key for key in pairs)


def test_table_gives_every_track_pair_with_zero_where_none_was_extracted():
    rows = {(first, second): value for first, second, value in coupling.track_table(coupling.couplings(NETLIST))}
    assert len(rows) == 15
    assert rows[("OUT0", "OUT1")] == pytest.approx(2.5)
    assert rows[("OUT0", "OUT3")] == 0.0


def test_a_track_without_any_coupling_fails():
    with pytest.raises(ValueError, match="OUT2"):
        coupling.track_table(coupling.couplings("C1 BUS OUT0 1f\nC2 OUT1 VBP 1f\nC3 OUT3 BUS 1f\n"))


@pytest.mark.parametrize("text", ["C1 BUS OUT0 lots\n", "C1 BUS OUT0\n", "R1 BUS OUT0 1k\n"])
def test_garbled_or_empty_netlist_fails(text):
    with pytest.raises(ValueError):
        coupling.track_table(coupling.couplings(text))
