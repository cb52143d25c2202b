"""Tank supply bench: the tank on its regulator, its frequency against vdd and its wander under supply ripple."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "channel"))
import aggressors  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402
import tuning  # noqa: E402

DECK = "benches/supply.cir"
RAMP_DECK = "benches/supply_ramp.cir"
RIPPLE_FILE = "supply_ripple.inc"
WAVE_FILE = "supply_wave.txt"
WAVE_NAMES = ("time", "v(ckp)", "v(ckn)", "v(vdd)", "v(vtank)", "vsupply_in#branch")

TARGET_HZ = 8.0e9
TUNING_STEPS = 4
TUNING_PRECISION = 1e-3
SETTLE_S = 3e-9
STOP_S = 6e-9
SUPPLY_OFFSETS = (-0.02, 0.02)      # V, each side of nominal for the pushing row

RIPPLE_VPP = 0.02
RIPPLE_RATE = 1e9
RIPPLE_EDGE_S = 20e-12
RIPPLE_ORDER = 15
RIPPLE_SEED = 0x1ACE
RIPPLE_STOP_S = 23e-9


# RIPPLE SOURCE

def ripple_points(stop_s, vpp=RIPPLE_VPP, rate=RIPPLE_RATE, edge_s=RIPPLE_EDGE_S, seed=RIPPLE_SEED):
    """Bits and PWL corner points (time, volts) of a square wave of vpp peak to peak about zero,
    driven by seeded PRBS15 bits at rate with linear edges, covering stop_s."""
    if not stop_s > 0:
        raise ValueError("stop_s must be positive")
    if not vpp > 0:
        raise ValueError("vpp must be positive")
    count = int(np.ceil(stop_s * rate)) + 2
    bits = aggressors.prbs(RIPPLE_ORDER, count, seed)
    times, levels = aggressors.differential_waveform(bits, 0.0, 1.0 / rate, edge_s, 0.5)
    return bits, np.asarray(times), vpp * np.asarray(levels)


def write_source(path, times=None, levels=None):
    """Writes the deck's ripple source from vdd_source to vdd: a PWL through the points, or a
    zero source when none are given."""
    if times is None:
        Path(path).write_text("Vripple vdd vdd_source 0\n")
        return
    times, levels = np.asarray(times, dtype=float), np.asarray(levels, dtype=float)
    if times.size < 2 or times.shape != levels.shape or np.any(np.diff(times) <= 0):
        raise ValueError("a PWL source needs two or more points at rising times")
    points = [f"+ {time:.6e} {level:.6e}" for time, level in zip(times, levels)]
    Path(path).write_text("\n".join(["Vripple vdd vdd_source pwl("] + points + ["+ )"]) + "\n")


# MEASUREMENTS

def tank_timing(time, positive, negative, settle_s):
    """Frequency and timing error of the tank's crossings against a fixed-rate clock fitted after settle_s."""
    differential = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    crossing = measure.crossings(time, differential, 0.0, "both")
    crossing = crossing[crossing >= settle_s]
    clock = measure.fitted_clock(crossing)
    return {
        "tank_frequency_ghz": 1e-9 / (2 * clock.period),
        "tank_peak_v": float(np.max(differential[np.asarray(time) >= settle_s])),
        "tank_timing_error_ps": 1e12 * float(np.ptp(clock.error)),
        "tank_timing_error_rms_ps": 1e12 * float(np.sqrt(np.mean(clock.error ** 2))),
    }


def supply_levels(time, supply, tank_top, settle_s):
    """Level and ripple of the tank's supply after settle_s, and the least headroom from vdd to it."""
    time = np.asarray(time, dtype=float)
    keep = time >= settle_s
    if np.count_nonzero(keep) < 2:
        raise ValueError("no supply samples after the settling time")
    supply, tank_top = np.asarray(supply, dtype=float)[keep], np.asarray(tank_top, dtype=float)[keep]
    return {
        "tank_supply_v": float(np.mean(tank_top)),
        "tank_supply_ripple_mv": 1e3 * float(np.ptp(tank_top)),
        "supply_ripple_mv": 1e3 * float(np.ptp(supply)),
        "regulator_headroom_mv": 1e3 * float(np.min(supply - tank_top)),
    }


