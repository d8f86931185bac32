"""The committed PRBS7 pattern is the generator's output and is a true PRBS7."""
from __future__ import annotations

from flintmux.char import prbs


def test_committed_file_equals_generator():
    assert prbs.CASE_FILE.read_text() == prbs.render(), \
        "tests/cases/prbs7.txt differs from the generator; run `python -m flintmux.char.prbs`"
    assert prbs.load() == prbs.prbs7()


def test_period_127_and_64_ones():
    bits = prbs.prbs7(3 * 127)
    one = bits[:127]
    assert len(prbs.load()) == 127
    assert sum(one) == 64
    assert bits[127:254] == one and bits[254:] == one
    # smallest period is 127 (127 is prime, so only period 1 could be shorter)
    assert min(p for p in range(1, 128) if all(bits[i] == bits[i + p] for i in range(254))) == 127


def test_lfsr_visits_every_nonzero_state_never_zero():
    states = [s for s, _ in prbs.lfsr_states(127)]
    assert 0 not in states
    assert sorted(states) == list(range(1, 128))


def test_known_start():
    # x^7+x^6+1 from all ones: six zeros come first (taps equal), then a one
    assert prbs.prbs7(8) == [0, 0, 0, 0, 0, 0, 1, 0]
