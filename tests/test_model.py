# ==============================================================================
# test_model.py             Modulator model against the loop's equations
# ==============================================================================

import math
import shutil

import numpy as np
import pytest

from honsa import model, spectrum

FS    = 6.4e6
TCLK  = 156.25e-9
SAMPLE = 71.125e-9
TONE  = model.coherent_tone(40e3, 4096)


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    return model.build(tmp_path_factory.mktemp("icarus"), simulator="icarus")


def source(clocks, amp, freq, phase=0.0):
    k = np.arange(clocks)
    return amp * np.cos(2 * math.pi * freq * (k * TCLK + SAMPLE) + phase)


def ideal_loop(u, g):
    """x1 += a1 (u - v) - g x2, x2 += a2 x1 - b2 v, v = FS sign(x2), in volts."""
    x1 = x2 = 0.0
    decision = -1.0
    out = np.empty(len(u))
    for k, value in enumerate(u):
        out[k] = decision
        x1, x2 = x1 + 0.16 * value - 0.128 * decision - g * x2, x2 + 0.5 * x1 - 0.128 * decision
        decision = 1.0 if x2 > 0 else -1.0
    return out


# ------------------------------------------------------------------------------
# Ideal blocks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("g", [0.0, 2e-3])
def test_ideal_model_is_the_loop(icarus, tmp_path, g):
    parameters = dict(model.IDEAL, g=g)
    bits, _ = model.run(icarus, tmp_path, "ideal", 3000, parameters, lead=0, amp=0.4, freq=TONE)
    assert np.array_equal(bits, ideal_loop(source(3000, 0.4, TONE), g))


@pytest.mark.parametrize("g", [0.0, 2e-3])
def test_ideal_model_follows_the_ntf(icarus, tmp_path, g):
    """v (1 + g a2 z^-2) = z^-2 u + e (1 - 2 z^-1 + (1 + g a2) z^-2), e = v - x2/(a1 a2)."""
    clocks = 2000
    parameters = dict(model.IDEAL, g=g)
    bits, states = model.run(icarus, tmp_path, "ntf", clocks, parameters, lead=0, amp=0.3, freq=TONE,
                             states=True)
    u = source(clocks, 0.3, TONE)
    v = 0.8 * states["bs"] * 2 - 0.8
    e = v - states["x2"] / (0.16 * 0.5)
    ga = g * 0.5
    k = np.arange(2, clocks)
    left = v[k] + ga * v[k - 2]
    right = u[k - 2] + e[k] - 2 * e[k - 1] + (1 + ga) * e[k - 2]
    assert np.max(np.abs(left - right)) < 1e-9
    assert np.array_equal(bits, 2 * states["bs"] - 1)


def test_settling_loss_and_finite_gain(icarus, tmp_path):
    """One clock of the first integrator with a 10 % unsettled move and a gain of 100."""
    clocks = 400
    window = 68.0
    gain = 100.0
    cs, cp = 0.4, 0.3
    parameters = dict(model.IDEAL, g=0.0, tau1=window / math.log(10), sr1=1e9, cs1_ci=cs, cp1_ci=cp,
                      e1=list(-model.SWING / gain))
    _, states = model.run(icarus, tmp_path, "settle", clocks, parameters, lead=0, amp=0.2, freq=TONE,
                          states=True)
    u = source(clocks, 0.2, TONE)
    d = 2 * states["bs"] - 1
    x1 = states["x1"]
    step = 0.16 * u[:-1] - 0.128 * d[:-1]
    # x' (1 + (1 + cp + cs)/A) = x (1 + (1 + cp)/A) + step, then 10 % of the move times cs/(1 + cp + cs) lost
    target = (x1[:-1] * (1 + (1 + cp) / gain) + step) / (1 + (1 + cp + cs) / gain)
    expected = target - 0.1 * (target - x1[:-1]) * cs / (1 + cp + cs)
    assert np.max(np.abs(x1[1:] - expected)) < 2e-6 * np.max(np.abs(x1))


