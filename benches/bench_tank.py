"""Tank bench: tuning range, node levels and current with the tank's real clock loads."""

from pathlib import Path

import numpy as np

import measure
import simulate
import tuning

DECK = "benches/tank.cir"
WAVE_FILE = "tank_wave.txt"
SETTLE_S = 3e-9
TUNING_STEPS = 5


def steady_levels(time, positive, negative, settle=0.0):
    """Node maximum and minimum and differential peak after settle, for a running oscillation."""
    time = np.asarray(time, dtype=float)
    window = time >= settle
    positive = np.asarray(positive, dtype=float)[window]
    negative = np.asarray(negative, dtype=float)[window]
    if positive.size < 4 or positive.shape != negative.shape:
        raise ValueError("too few samples after settling")
    differential = positive - negative

    # A decaying tank still crosses zero at its own frequency, so demand a steady envelope.
    quarter = differential.size // 4
    first_peak = np.max(np.abs(differential[:quarter]))
    last_peak = np.max(np.abs(differential[-quarter:]))
    if last_peak < 0.1 or last_peak < 0.9 * first_peak:
        raise ValueError(f"tank not oscillating steadily (peak {first_peak:.3f} V then {last_peak:.3f} V)")

    return {
        "node_max_v": float(max(positive.max(), negative.max())),
        "node_min_v": float(min(positive.min(), negative.min())),
        "diff_peak_v": float(min(differential.max(), -differential.min())),
    }


def read_wave(path):
    wave = measure.read_vectors(path, ("time", "v(ckp)", "v(ckn)"), minimum_rows=4)
    return wave["time"], wave["v(ckp)"], wave["v(ckn)"]


def tank_point(run_dir, vtune, wire_tank=2, deck=DECK):
    """One tank run at vtune (volts or a parameter expression) and the given tank-net wires."""
    name = f"tank_{str(vtune).strip('{}').replace('*', 'x')}_w{wire_tank}"
    # One folder a run, so that runs may go side by side
    run_dir = Path(run_dir) / name
    figures, _ = simulate.run_deck(deck, run_dir, params={"vtune": vtune, "wire_tank": wire_tank},
                                   expect=("vtune_v", "tank_supply_a"), name=name)
    time, positive, negative = read_wave(run_dir / WAVE_FILE)
    (run_dir / WAVE_FILE).rename(run_dir / f"{name}_wave.txt")

    point = steady_levels(time, positive, negative, SETTLE_S)
    point["frequency_hz"] = float(measure.frequency(time, positive - negative, SETTLE_S))
    point["vtune_v"] = figures["vtune_v"]
    point["current_ma"] = -1e3 * figures["tank_supply_a"]
    return point


def summarize(points):
    """Rows from the runs at the two ends of the varactor range, in either order."""
    if len(points) < 2:
        raise ValueError("need the runs at both ends of the tuning range")
    frequencies = [point["frequency_hz"] for point in points]
    return {
        "tank_fmin_ghz": min(frequencies) / 1e9,
        "tank_fmax_ghz": max(frequencies) / 1e9,
        "tank_node_max_v": max(point["node_max_v"] for point in points),
        "tank_node_min_v": min(point["node_min_v"] for point in points),
        "tank_diff_peak_v": min(point["diff_peak_v"] for point in points),
        "tank_current_ma": max(point["current_ma"] for point in points),
    }


def run(run_dir, figures=None, deck=DECK):
    """Tank rows at the corner in SIGNOFF_HEADER, tank-net wires doubled."""
    points = simulate.side_by_side([lambda vtune=vtune: tank_point(run_dir, vtune, wire_tank=2, deck=deck)
                                    for vtune in (0, "{vdd}")])
    return summarize(points)


def tune(run_dir, target_hz=8e9, wire_tank=1, deck=DECK, vdd=None):
    """Tuning that puts the tank on target_hz at the given tank-net wires, over vtune 0 to vdd."""
    if vdd is None:
        vdd = simulate.corner_param("vdd")

    def frequency_at(vtune):
        return tank_point(run_dir, f"{vtune:.6f}", wire_tank, deck)["frequency_hz"]

    return tuning.tune(frequency_at, target_hz, (0.0, vdd), steps=TUNING_STEPS, ends_together=simulate.side_by_side)


def find_vtune(run_dir, target_hz=8e9, wire_tank=1, deck=DECK, vdd=None):
    """vtune in volts that puts the tank on target_hz; raises when it cannot within 0.5 %."""
    return tune(run_dir, target_hz, wire_tank, deck, vdd).vtune
