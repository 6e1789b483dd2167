# ==============================================================================
# test_dynamics.py          Coefficients and settling from synthetic records
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from honsa import dynamics

CASES = Path(__file__).resolve().parent / "cases"

KNOWN = dict(a1=0.15, dac1=0.13, g=2.5e-3, a2=0.48, dac2=0.12, sr1=12e6, tau1=9e-9, sr2=6e6, tau2=12e-9,
             alpha=0.008, vdac=0.79, offset1=0.4e-3)
SUPPLY = 1.2
RESOLUTION = 0.2e-9
RISE, FALL = 77.125e-9, 149.25e-9     # p2 edges of 1 ns, so half the supply 0.5 ns later


# ------------------------------------------------------------------------------
# Synthetic record
# ------------------------------------------------------------------------------

def made(elapsed, move, slew, tau):
    """Part of the move made after elapsed seconds of phase 2, as the model has it."""
    knee = np.minimum(slew * tau, move)
    slewing = (move - knee) / slew
    return np.where(elapsed < slewing, slew * elapsed, move - knee * np.exp(-(elapsed - slewing) / tau))


def record(known=KNOWN):
    """Traces of the deck's record for the given coefficients, with every move settled as the model says."""
    bits, step_clock = dynamics.plan()
    count = len(bits)
    time = np.arange(0, dynamics.stop_time(count) + RESOLUTION, RESOLUTION)
    clock = np.minimum((time // dynamics.TCLK).astype(int), count - 1)
    phase = time - clock * dynamics.TCLK

    xin, x1, x2 = np.zeros(count), np.zeros(count), np.zeros(count)
    for k in range(count):
        if k == step_clock:
            xin[k] = 2 * dynamics.STEP
        elif k > step_clock:
            xin[k] = (1 - known["alpha"]) * xin[k - 1]
        if k + 1 < count:
            x1[k + 1] = x1[k] + known["a1"] * xin[k] - known["dac1"] * bits[k] - known["g"] * x2[k] + known["offset1"]
            x2[k + 1] = x2[k] + known["a2"] * x1[k] - known["dac2"] * bits[k]

    p2 = SUPPLY * np.clip(np.minimum(phase - RISE, FALL + 1e-9 - phase) / 1e-9, 0, 1)
    inside = (phase > RISE + 0.5e-9) & (phase < FALL + 2e-9)
    elapsed = phase - RISE - 0.5e-9
    traces = {"time": time, "p2": p2, "xin": xin[clock]}
    for name, values, slew, tau in (("x1", x1, known["sr1"], known["tau1"]), ("x2", x2, known["sr2"], known["tau2"])):
        following = values[np.minimum(clock + 1, count - 1)]
        move = following - values[clock]
        part = made(np.maximum(elapsed, 0), np.abs(move) + 1e-12, slew, tau)
        traces[name] = np.where(inside, values[clock] + np.sign(move) * part,
                                np.where(phase >= FALL + 2e-9, following, values[clock]))
    traces["dac1"] = np.where(p2 > 0, known["vdac"] * bits[clock], 0.0)
    return traces


def write(folder, traces, log="Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"):
    rows = np.column_stack([traces[name] for name in dynamics.COLUMNS])
    text = " ".join(dynamics.COLUMNS) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows)
    (folder / dynamics.TRACE).write_text(text + "\n")
    (folder / dynamics.LOG).write_text(log)


def left(move, slew, tau, window):
    return move - float(made(np.array(window), move, slew, tau))


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dynamics")
    write(folder, record())
    return dynamics.read(folder)


def test_coefficients_of_the_first_integrator(figures):
    assert figures["a1"] == pytest.approx(KNOWN["a1"], rel=1e-3)
    assert figures["dac1_mv"] == pytest.approx(1e3 * KNOWN["dac1"], rel=1e-3)
    assert figures["g"] == pytest.approx(KNOWN["g"], rel=0.02)
    assert figures["offset1_mv"] == pytest.approx(1e3 * KNOWN["offset1"], rel=0.02)


def test_coefficients_of_the_second_integrator(figures):
    assert figures["a2"] == pytest.approx(KNOWN["a2"], rel=1e-3)
    assert figures["dac2_mv"] == pytest.approx(1e3 * KNOWN["dac2"], rel=1e-3)
    assert abs(figures["offset2_mv"]) < 1e-3


def test_dac_levels_and_window(figures):
    assert figures["vdac1_bit1_v"] == pytest.approx(KNOWN["vdac"], rel=1e-6)
    assert figures["vdac1_bit0_v"] == pytest.approx(-KNOWN["vdac"], rel=1e-6)
    assert figures["t2_ns"] == pytest.approx(1e9 * (FALL - RISE), abs=0.05)


def test_slew_rates_and_decay_constants(figures):
    assert figures["sr1_v_us"] == pytest.approx(1e-6 * KNOWN["sr1"], rel=0.01)
    assert figures["sr2_v_us"] == pytest.approx(1e-6 * KNOWN["sr2"], rel=0.01)
    for name in ("tau1_ns", "tau1_tail_ns"):
        assert figures[name] == pytest.approx(1e9 * KNOWN["tau1"], rel=0.01)
    for name in ("tau2_ns", "tau2_tail_ns"):
        assert figures[name] == pytest.approx(1e9 * KNOWN["tau2"], rel=0.01)
    assert figures["kick1_pct"] == pytest.approx(0, abs=1e-6) and figures["delay1_ns"] == 0


def test_settling_error_of_the_largest_step(figures):
    move = figures["step1_mv"] * 1e-3
    assert move == pytest.approx(2 * dynamics.STEP * KNOWN["a1"] + KNOWN["dac1"], rel=0.02)
    expected = 100 * left(move, KNOWN["sr1"], KNOWN["tau1"], FALL - RISE) / move
    assert figures["settle1_measured_pct"] == pytest.approx(expected, rel=0.05)
    assert figures["settle1_predicted_pct"] == pytest.approx(expected, rel=0.05)


def test_decay_of_the_coupling_node(figures):
    assert figures["alpha"] == pytest.approx(KNOWN["alpha"], rel=0.01)


def test_swapped_dac_reads_negative():
    bits, step_clock = dynamics.plan()
    traces = record(dict(KNOWN, dac1=-KNOWN["dac1"]))
    ends = np.arange(len(bits)) * dynamics.TCLK + dynamics.END_PHASE1
    x1, x2, xin = (np.interp(ends, traces["time"], traces[name]) for name in ("x1", "x2", "xin"))
    values = dynamics.coefficients(x1, x2, xin, bits)
    assert values["dac1_mv"] == pytest.approx(-1e3 * KNOWN["dac1"], rel=1e-3)
    assert values["a1"] == pytest.approx(KNOWN["a1"], rel=1e-3)
    assert dynamics.coefficients(x1, x2, xin, -bits)["dac1_mv"] == pytest.approx(1e3 * KNOWN["dac1"], rel=1e-3)


def test_model_of_the_phase_2_move():
    # 0.2 V at 10 V/us with tau 10 ns: 10 ns of slewing down to 0.1 V, then 50 ns of decay
    assert dynamics.predicted_left(0.2, 10e6, 10e-9, 60e-9) == pytest.approx(0.1 * math.exp(-5))
    assert dynamics.predicted_left(-0.05, 10e6, 10e-9, 30e-9) == pytest.approx(0.05 * math.exp(-3))
    assert dynamics.predicted_left(1.0, 10e6, 10e-9, 50e-9) == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# Plan and deck
# ------------------------------------------------------------------------------

def test_plan_puts_the_step_against_the_opposite_bit():
    bits, step_clock = dynamics.plan()
    _, x1, x2 = dynamics.ideal_loop(len(bits), step_clock)
    assert bits[step_clock] == -1 and step_clock >= dynamics.LEAD
    assert x1[step_clock + 1] - x1[step_clock] == pytest.approx(0.192, abs=0.005)
    assert np.max(np.abs(x1)) < 0.36 and np.max(np.abs(x2)) < 0.36


def test_deck_holds_the_blocks_and_the_step_limit():
    text = dynamics.deck("/h/header.spice", "/h/cells.spice", 1.2, "tt")
    assert '.include "/h/header.spice"' in text and '.include "/h/cells.spice"' in text
    assert " comparator\n" not in text and " ota2\n" in text and "cx2_p     x2_p 0 15f" in text
    assert f".tran {{tclk}} {dynamics.stop_time()!r} 0 1e-09" in text
    assert "wrdata dynamics.txt x1 x2 xin p2 dac1" in text


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

def test_garbled_trace_fails():
    with pytest.raises(ValueError, match="not a number"):
        dynamics.read(CASES / "dynamics_garbled")


def test_missing_trace_fails(tmp_path):
    (tmp_path / dynamics.LOG).write_text("\n")
    with pytest.raises(FileNotFoundError):
        dynamics.read(tmp_path)


def test_record_that_stops_early_fails(tmp_path):
    traces = record()
    short = traces["time"] < 3e-6
    write(tmp_path, {name: values[short] for name, values in traces.items()})
    with pytest.raises(ValueError, match="ends at"):
        dynamics.read(tmp_path)


@pytest.mark.parametrize("line, fails", [
    ("doAnalyses: TRAN:  Timestep too small; time = 1.25e-06, timestep = 1.25e-22: trouble with node", True),
    (f"doAnalyses: TRAN:  Timestep too small; time = {dynamics.stop_time()!r}, timestep = 1e-21", False),
    ("Transient op started", True),
])
def test_run_log_decides(tmp_path, line, fails):
    write(tmp_path, record(), log=line + "\n")
    if fails:
        with pytest.raises(ValueError):
            dynamics.read(tmp_path)
    else:
        assert dynamics.read(tmp_path)["a1"] == pytest.approx(KNOWN["a1"], rel=1e-3)
