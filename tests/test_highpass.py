# ==============================================================================
# test_highpass.py          Forced decisions of the high-pass bench
# ==============================================================================
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("highpass", ROOT / "benches" / "highpass.py")
highpass = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(highpass)


def integrator(bits, step=highpass.STEP):
    """x1 of the ideal loop under the given decisions, one value a clock."""
    x1, trace = 0.0, []
    for k, bit in enumerate(bits):
        t = k * highpass.TCLK + highpass.INPUT_AT
        u = step * math.exp(-(t - highpass.T_STEP) / highpass.TAU_HP) if t > highpass.T_STEP else 0.0
        x1 += highpass.A1 * (u - highpass.FULL_SCALE * bit)
        trace.append(x1)
    return np.array(trace)


def test_decisions_alternate_before_the_step():
    bits = highpass.loop_bits(12)
    assert list(bits[:4]) == [1, -1, 1, -1]
    assert bits.sum() == 0


def test_decisions_return_the_charge_of_the_step():
    bits = highpass.loop_bits(highpass.CLOCKS + 1)
    assert np.max(np.abs(integrator(bits))) <= highpass.A1 * (highpass.FULL_SCALE + highpass.STEP)
    after = bits[int(highpass.T_STEP / highpass.TCLK) + 1:]
    assert after.mean() > 0.05


def test_without_the_decisions_x1_leaves_its_range():
    assert integrator(np.zeros(highpass.CLOCKS + 1))[-1] > 2.0


def test_pwl_moves_on_the_rising_edge_of_ph1():
    words = [float(word) for word in highpass.pwl(np.array([1, 1, -1]), 1.2)[4:-1].split()]
    times, levels = words[0::2], words[1::2]
    assert levels == [1.2, 1.2, 0]
    assert times[1:] == pytest.approx([2 * highpass.TCLK - 1e-9, 2 * highpass.TCLK])
    assert highpass.pwl(np.array([1, -1]), 1.2, invert=True) == "pwl(0 0 1.55250000e-07 0 1.56250000e-07 1.2)"


def test_deck_holds_header_netlist_and_no_comparator():
    text = highpass.deck("/h/header.spice", "/h/cells.spice", 1.2)
    assert '.include "/h/header.spice"' in text and '.include "/h/cells.spice"' in text
    assert " comparator\n" not in text and " ota2\n" not in text
    assert "wrdata xin.txt xin" in text