def test_slewing_leaves_the_move_past_the_window(icarus, tmp_path):
    """1 mV/ns for 68 ns then 1 ns: what is not moved, times cs/(1 + cs), is lost."""
    cs = 0.5
    parameters = dict(model.IDEAL, g=0.0, sr1=1e-3, tau1=1.0, cs1_ci=cs, cp1_ci=0.0)
    _, states = model.run(icarus, tmp_path, "slew", 300, parameters, lead=0, amp=0.4, freq=TONE, states=True)
    u = source(300, 0.4, TONE)
    d = 2 * states["bs"] - 1
    step = 0.16 * u[:-1] - 0.128 * d[:-1]
    size = np.abs(step)
    slewing = size - 1e-3
    left = np.where(slewing >= 0.068, size - 0.068, 1e-3 * np.exp(-(68 - slewing / 1e-3)))
    expected = step - np.sign(step) * left * cs / (1 + cs)
    assert np.max(size) > 0.1
    assert np.max(np.abs(np.diff(states["x1"]) - expected)) < 1e-9


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_needs_every_key(tmp_path):
    parameters = dict(model.IDEAL)
    del parameters["alpha"]
    with pytest.raises(ValueError):
        model.write_parameters(tmp_path / "p", parameters)
    with pytest.raises(ValueError):
        model.write_parameters(tmp_path / "p", dict(model.IDEAL, e1=[0.0] * 12))
    with pytest.raises(ValueError):
        model.write_parameters(tmp_path / "p", dict(model.IDEAL, a1=float("nan")))


@pytest.mark.parametrize("change", ["missing", "unknown", "twice", "garbled"])
def test_model_refuses_a_bad_parameter_file(icarus, tmp_path, change):
    path = tmp_path / "good.params"
    model.write_parameters(path, model.IDEAL)
    lines = path.read_text().splitlines()
    if change == "missing":
        lines = [line for line in lines if not line.startswith("tau1")]
    elif change == "unknown":
        lines.insert(3, "tau3 1.0")
    elif change == "twice":
        lines.insert(3, lines[5])
    else:
        lines[4] = lines[4].split()[0] + " fast"
    path.write_text("\n".join(lines) + "\n")
    import subprocess
    result = subprocess.run(["vvp", "-n", str(icarus), "+clocks=10", f"+bits={tmp_path / 'b'}",
                             f"+params={path}"], capture_output=True, text=True)
    assert result.returncode != 0 or "fatal" in (result.stdout + result.stderr).lower()


def test_white_rms_puts_the_power_in_the_band():
    rng = np.random.default_rng(7)
    noise = rng.normal(0, model.white_rms(50e-6), 2**18)
    power = np.abs(np.fft.rfft(noise)) ** 2 * 2 / len(noise) ** 2
    frequency = np.fft.rfftfreq(len(noise), 1 / FS)
    band = (frequency >= 20e3) & (frequency <= 50e3)
    assert math.sqrt(power[band].sum()) == pytest.approx(50e-6, rel=0.05)


def test_coherent_tone_has_a_prime_number_of_cycles():
    tone = model.coherent_tone(40e3, 16384)
    cycles = round(tone * 16384 / FS)
    assert cycles == 103
    assert all(cycles % divisor for divisor in range(2, 11))
    assert model.coherent_tone(40e3, 2048) * 2048 / FS == 13


# ------------------------------------------------------------------------------
# SNDR code against the NTF's closed form
# ------------------------------------------------------------------------------
# deltasigma 0.2.2 installs but does not import (np.float, fractions.gcd), and
# pydsm does not build, so the outside reference is the NTF's closed form.

def shaped(rng, count, g, spread):
    e = np.concatenate([[0.0, 0.0], rng.uniform(-spread, spread, count)])
    out = np.zeros_like(e)
    ga = g * 0.5
    for k in range(2, len(e)):
        out[k] = e[k] - 2 * e[k - 1] + (1 + ga) * e[k - 2] - ga * out[k - 2]
    return out[2:]


