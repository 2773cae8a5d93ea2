import pathlib

import pytest

from penny_gauge import model, pair
from penny_gauge.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
SCHEMATIC = ROOT / "build" / "schematic" / "comparator.spice"


def copied(lines):
    """Gate and size of each device in a noise copy."""
    _, devices = pair.subcircuit("\n".join(lines), pair.COPY)
    return sorted((device.gate, device.size()) for device in devices)


# CONNECTIVITY
def test_known_netlist_gives_its_pair_and_tail():
    positive, negative, tail, common = pair.find_pair((CASES / "pair_known.spice").read_text())
    assert [device.name for device in positive] == ["XB7"]
    assert [device.name for device in negative] == ["XB8"]
    assert [device.name for device in tail] == ["XT3"]
    assert common == "common"


def test_copy_carries_the_comparator_sizes():
    lines = pair.copy_lines((CASES / "pair_known.spice").read_text())
    pair_size = ("sky130_fd_pr__nfet_01v8", 20.0, 0.5, 1.0, 1.0, 1.0)
    tail_size = ("sky130_fd_pr__nfet_01v8", 1.0, 0.5, 1.0, 1.0, 1.0)
    assert copied(lines) == [("inn", pair_size), ("inp", pair_size), ("vdd", tail_size)]
    assert lines[0].split()[1:] == [pair.COPY, *pair.COPY_PORTS]


def test_reset_devices_on_ph1d_are_not_the_tail():
    _, _, tail, _ = pair.find_pair((CASES / "pair_known.spice").read_text())
    assert all(device.model.endswith("nfet_01v8") for device in tail)


# NETLISTS THAT MUST FAIL
@pytest.mark.parametrize("case", ["pair_wide_inp.spice", "pair_wide_inn.spice"])
def test_unequal_pair_fails(case):
    with pytest.raises(MeasureError, match="unequal"):
        pair.find_pair((CASES / case).read_text())


@pytest.mark.parametrize("case", ["pair_truncated.spice", "pair_no_tail.spice", "pair_garbled_width.spice",
                                  "empty.txt", "garbled_float.txt"])
def test_garbled_or_missing_comparator_fails(case):
    with pytest.raises(MeasureError):
        pair.copy_lines((CASES / case).read_text())


# NOISE DECK
def test_noise_deck_holds_no_hand_copy():
    text = (ROOT / "benches" / "model_comparator.sp").read_text()
    assert "fet_01v8" not in text
    assert any(line.split()[-1:] == [pair.COPY] for line in text.splitlines() if line.lower().startswith("x"))


def test_noise_deck_copies_the_netlist_it_is_given():
    deck = model.comparator_noise_deck("header.spice", CASES / "pair_known.spice")
    pair.check_copy((CASES / "pair_known.spice").read_text(), deck)
    assert copied(pair.copy_lines((CASES / "pair_known.spice").read_text())) == copied(deck.splitlines())


def test_copy_that_differs_from_the_comparator_fails():
    deck = model.comparator_noise_deck("header.spice", CASES / "pair_known.spice")
    netlist = (CASES / "pair_known.spice").read_text()
    for before, after in (("w=20", "w=16"), ("l=0.5 w=1 ", "l=0.15 w=1 ")):
        assert before in deck
        with pytest.raises(MeasureError, match="differs"):
            pair.check_copy(netlist, deck.replace(before, after, 1))
    with pytest.raises(MeasureError, match="differs"):
        pair.check_copy(netlist, deck.replace("w=20", "w=24"))


def test_schematic_noise_copy_matches_the_comparator():
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing: run make netlist first")
    deck = model.comparator_noise_deck("header.spice", SCHEMATIC)
    pair.check_copy(SCHEMATIC.read_text(), deck)
