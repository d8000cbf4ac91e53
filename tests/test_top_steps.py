"""Top bench step-time tests."""

import pytest

from benches.top_post import DECK, deck_times


def test_times_from_the_deck():
    # Read the committed deck, whose steps are 10 us apart from 30 us and whose run ends at 80 us
    steps, stop = deck_times(DECK.read_text())
    print("steps:", steps, "stop:", stop)
    assert steps == pytest.approx([30e-6, 40e-6, 50e-6, 60e-6, 70e-6])
    assert stop == pytest.approx(80e-6)


def test_times_in_the_written_order():
    # Keep the order of the names, not of the line
    steps, stop = deck_times(".param step2=2u step1=1u step3=3u step5=5u step4=400n\ntran 1n 6u\n")
    assert steps == pytest.approx([1e-6, 2e-6, 3e-6, 4e-7, 5e-6])
    assert stop == pytest.approx(6e-6)


def test_missing_step_fails():
    with pytest.raises(ValueError, match="not"):
        deck_times(".param step1=1u step2=2u step3=3u step4=4u\ntran 1n 6u\n")


def test_missing_lines_fail():
    with pytest.raises(ValueError, match="no .\.param step1"):
        deck_times("tran 1n 6u\n")
    with pytest.raises(ValueError, match="no tran line"):
        deck_times(".param step1=1u step2=2u step3=3u step4=4u step5=5u\n")


def test_garbled_time_fails():
    with pytest.raises(ValueError, match="not a time"):
        deck_times(".param step1=1x step2=2u step3=3u step4=4u step5=5u\ntran 1n 6u\n")
