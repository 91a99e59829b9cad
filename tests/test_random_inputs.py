import pytest

import random_inputs

DECK = """.param lsb={2.0/1024}
.param vd0={0.37*lsb}
.param vd1={0.93+0.37*lsb}  vd2={-0.93+0.37*lsb}
.param vd3={0.66+0.37*lsb}  vd4={-0.66+0.37*lsb}
.param vd5={0.40+0.37*lsb}  vd6={-0.40+0.37*lsb}
.param vd7={0.13+0.37*lsb}  vd8={-0.13+0.37*lsb}
.include ../spice/ortolan_sar.spice
.lib /opt/kit/models.lib mos_tt
"""


def test_inputs_are_seeded_and_within_full_scale():
    first = random_inputs.held_inputs(3)
    assert first == random_inputs.held_inputs(3)
    assert first != random_inputs.held_inputs(4)
    assert len(first) == 8
    assert max(abs(value) for value in first) <= 1.0
    assert max(abs(value) for value in random_inputs.held_inputs(3, limit=0.5)) <= 0.5


def test_deck_takes_the_inputs_in_order():
    inputs = [0.5, -0.25, 0.125, -0.75, 0.0625, -0.9, 0.3, -0.1]
    text = random_inputs.deck_with(DECK, inputs, 2)
    assert ".param vd1={+0.5000+0.37*lsb}  vd2={-0.2500+0.37*lsb}" in text
    assert ".param vd7={+0.3000+0.37*lsb}  vd8={-0.1000+0.37*lsb}" in text
    assert "0.93+0.37" not in text
    assert ".param vd0={0.37*lsb}" in text
    assert ".include ../../spice/ortolan_sar.spice" in text
    assert ".lib /opt/kit/models.lib mos_tt" in text


def test_wrong_count_fails():
    with pytest.raises(ValueError):
        random_inputs.deck_with(DECK, [0.1] * 7, 1)


def test_deck_without_inputs_fails():
    garbled = "\n".join(line for line in DECK.splitlines() if "vd3" not in line)
    with pytest.raises(ValueError):
        random_inputs.deck_with(garbled, [0.1] * 8, 1)


def test_config_names_each_deck():
    text = random_inputs.config([("random_set1", "build/x/random_set1.sp"), ("random_set2", "build/x/random_set2.sp")])
    assert text.count("[[bench]]") == 2
    assert 'deck = "build/x/random_set2.sp"' in text
    assert 'include  = "signoff/ortolan.toml"' in text


def test_offsets_of_each_input():
    inputs = [0.5, -0.25, 1.0, -1.0, 0.1, -0.1, 0.3, -0.1]
    offsets = [0.37, 0.37, 0.0, 0.0, 0.37, 0.37, 0.37, 0.37]
    text = random_inputs.deck_with(DECK, inputs, 2, offsets)
    assert ".param vd3={+1.0000+0*lsb}  vd4={-1.0000+0*lsb}" in text
    assert ".param vd1={+0.5000+0.37*lsb}  vd2={-0.2500+0.37*lsb}" in text
    with pytest.raises(ValueError):
        random_inputs.deck_with(DECK, inputs, 2, offsets[:7])


def test_full_scale_deck_keeps_the_conversion_deck():
    import full_scale_deck
    text = full_scale_deck.full_scale_deck(DECK, 1)
    assert text.startswith("* full_scale.sp - written by scripts/full_scale_deck.py")
    assert ".param vd3={+0.6600+0.37*lsb}  vd4={+1.0000+0*lsb}" in text
    assert ".param vd5={-0.9300+0.37*lsb}  vd6={-1.0000+0*lsb}" in text
    assert ".param vd0={0.37*lsb}" in text
    assert ".include ../../spice" not in text
