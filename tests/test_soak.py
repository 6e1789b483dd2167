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