@pytest.mark.parametrize("g, tolerance", [(0.0, 0.5), (2e-3, 1.5)])
def test_sndr_against_the_ntf(g, tolerance):
    """Hann leakage of the out-of-band noise into the notched band reads about 1 dB low with g."""
    rng = np.random.default_rng(11)
    count, amp, spread = 16384, 0.5, 0.3
    tone = model.coherent_tone(40e3, count)
    signal = noise = 0.0
    for record in range(8):
        shaped_noise = shaped(rng, count + 512, g, spread)[512:]
        x = amp * np.cos(2 * math.pi * tone * np.arange(count) / FS + record) + shaped_noise
        s, n = spectrum.sndr_parts(x, FS, tone)
        signal, noise = signal + s, noise + n
    omega = np.linspace(2 * math.pi * 20e3 / FS, 2 * math.pi * 50e3 / FS, 20001)
    z = np.exp(-1j * omega)
    ntf = (1 - 2 * z + (1 + g / 2) * z**2) / (1 + g / 2 * z**2)
    band_power = spread**2 / 3 / math.pi * np.sum(np.abs(ntf[:-1]) ** 2 * np.diff(omega))
    expected = 10 * math.log10(amp**2 / 2 / band_power)
    assert 10 * math.log10(signal / noise) == pytest.approx(expected, abs=tolerance)


def test_verilator_model_matches_icarus(icarus, tmp_path):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not installed")
    built = model.build(tmp_path / "verilator", prefer_built=False)
    parameters = dict(model.IDEAL, sr1=2e-3, tau1=8.0, cs1_ci=0.37, cp1_ci=0.4, e1=list(-model.SWING / 300),
                      n_ota1=1e-4, alpha=0.008)
    seeds = {"ota1": model.seed("test ota1")}
    first, _ = model.run(icarus, tmp_path, "icarus", 2000, parameters, amp=0.4, freq=TONE, seeds=seeds)
    second, _ = model.run(built, tmp_path, "verilator", 2000, parameters, amp=0.4, freq=TONE, seeds=seeds)
    assert np.array_equal(first, second)


# ------------------------------------------------------------------------------
# Readings into parameters
# ------------------------------------------------------------------------------

def test_readings_become_parameters_in_model_units():
    curves = {f"ota{stage}_vin_uv_{model.swing_name(swing)}": 1e6 * swing / (1000.0 if stage == 1 else 100.0)
              for stage in (1, 2) for swing in model.SWING}
    dynamics = dict(alpha=0.008, a1=0.158, dac1_mv=127.0, a2=0.49, dac2_mv=126.0, sr1_v_us=12.0, tau1_tail_ns=9.0,
                    sr2_v_us=4.0, tau2_tail_ns=15.0, t2_ns=66.0, delay1_ns=17.0, delay2_ns=5.0, g=3e-3,
                    g_error=2e-3)
    offsets = dict(vos1_mv=-0.4, q_cal_mv=0.2, q_cs1_mv=-0.1, **{f"trim_w{b}_mv": 0.53 * 2**b for b in range(6)})
    parameters = model.parameters(dynamics=dynamics, curves=curves, offsets=offsets,
                                  comparator=dict(cmp_offset_mv=1.5, cmp_noise_uv=300.0),
                                  noise=dict(ota1=(40e-6)**2, ota2=0.0, rest=(10e-6)**2, ktc=(30e-6)**2))
    assert parameters["sr1"] == pytest.approx(0.012)          # V/ns
    assert parameters["dead1"] == pytest.approx(17.0)
    assert parameters["g"] == pytest.approx(2e-3)             # the fit's g is not resolved
    assert model.parameters(dynamics=dict(dynamics, g_error=0.2e-3))["g"] == pytest.approx(3e-3)
    assert parameters["dac1"] == pytest.approx(0.127)
    assert parameters["vos1"] == pytest.approx(-4e-4)
    assert parameters["cmp_offset"] == pytest.approx(-1.5e-3)    # decides 1 above +1.5 mV
    assert parameters["trim_w"][5] == pytest.approx(0.53 * 32e-3)
    # the summing node falls as the output rises: vg = -(inp - inn)
    assert parameters["e1"][-1] == pytest.approx(-0.6 / 1000.0)
    assert parameters["e2"][0] == pytest.approx(0.6 / 100.0)
    described = model.describe(parameters)
    assert described["p_ota1_gain_db"] == pytest.approx(60.0)
    assert described["p_noise_uv"] == pytest.approx(math.sqrt(40**2 + 10**2 + 30**2), rel=1e-9)
    assert described["p_tau_hp_us"] == pytest.approx(156.25e-9 / 0.008 * 1e6)
    with pytest.raises(KeyError):
        model.parameters(dynamics={k: v for k, v in dynamics.items() if k != "tau1_tail_ns"})
