# ==============================================================================
# model.py                  Runs of the real-number modulator model
# ==============================================================================
"""Parameter files, the model's build and its tone records.

The model is model/honsa_dsm.sv with the testbench model/honsa_dsm_tb.sv. It
is built with Verilator (about 12 s, once) or, for short runs, Icarus.
"""

import math
import re
import shutil
import subprocess
import zlib
from pathlib import Path

import numpy as np

from . import offsets, spectrum

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "honsa_dsm.sv", ROOT / "model" / "honsa_dsm_tb.sv"]
BUILT = ROOT / "build" / "model" / "Vhonsa_dsm_tb"

CLOCK_HZ   = 6.4e6
FULL_SCALE = 0.8          # differential peak, V
BAND       = (20e3, 50e3)

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# Scalars, then the lists with their lengths, as honsa_dsm.sv reads them
SCALARS = ("alpha", "cs1_share", "a1", "dac1", "g", "a2", "dac2", "cs1_ci", "cal_cs_ci", "cp1_ci",
           "cs2_ci", "cp2_ci", "sr1", "tau1", "sr2", "tau2", "t2", "dead1", "dead2", "vos1", "k_dac", "k_r", "q_cal",
           "q_cs1", "cmp_offset", "cmp_noise", "n_ota1", "n_ota2", "n_rest", "n_ktc")
LISTS = {"trim_w": 6, "e1": 13, "e2": 13}
SWING = np.round(np.arange(-0.6, 0.61, 0.1), 1)   # outputs of the e1 and e2 tables

# The ideal loop of the architecture
IDEAL = dict(alpha=0.0, cs1_share=1.0, a1=0.16, dac1=0.128, g=2e-3, a2=0.5, dac2=0.128,
             cs1_ci=0.0, cal_cs_ci=0.0, cp1_ci=0.0, cs2_ci=0.0, cp2_ci=0.0,
             sr1=1e9, tau1=0.0, sr2=1e9, tau2=0.0, t2=68.0, dead1=0.0, dead2=0.0, vos1=0.0, k_dac=667.6 / 500,
             k_r=6.25 / 500, q_cal=0.0, q_cs1=0.0, cmp_offset=0.0, cmp_noise=0.0,
             n_ota1=0.0, n_ota2=0.0, n_rest=0.0, n_ktc=0.0,
             trim_w=[0.0] * 6, e1=[0.0] * 13, e2=[0.0] * 13)


# Capacitance ratios of the design, per side. They weigh the finite gain and
# the part of an unfinished phase-2 move that is thrown away; cp counts OTA1's
# input pair (350 um by 0.7 um, about 1.2 pF) and OTA2's (22.5 um by 0.7 um,
# about 80 fF). The summing-node offset is split by the coefficients read on
# the extracted core (honsa/offsets.py).
CS1, CD1_TRIM, CR, CI1 = 500e-15, 667.6e-15, 6.25e-15, 3.125e-12
CS2, CD2, CI2 = 0.25e-12, 0.08e-12, 0.5e-12
CS1_WIRING = 72e-15
DESIGN = dict(cs1_share=CS1 / (CS1 + CS1_WIRING),
              cs1_ci=(CS1 + CD1_TRIM + CR) / CI1, cal_cs_ci=CD1_TRIM / CI1, cp1_ci=1.25e-12 / CI1,
              cs2_ci=(CS2 + CD2) / CI2, cp2_ci=85e-15 / CI2,
              k_dac=offsets.K_CAL, k_r=offsets.K_CONVERSION)


def write_parameters(path, parameters):
    """The model's parameter file; every key present, every value finite."""
    missing = [key for key in (*SCALARS, *LISTS) if key not in parameters]
    extra = [key for key in parameters if key not in SCALARS and key not in LISTS]
    if missing or extra:
        raise ValueError(f"parameters missing {missing}, unknown {extra}")
    lines = []
    for key in SCALARS:
        value = float(parameters[key])
        if not math.isfinite(value):
            raise ValueError(f"parameter {key} is {value}")
        lines.append(f"{key:<12} {value:.12g}")
    for key, length in LISTS.items():
        values = [float(value) for value in parameters[key]]
        if len(values) != length or not all(math.isfinite(value) for value in values):
            raise ValueError(f"parameter {key} needs {length} finite values, got {values}")
        lines.append(f"{key:<12} " + " ".join(f"{value:.12g}" for value in values))
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


def seed(name):
    """A fixed seed from a readable name."""
    return zlib.crc32(name.encode()) & 0x7FFFFFFF


def white_rms(band_rms, band=BAND, clock=CLOCK_HZ):
    """RMS a clock of white noise whose power in the band is band_rms**2."""
    return band_rms * math.sqrt(clock / (2 * (band[1] - band[0])))


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def _fresh(binary):
    return binary.is_file() and all(binary.stat().st_mtime >= source.stat().st_mtime for source in SOURCES)