def pushing(offsets, frequencies_hz):
    """Least-squares slope of the tank's frequency against the supply offset, in GHz/V."""
    offsets = np.asarray(offsets, dtype=float)
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    if offsets.ndim != 1 or offsets.shape != frequencies_hz.shape:
        raise ValueError("one frequency for each supply offset")
    if np.unique(offsets).size < 2:
        raise ValueError("two or more different supply offsets are needed")
    if not np.all(np.isfinite(frequencies_hz)) or np.any(frequencies_hz <= 0):
        raise ValueError("every frequency must be a positive number")
    return float(np.polyfit(offsets, frequencies_hz, 1)[0]) / 1e9


# RUNS

def tank_run(run_dir, name, vtune, band, offset=0.0, stop_s=STOP_S, ripple=None):
    """One run of the deck; ripple is (times, levels) of the PWL source or None for a quiet supply."""
    folder = Path(run_dir) / name
    folder.mkdir(parents=True, exist_ok=True)
    write_source(folder / RIPPLE_FILE, *(ripple or (None, None)))
    params = {"vtune": f"{vtune:.6f}", "band": band, "supply_offset": f"{offset:g}", "tstop": f"{stop_s:.4e}"}
    simulate.run_deck(DECK, folder, params=params, name=name, start_params={"supply_offset": f"{offset:g}"})
    return measure.read_vectors(folder / WAVE_FILE, WAVE_NAMES, minimum_rows=1000)


def quiet_frequency(run_dir, vtune, band, offset=0.0):
    name = f"b{band}_v{vtune:.6f}_o{1e3 * offset:+.0f}mv"
    wave = tank_run(run_dir, name, vtune, band, offset)
    return float(measure.frequency(wave["time"], wave["v(ckp)"] - wave["v(ckn)"], SETTLE_S))


def choose_band(run_dir, vdd):
    """Band by the power-up rule and vtune at the target in that band (tuning.tune_banded)."""
    tuned = tuning.tune_banded(lambda band, vtune: quiet_frequency(run_dir, vtune, band), TARGET_HZ, (0.0, vdd),
                               ends_together=simulate.side_by_side, steps=TUNING_STEPS, precision=TUNING_PRECISION)
    return tuned.band, tuned


def ramp_start(run_dir):
    """Level of the regulator started by a supply ramp, with the bias reference and no initial conditions."""
    names = ("supply_ramp_level_v", "supply_ramp_bias_v", "supply_ramp_rise_us")
    figures, _ = simulate.run_deck(RAMP_DECK, Path(run_dir) / "ramp", expect=names, name="supply_ramp")
    return {name: figures[name] for name in names}


def run(run_dir):
    vdd = simulate.corner_param("vdd")
    result = ramp_start(run_dir)

    # TUNING AT NOMINAL
    band, tuned = choose_band(run_dir, vdd)
    result |= {"supply_band": band, "supply_vtune_v": tuned.vtune, "supply_frequency_ghz": tuned.frequency_hz / 1e9}

    # PUSHING
    frequencies = simulate.side_by_side([lambda offset=offset: quiet_frequency(run_dir, tuned.vtune, band, offset)
                                         for offset in SUPPLY_OFFSETS])
    offsets = [SUPPLY_OFFSETS[0], 0.0, SUPPLY_OFFSETS[1]]
    slope = pushing(offsets, [frequencies[0], tuned.frequency_hz, frequencies[1]])
    result |= {"tank_pushing_ghz_per_v": abs(slope), "tank_pushing_signed_ghz_per_v": slope}

    # RIPPLE
    _, times, levels = ripple_points(RIPPLE_STOP_S + 2e-9)
    wave = tank_run(run_dir, "ripple", tuned.vtune, band, stop_s=RIPPLE_STOP_S, ripple=(times, levels))
    timing = tank_timing(wave["time"], wave["v(ckp)"], wave["v(ckn)"], SETTLE_S)
    levels_found = supply_levels(wave["time"], wave["v(vdd)"], wave["v(vtank)"], SETTLE_S)
    keep = wave["time"] >= SETTLE_S
    result |= {f"ripple_{name}": value for name, value in (timing | levels_found).items()}
    # ngspice reads a source's current from its plus node through the source, which is the
    # current into the regulator here.
    result["ripple_supply_current_ma"] = 1e3 * float(np.mean(wave["vsupply_in#branch"][keep]))
    return result


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build/bench_supply"))
    run_dir.mkdir(parents=True, exist_ok=True)
    result = run(run_dir)
    for name, value in result.items():
        print(f"{name} = {float(value):.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
