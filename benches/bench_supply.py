"""Tank supply bench: the tank on its regulator at both ends of temperature, its frequency against vdd and its wander under supply ripple."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "channel"))
import aggressors  # noqa: E402
import bench_tank  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402
import tuning  # noqa: E402

DECK = "benches/supply.cir"
RAMP_DECK = "benches/supply_ramp.cir"
START_DECK = "benches/supply_start.cir"
NOISE_DECK = "benches/supply_noise.cir"
RIPPLE_FILE = "supply_ripple.inc"
WAVE_FILE = "supply_wave.txt"
WAVE_NAMES = ("time", "v(ckp)", "v(ckn)", "v(vdd)", "v(vtank)", "vsupply_in#branch", "vtank_in#branch")

TARGET_HZ = 8.0e9
TUNING_STEPS = 6                    # band 2 at ff, 0.665 V and 0 C bends near 8 GHz, where four steps ended 0.65 % off
TUNING_PRECISION = 1e-3
SETTLE_S = 3e-9
STOP_S = 6e-9
SUPPLY_OFFSETS = (-0.02, 0.02)      # V, each side of the bench's supply for the pushing row

# The bench sets its own supply and temperature: the slow corner's 0.665 V at both ends of the
# temperature range, whatever the corner's own.
BENCH_VDD = 0.665
TEMPERATURES = (0, 100)
NOISE_FREQUENCIES = (1e6, 4e6, 10e6)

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

def tank_run(run_dir, name, vtune, band, offset=0.0, stop_s=STOP_S, ripple=None, temp=None):
    """One run of the deck; ripple is (times, levels) of the PWL source or None for a quiet supply.
    offset is from the corner's vdd, and temp (C) replaces the corner's temperature."""
    folder = Path(run_dir) / name
    folder.mkdir(parents=True, exist_ok=True)
    write_source(folder / RIPPLE_FILE, *(ripple or (None, None)))
    params = {"vtune": f"{vtune:.6f}", "band": band, "supply_offset": f"{offset:g}", "tstop": f"{stop_s:.4e}"}
    start_params = {"supply_offset": f"{offset:g}"}
    if temp is not None:
        params["temp"] = start_params["temp"] = temp
    simulate.run_deck(DECK, folder, params=params, name=name, start_params=start_params)
    return measure.read_vectors(folder / WAVE_FILE, WAVE_NAMES, minimum_rows=1000)


def running_tank(wave, settle_s=SETTLE_S):
    """Differential peak of a tank run after settle_s; raises unless the tank oscillates with a
    steady envelope, so that a tank ringing down from its start never gives a frequency."""
    return bench_tank.steady_levels(wave["time"], wave["v(ckp)"], wave["v(ckn)"], settle_s)["diff_peak_v"]


def quiet_frequency(run_dir, vtune, band, offset=0.0, temp=None):
    name = f"b{band}_v{vtune:.6f}_o{1e3 * offset:+.0f}mv" + ("" if temp is None else f"_t{temp:g}")
    wave = tank_run(run_dir, name, vtune, band, offset, temp=temp)
    running_tank(wave)
    return float(measure.frequency(wave["time"], wave["v(ckp)"] - wave["v(ckn)"], SETTLE_S))


def choose_band(run_dir, vdd, offset=0.0, temp=None):
    """Band by the power-up rule and vtune at the target in that band (tuning.tune_banded)."""
    tuned = tuning.tune_banded(lambda band, vtune: quiet_frequency(run_dir, vtune, band, offset, temp), TARGET_HZ,
                               (0.0, vdd + offset), ends_together=simulate.side_by_side, steps=TUNING_STEPS,
                               precision=TUNING_PRECISION)
    return tuned.band, tuned


def operating_level(run_dir, load_ohm, offset, temp):
    """Regulated level of the loop's own operating point with a resistor that draws the running
    tank's mean current."""
    if not load_ohm > 0:
        raise ValueError("the load resistance must be positive")
    folder = Path(run_dir) / f"op_t{temp:g}"
    params = {"tank_load": f"{load_ohm:.6g}", "supply_offset": f"{offset:g}", "temp": temp}
    _, log_text = simulate.run_deck(START_DECK, folder, params=params, name="supply_op")
    return simulate.start_levels(log_text, folder / "supply_op.log")["vtank"]


def noise_densities(run_dir, load_ohm, offset, temp, frequencies=NOISE_FREQUENCIES):
    """Output noise density of the regulator (nV/rtHz) at each frequency, from .noise on Sparse at
    the operating point with the running tank's mean current."""
    folder = Path(run_dir) / f"noise_t{temp:g}"
    params = {"tank_load": f"{load_ohm:.6g}", "supply_offset": f"{offset:g}", "temp": temp}
    simulate.run_deck(NOISE_DECK, folder, params=params, name="supply_noise")
    frequency_list, density = read_spectrum(folder / "supply_noise.txt")
    return {frequency: 1e9 * spectrum_at(frequency_list, density, frequency) for frequency in frequencies}