def build(folder=None, simulator="verilator", prefer_built=True):
    """Path of a runnable model: the one that make model built, when it is newer
    than its sources, or else one built in folder."""
    if simulator == "verilator" and prefer_built and _fresh(BUILT):
        return BUILT
    folder = Path(folder if folder is not None else BUILT.parent)
    folder.mkdir(parents=True, exist_ok=True)
    if simulator == "icarus":
        if not shutil.which("iverilog"):
            raise RuntimeError("iverilog is not installed")
        binary = folder / "honsa_dsm.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], check=True)
        return binary
    if not shutil.which("verilator"):
        raise RuntimeError("verilator is not installed")
    objects = folder / "verilated"
    subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    "--top-module", "honsa_dsm_tb", "-Mdir", str(objects),
                    "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0", *map(str, SOURCES)],
                   check=True, stdout=subprocess.DEVNULL)
    binary = folder / "Vhonsa_dsm_tb"
    shutil.copy2(objects / "Vhonsa_dsm_tb", binary)
    return binary


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def run(binary, folder, name, clocks, parameters=None, lead=1024, amp=0.0, freq=40e3, phase=0.0,
        xin0=None, x2_0=0.0, seeds=None, states=False):
    """One record: decisions as +1/-1, and the states (bs, x1, x2, xin a clock) when asked."""
    folder = Path(folder)
    name = re.sub(r"[^A-Za-z0-9.-]+", "_", name)
    bits = folder / f"{name}.bits"
    arguments = [f"+clocks={clocks}", f"+lead={lead}", f"+amp={amp!r}", f"+freq={freq!r}",
                 f"+phase={phase!r}", f"+x2_0={x2_0!r}", f"+bits={bits}"]
    if xin0 is not None:
        arguments.append(f"+xin0={xin0!r}")
    if parameters is not None:
        path = folder / f"{name}.params"
        write_parameters(path, parameters)
        arguments.append(f"+params={path}")
    for key, value in (seeds or {}).items():
        arguments.append(f"+seed_{key}={value}")
    if states:
        arguments.append(f"+states={folder / (name + '.states')}")
    binary = Path(binary)
    command = ["vvp", "-n", str(binary)] if binary.suffix == ".vvp" else [str(binary)]
    result = subprocess.run(command + arguments, capture_output=True, text=True)
    if result.returncode != 0 or "fatal" in (result.stdout + result.stderr).lower():
        raise RuntimeError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    decisions = read_bits(bits, clocks)
    if not states:
        return decisions, None
    return decisions, read_states(folder / (name + ".states"), clocks)


def read_bits(path, clocks):
    text = Path(path).read_text().strip()
    if len(text) != clocks or set(text) - {"0", "1"}:
        raise ValueError(f"{path}: expected {clocks} decisions of 0 or 1")
    return np.where(np.frombuffer(text.encode(), dtype=np.uint8) == ord("1"), 1.0, -1.0)


def read_states(path, clocks):
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (clocks, 4) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {clocks} rows of bs, x1, x2 and xin")
    return {"bs": data[:, 0], "x1": data[:, 1], "x2": data[:, 2], "xin": data[:, 3]}


def coherent_tone(near, clocks, clock=CLOCK_HZ):
    """A tone on a bin with a prime number of cycles, nearest to near."""
    def prime(number):
        return number > 1 and all(number % divisor for divisor in range(2, int(number**0.5) + 1))
    centre = near * clocks / clock
    cycles = min((count for count in range(max(2, int(centre) - 50), int(centre) + 50) if prime(count)),
                 key=lambda count: abs(count - centre))
    return cycles * clock / clocks


def sndr_records(binary, folder, parameters, level_dbfs, records, clocks=16384, lead=1024,
                 near=40e3, label="record"):
    """SNDR of each record and of the records pooled, at one input level.

    Records differ in the tone's phase and in every noise seed, each seed
    named after its source, level and record.
    """
    tone = coherent_tone(near, clocks)
    amp = FULL_SCALE * 10 ** (level_dbfs / 20)
    each, signal, noise = [], 0.0, 0.0
    for record in range(records):
        seeds = {source: seed(f"model {source} {label} {level_dbfs:g} dBFS record {record}")
                 for source in ("ota1", "ota2", "rest", "ktc", "cmp")}
        phase = 2 * math.pi * record / records
        bits, _ = run(binary, folder, f"{label}_{record}", clocks, parameters, lead=lead, amp=amp,
                      freq=tone, phase=phase, seeds=seeds)
        power, floor = spectrum.sndr_parts(bits, CLOCK_HZ, tone, BAND)
        each.append(10 * math.log10(power / floor))
        signal += power
        noise += floor
    return 10 * math.log10(signal / noise), each


# ------------------------------------------------------------------------------
# Parameters from the block runs
# ------------------------------------------------------------------------------

