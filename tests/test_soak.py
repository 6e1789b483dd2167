# ==============================================================================
# test_soak.py              Soak figures from synthetic traces
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("soak", ROOT / "benches" / "soak.py")
soak = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(soak)

SUPPLY = 1.2
T = soak.TCLK


def ramp(time, start, low, high, width=0.5e-9):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def record(bits, delays=None, stuck=None):
    """Traces of a soak whose bit k is read in the DAC window of clock first + k."""
    first = soak.LEAD + 1
    clocks = first + len(bits) + 1
    time = np.arange(0, clocks * T, 0.05e-9)
    phase = time % T
    clock = np.where((phase > 1e-9) & (phase < 70e-9), SUPPLY, 0.0)
    select = np.where((phase > 78e-9) & (phase < 152e-9), SUPPLY, 0.0)
    bs = np.zeros_like(time)
    level = 0.0
    for k, bit in enumerate(bits):
        edge = (first + k) * T + 1e-9
        delay = delays[k] if delays else 2e-9
        target = SUPPLY * bit
        bs = np.where(time >= edge, ramp(time, edge + delay - 0.25e-9, level, target), bs)
        level = target
    if stuck is not None:
        window = (time > (first + stuck) * T + 90e-9) & (time < (first + stuck) * T + 100e-9)
        bs = np.where(window, SUPPLY / 2, bs)
    return time, bs, SUPPLY - bs, clock, select


def test_right_decisions_count_nothing():
    differences = np.array([2e-3, -5e-3, 3e-3, -1e-3])
    figures = soak.judge(*record([1, 0, 1, 0]), SUPPLY, differences)
    assert figures["wrong_decisions"] == 0 and figures["unsettled_outputs"] == 0
    assert figures["decisions"] == 4


def test_wrong_sign_counts_from_1_mv():
    differences = np.array([2e-3, -5e-3, 0.5e-3, -1e-3])
    figures = soak.judge(*record([0, 0, 0, 1]), SUPPLY, differences)
    assert figures["wrong_decisions"] == 2


def test_output_between_the_rails_is_unsettled():
    figures = soak.judge(*record([1, 0, 1], stuck=1), SUPPLY, np.array([2e-3, -2e-3, 2e-3]))
    assert figures["unsettled_outputs"] == 1


@pytest.mark.parametrize("delays", [[2e-9, 3.5e-9, 2e-9], [3.5e-9, 2e-9, 2e-9]])
def test_decision_time_is_the_worst(delays):
    figures = soak.judge(*record([1, 0, 1], delays=delays), SUPPLY, np.array([2e-3, -2e-3, 2e-3]))
    # bs reaches 90 % 0.2 ns after its midpoint, and clk crosses half the supply at 1.025 ns.
    assert figures["decision_time_ns"] == pytest.approx(3.5 + 0.2 - 0.025, abs=0.01)


def test_missing_window_fails():
    time, bs, bsb, clock, select = record([1, 0])
    with pytest.raises(ValueError, match="no DAC window"):
        soak.judge(time, bs, bsb, clock, select, SUPPLY, np.array([2e-3, -2e-3, 2e-3, 2e-3]))


def test_unchanging_output_fails():
    time, bs, bsb, clock, select = record([1, 1])
    with pytest.raises(ValueError, match="never changed"):
        soak.judge(time, np.zeros_like(bs), bsb, clock, select, SUPPLY, np.array([-2e-3, -2e-3]))


def test_garbled_trace_fails(tmp_path):
    (tmp_path / "soak.txt").write_text("0 1 0 1\n1e-9 1 1e-9 1\n")
    with pytest.raises(ValueError, match="columns"):
        soak.read(tmp_path / "soak.txt")
    with pytest.raises(ValueError, match="no trace"):
        soak.read(tmp_path / "absent.txt")


def test_lead_in_edges_are_not_timed():
    time, bs, bsb, clock, select = record([1, 0, 1])
    # a slow edge in the lead-in, where the operating point leaves the latch balanced
    lead = time < soak.LEAD * T
    bs = np.where(lead, SUPPLY * np.clip(time / (soak.LEAD * T), 0, 1), bs)
    figures = soak.judge(time, bs, bsb, clock, select, SUPPLY, np.array([2e-3, -2e-3, 2e-3]))
    assert figures["decision_time_ns"] < 5


# ------------------------------------------------------------------------------
# Sequence pattern
# ------------------------------------------------------------------------------

pattern = soak.soak_pattern
SEQUENCES = soak.PATTERNS["sequences"]


def test_sequences_alternate_large_and_small():
    values = pattern.sequences(SEQUENCES, 400)
    large, small = np.abs(values[0::2]), np.abs(values[1::2])
    assert len(large) == len(small) == 200
    assert np.all((large >= pattern.LARGE_LOW) & (large <= pattern.LARGE_HIGH))
    assert np.all((small >= pattern.FOLLOW_LOW) & (small <= pattern.FOLLOW_HIGH))
    same = np.sign(values[0::2]) == np.sign(values[1::2])
    assert 60 < np.count_nonzero(same) < 140
    assert np.count_nonzero(small >= soak.SMALLEST) > 100


def test_sequences_repeat_and_extend():
    longer = pattern.sequences(SEQUENCES, 31)
    assert np.array_equal(pattern.sequences(SEQUENCES, 30), longer[:30])
    assert len(longer) == 31
    assert not np.array_equal(longer, pattern.sequences("comparator-soak-other", 31))


def test_judged_decisions_start_with_a_large_one():
    values = pattern.pattern("sequences", SEQUENCES, soak.LEAD + 240 + 2)[soak.LEAD:soak.LEAD + 240]
    assert np.all(np.abs(values[0::2]) >= pattern.LARGE_LOW)
    assert np.all(np.abs(values[1::2]) <= pattern.FOLLOW_HIGH)


def test_random_pattern_is_unchanged_by_the_kind():
    assert np.array_equal(pattern.pattern("random", "comparator-soak", 50),
                          pattern.differences("comparator-soak", 50))


@pytest.mark.parametrize("name", ["", "12345", 12345, None])
def test_unreadable_name_fails(name):
    with pytest.raises(ValueError, match="readable name"):
        pattern.sequences(name, 10)


@pytest.mark.parametrize("count", [0, -4, 2.5, "240", None])
def test_garbled_count_fails(count):
    with pytest.raises(ValueError, match="whole number"):
        pattern.sequences(SEQUENCES, count)


def test_unknown_kind_fails():
    with pytest.raises(ValueError, match="no pattern"):
        pattern.pattern("staircase", SEQUENCES, 10)


def test_sequence_deck_holds_the_sequence_sources():
    text = soak.deck("header.spice", "cells.spice", 10, "", kind="sequences", max_step=2e-9)
    first = pattern.COMMON + pattern.sequences(SEQUENCES, soak.LEAD + 12)[0] / 2
    assert f"vxp   xp_src 0 pwl(0.0000n {first:.9f}" in text
    assert ".tran {tclk} " in text and " 0 2e-09\n" in text
