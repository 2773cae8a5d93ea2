import pathlib

import pytest

from penny_gauge import deck

CASES = pathlib.Path(__file__).parent / "cases"
SMALL = CASES / "small_deck.sp"


def param(text, name):
    values = [line.split("=", 1)[1] for line in text.splitlines() if line.startswith(f".param {name}=")]
    assert len(values) == 1, f"{name} is set {len(values)} times"
    return values[0]


def test_mismatch_is_off_without_a_seed():
    text = deck.compose(SMALL, "tt")
    assert param(text, "MC_MM_SWITCH") == "0"


def test_a_seed_turns_mismatch_on():
    text = deck.compose(SMALL, "tt", seed=7)
    assert param(text, "MC_MM_SWITCH") == "1"
    assert ".option seed=7" in text.splitlines()


def test_two_seeds_give_two_decks():
    assert deck.compose(SMALL, "ss", seed=3) != deck.compose(SMALL, "ss", seed=4)


def test_seed_below_one_fails():
    with pytest.raises(SystemExit):
        deck.compose(SMALL, "tt", seed=0)


def test_corner_passives_by_default():
    ss = deck.compose(SMALL, "ss")
    ff = deck.compose(SMALL, "ff")
    assert "parameters_res_high.spice" in ss and "res_high__cap_high.spice" in ss
    assert "parameters_res_low.spice" in ff and "res_low__cap_low.spice" in ff


def test_passive_levels_apart_from_the_process():
    text = deck.compose(SMALL, "ff", res="typical", cap="high")
    assert "parameters_fet_ff.spice" in text
    assert "parameters_res_nom.spice" in text and "parameters_cap_high.spice" in text
    assert "res_typical__cap_high.spice" in text
    assert "parameters_res_low.spice" not in text


def test_ss_with_passives_low():
    text = deck.compose(SMALL, "ss", vdd=1.62, temp=-40, res="low", cap="low")
    assert "parameters_fet_ss.spice" in text and "res_low__cap_low.spice" in text
    assert ".temp -40" in text.splitlines() and param(text, "vdd") == "1.62"


def test_unknown_passive_level_fails():
    with pytest.raises(SystemExit):
        deck.compose(SMALL, "tt", res="hot")


def test_seeded_deck_gets_the_sign_off_mode_and_loses_it_again(tmp_path):
    output = tmp_path / "run.sp"
    deck.main([str(SMALL), "--corner", "tt", "--seed", "2", "-o", str(output)])
    assert (tmp_path / ".spiceinit").read_text() == deck.SPICEINIT
    deck.main([str(SMALL), "--corner", "tt", "-o", str(output)])
    assert not (tmp_path / ".spiceinit").exists()


def test_an_own_spiceinit_is_kept(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngdebug\n")
    deck.main([str(SMALL), "--corner", "tt", "-o", str(tmp_path / "run.sp")])
    assert (tmp_path / ".spiceinit").read_text() == "set ngdebug\n"


def test_a_run_at_its_corner_keeps_the_corner_conditions():
    assert "corner_conditions" not in deck.compose(SMALL, "ss", vdd=1.62, temp=-40, res="high", cap="high")
    assert "corner_conditions" not in deck.compose(SMALL, "tt", vdd=1.8, temp=27)


@pytest.mark.parametrize("change", [{"vdd": 1.62}, {"temp": 27}, {"res": "typical"}, {"cap": "high"}])
def test_any_other_condition_is_marked(change):
    assert ".param corner_conditions=0" in deck.compose(SMALL, "ff", **change).splitlines()