def read_spectrum(path, minimum_rows=10):
    """Frequency and onoise_spectrum columns of a noise run's wrdata file, under their header."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no noise spectrum {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if [name.lower() for name in header] != ["frequency", "onoise_spectrum"]:
            raise ValueError(f"{path} does not begin with the header 'frequency onoise_spectrum'")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < minimum_rows or data.shape[1] != 2:
        raise ValueError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    return data[:, 0], data[:, 1]


def spectrum_at(frequencies, density, frequency):
    """Density at frequency, log-log between the two nearest points of a rising frequency list."""
    frequencies, density = np.asarray(frequencies, dtype=float), np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("a spectrum needs two or more points at rising frequencies")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency:g} Hz lies outside the spectrum's {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ValueError("every density must be a positive number")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(density))))


def worst_end(ends):
    """Rows over the two ends of temperature: the larger pushing and wander, the smaller headroom."""
    if len(ends) < 2:
        raise ValueError("both ends of temperature are needed")
    return {
        "tank_pushing_ghz_per_v": max(end["tank_pushing_ghz_per_v"] for end in ends.values()),
        "ripple_tank_timing_error_ps": max(end["ripple_tank_timing_error_ps"] for end in ends.values()),
        "regulator_headroom_mv": min(end["ripple_regulator_headroom_mv"] for end in ends.values()),
        "level_error_mv": max(abs(end["level_error_mv"]) for end in ends.values()),
    }


def ramp_start(run_dir):
    """Level of the regulator started by a supply ramp, with the bias reference and no initial conditions."""
    names = ("supply_ramp_level_v", "supply_ramp_bias_v", "supply_ramp_rise_us")
    figures, _ = simulate.run_deck(RAMP_DECK, Path(run_dir) / "ramp", expect=names, name="supply_ramp")
    return {name: figures[name] for name in names}


def end_run(run_dir, vdd, temp):
    """Every figure at BENCH_VDD and temp: band, pushing, wander, levels and noise."""
    offset = round(BENCH_VDD - vdd, 6)
    band, tuned = choose_band(run_dir, vdd, offset, temp)
    result = {"band": band, "vtune_v": tuned.vtune, "frequency_ghz": tuned.frequency_hz / 1e9}

    # PUSHING
    frequencies = simulate.side_by_side([lambda step=step: quiet_frequency(run_dir, tuned.vtune, band, offset + step, temp)
                                         for step in SUPPLY_OFFSETS])
    steps = [SUPPLY_OFFSETS[0], 0.0, SUPPLY_OFFSETS[1]]
    slope = pushing(steps, [frequencies[0], tuned.frequency_hz, frequencies[1]])
    result |= {"tank_pushing_ghz_per_v": abs(slope), "tank_pushing_signed_ghz_per_v": slope}

    # RIPPLE
    _, times, levels = ripple_points(RIPPLE_STOP_S + 2e-9)
    wave = tank_run(run_dir, f"ripple_t{temp:g}", tuned.vtune, band, offset, stop_s=RIPPLE_STOP_S,
                    ripple=(times, levels), temp=temp)
    result["ripple_tank_diff_peak_v"] = running_tank(wave)
    timing = tank_timing(wave["time"], wave["v(ckp)"], wave["v(ckn)"], SETTLE_S)
    levels_found = supply_levels(wave["time"], wave["v(vdd)"], wave["v(vtank)"], SETTLE_S)
    keep = wave["time"] >= SETTLE_S
    result |= {f"ripple_{name}": value for name, value in (timing | levels_found).items()}

    # ngspice reads a source's current from its plus node through the source: into the regulator
    # for Vsupply_in, into the tank for Vtank_in.
    result["ripple_supply_current_ma"] = 1e3 * float(np.mean(wave["vsupply_in#branch"][keep]))

    # LEVEL UNDER THE TANK AGAINST THE LOOP'S OWN
    # From a quiet run, and the op with a resistor that draws the same mean current.
    quiet = tank_run(run_dir, f"level_t{temp:g}", tuned.vtune, band, offset, temp=temp)
    running_tank(quiet)
    quiet_keep = quiet["time"] >= SETTLE_S
    level = float(np.mean(quiet["v(vtank)"][quiet_keep]))
    tank_current = float(np.mean(quiet["vtank_in#branch"][quiet_keep]))
    if not tank_current > 0:
        raise ValueError(f"the tank draws {tank_current:g} A from its regulator")
    load_ohm = level / tank_current
    op_level = operating_level(run_dir, load_ohm, offset, temp)
    result |= {"tank_current_ma": 1e3 * tank_current, "running_level_v": level, "op_level_v": op_level,
               "level_error_mv": 1e3 * (level - op_level)}

    # NOISE
    densities = noise_densities(run_dir, load_ohm, offset, temp)
    result |= {f"noise_{frequency / 1e6:g}mhz_nv": value for frequency, value in densities.items()}
    return result


def run(run_dir):
    vdd = simulate.corner_param("vdd")
    result = ramp_start(run_dir)
    ends = dict(zip(TEMPERATURES, simulate.side_by_side([lambda temp=temp: end_run(run_dir, vdd, temp)
                                                         for temp in TEMPERATURES])))
    result["bench_vdd_v"] = BENCH_VDD
    result |= worst_end(ends)
    for temp, end in ends.items():
        result |= {f"{name}_{temp:g}c": value for name, value in end.items()}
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