def parameters(dynamics=None, curves=None, offsets=None, comparator=None, noise=None):
    """The model's parameters from the readings of the block runs at one corner.

    A part not given stays ideal. dynamics: loop coefficients, settling and
    the coupling network; curves: each OTA's input against its output; offsets:
    OTA1's offset, the switch charges and the trim weights; comparator: its
    offset and noise; noise: band power by block at the coupling node and the
    kT/C power, V**2.
    """
    result = dict(IDEAL, **DESIGN)
    if dynamics is not None:
        # The decay is the large step's tail, where the slowest part of the
        # settling shows, and the dead time is where the summing-node kick
        # throws the output the wrong way and back.
        result.update(alpha=dynamics["alpha"], a1=dynamics["a1"], dac1=dynamics["dac1_mv"] * 1e-3,
                      a2=dynamics["a2"], dac2=dynamics["dac2_mv"] * 1e-3,
                      sr1=dynamics["sr1_v_us"] * 1e-3, tau1=dynamics["tau1_tail_ns"],
                      sr2=dynamics["sr2_v_us"] * 1e-3, tau2=dynamics["tau2_tail_ns"], t2=dynamics["t2_ns"],
                      dead1=dynamics["delay1_ns"], dead2=dynamics["delay2_ns"])
        if resolved_g(dynamics):
            result["g"] = dynamics["g"]
    if curves is not None:
        # The OTA's inputs are crossed onto the summing nodes, so vg = -(inp - inn).
        for stage in (1, 2):
            result[f"e{stage}"] = [-curves[f"ota{stage}_vin_uv_{swing_name(swing)}"] * 1e-6 for swing in SWING]
    if offsets is not None:
        result.update(vos1=offsets["vos1_mv"] * 1e-3, q_cal=offsets["q_cal_mv"] * 1e-3,
                      q_cs1=offsets["q_cs1_mv"] * 1e-3,
                      trim_w=[offsets[f"trim_w{bit}_mv"] * 1e-3 for bit in range(6)])
    if comparator is not None:
        # The comparator decides 1 when x2 exceeds its offset; the model adds its
        # parameter to x2.
        result.update(cmp_offset=-comparator["cmp_offset_mv"] * 1e-3, cmp_noise=comparator["cmp_noise_uv"] * 1e-6)
    if noise is not None:
        result.update(n_ota1=white_rms(math.sqrt(noise["ota1"])), n_ota2=white_rms(math.sqrt(noise["ota2"])),
                      n_rest=white_rms(math.sqrt(noise["rest"])), n_ktc=white_rms(math.sqrt(noise["ktc"])))
    return result


def resolved_g(dynamics):
    """The fit's g stands when its standard error is under a quarter of it."""
    return dynamics["g"] > 0 and dynamics["g_error"] < 0.25 * dynamics["g"]


def swing_name(swing):
    """-0.3 is m03, 0.0 is p00."""
    return f"{'m' if swing < 0 else 'p'}{abs(round(swing * 10)):02d}"


def describe(parameters):
    """The parameters in the units of the datasheet, for printing."""
    p = parameters
    band = white_rms(1.0)
    e1, e2 = np.array(p["e1"]), np.array(p["e2"])

    def gain_db(table, at):
        i = int(round((at + 0.6) / 0.1))
        slope = abs(table[i + 1] - table[i - 1]) / 0.2
        return 20 * math.log10(1 / slope) if slope > 0 else math.inf

    result = {
        "p_tau_hp_us": (1 / CLOCK_HZ) / p["alpha"] * 1e6 if p["alpha"] > 0 else math.inf,
        "p_a1": p["a1"], "p_dac1_mv": p["dac1"] * 1e3, "p_g": p["g"],
        "p_a2": p["a2"], "p_dac2_mv": p["dac2"] * 1e3,
        "p_sr1_v_us": p["sr1"] * 1e3, "p_tau1_ns": p["tau1"],
        "p_sr2_v_us": p["sr2"] * 1e3, "p_tau2_ns": p["tau2"], "p_t2_ns": p["t2"],
        "p_dead1_ns": p["dead1"], "p_dead2_ns": p["dead2"],
        "p_ota1_gain_db": gain_db(e1, 0.0), "p_ota1_gain_swing_db": min(gain_db(e1, -0.3), gain_db(e1, 0.3)),
        "p_ota2_gain_db": gain_db(e2, 0.0), "p_ota2_gain_swing_db": min(gain_db(e2, -0.3), gain_db(e2, 0.3)),
        "p_vos1_mv": p["vos1"] * 1e3, "p_q_cal_mv": p["q_cal"] * 1e3, "p_q_cs1_mv": p["q_cs1"] * 1e3,
        "p_cmp_offset_mv": p["cmp_offset"] * 1e3, "p_cmp_noise_uv": p["cmp_noise"] * 1e6,
        "p_noise_ota1_uv": p["n_ota1"] / band * 1e6, "p_noise_ota2_uv": p["n_ota2"] / band * 1e6,
        "p_noise_rest_uv": p["n_rest"] / band * 1e6, "p_noise_ktc_uv": p["n_ktc"] / band * 1e6,
        "p_noise_uv": math.sqrt(p["n_ota1"]**2 + p["n_ota2"]**2 + p["n_rest"]**2 + p["n_ktc"]**2) / band * 1e6,
    }
    for bit in range(6):
        result[f"p_trim_w{bit}_mv"] = p["trim_w"][bit] * 1e3
    return result
