"""Tank bench: tuning range, node levels and current with the tank's real clock loads."""

import re
from pathlib import Path

import numpy as np

import measure
import simulate
import tuning

DECK = "benches/tank.cir"
WAVE_FILE = "tank_wave.txt"
SETTLE_S = 3e-9
TUNING_STEPS = 5
TARGET_HZ = 8e9
DRIFT_TEMPERATURES = (0.0, 100.0)   # C, power-up at one end and retuned at the other

# START-UP DECK
START_LINES = [
    "* SMALL SIGNAL AT THE COMMON MODE",
    "Iprobe ckn ckp dc 0 ac 1",
    "* The tank's operating point is an unstable balance, which Newton misses at the fast corner from",
    "* a cold start, so it starts from the nodes at mid-supply.",
    ".nodeset v(ckp)={middle} v(ckn)={middle}",
    ".control",
    "set wr_singlescale",
    "set wr_vecnames",
    "op",
    "let pair_gm_n = @n.xtank.nn1[gm]",
    "let pair_gm_p = @n.xtank.np1[gm]",
    "print pair_gm_n pair_gm_p",
    "ac lin 601 5e9 11e9",
    "let conductance = real(1/(v(ckp)-v(ckn)))",
    "let susceptance = imag(1/(v(ckp)-v(ckn)))",
    "wrdata tank_admittance.txt conductance susceptance",
    ".endc",
    ".end",
]
ADMITTANCE_FILE = "tank_admittance.txt"
BALANCE = 3             # largest ratio of the pair's nmos and pmos gm at a balanced operating point


class TankError(RuntimeError):
    pass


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


def tank_point(run_dir, vtune, wire_tank=2, deck=DECK, band=0, temp=None):
    """One tank run at vtune (volts or a parameter expression), band and tank-net wires, at the
    corner's temperature or at temp (C)."""
    name = f"tank_b{band}_{str(vtune).strip('{}').replace('*', 'x')}_w{wire_tank}"
    params = {"vtune": vtune, "band": band, "wire_tank": wire_tank}
    start_params = None
    if temp is not None:
        name += f"_t{temp:g}"
        # The supply start and settling runs take it too, because they set the regulator's level.
        params["temp"] = temp
        start_params = {"temp": temp}
    # One folder a run, so that runs may go side by side
    run_dir = Path(run_dir) / name
    figures, _ = simulate.run_deck(deck, run_dir, params=params, start_params=start_params,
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


def band_runs(run_dir, wire_tank=2, deck=DECK, temperatures=(None,)):
    """{temperature: {band: [run at vtune 0, run at vdd]}} for every band at each of temperatures
    (None for the corner's own), all of them side by side."""
    keys = [(temp, band, vtune) for temp in temperatures for band in tuning.BANDS for vtune in (0, "{vdd}")]
    runs = simulate.side_by_side([lambda temp=temp, band=band, vtune=vtune:
                                  tank_point(run_dir, vtune, wire_tank, deck, band, temp=temp)
                                  for temp, band, vtune in keys])
    points = {temp: {band: [] for band in tuning.BANDS} for temp in temperatures}
    for (temp, band, _), point in zip(keys, runs):
        points[temp][band].append(point)
    return points


def frequency_ranges(points):
    """{band: (frequency at vtune 0, at vdd)} from band_runs' runs at one temperature."""
    return {band: tuple(point["frequency_hz"] for point in ends) for band, ends in points.items()}


def band_points(run_dir, target_hz=TARGET_HZ, wire_tank=2, deck=DECK):
    """Band by the power-up rule (tuning.widest_band), the runs at both ends of vtune in that band
    and every band's frequency range, at the corner's temperature."""
    points = band_runs(run_dir, wire_tank, deck)[None]
    ranges = frequency_ranges(points)
    # The widest band, never a raise, so that the margin row prints its figure when no band reaches.
    band, _ = tuning.widest_band(ranges, target_hz)
    return band, points[band], ranges


def run(run_dir, figures=None, deck=DECK):
    """Tank rows at the corner in SIGNOFF_HEADER, tank-net wires doubled, in the band chosen by the rule."""
    band, points, ranges = band_points(run_dir, deck=deck)
    rows = summarize(points)
    rows["tank_band"] = band
    rows["tank_band_margin_pct"] = 100 * tuning.band_margin(1e9 * rows["tank_fmin_ghz"], 1e9 * rows["tank_fmax_ghz"],
                                                            TARGET_HZ)
    # Handed to the band drift step, which reuses them at the corner's temperature
    rows["tank_band_ranges_hz"] = ranges
    return rows


# BAND DRIFT
# The band is chosen once, at power-up, and vtune alone follows the die's temperature afterwards.

def corner_temperature():
    """Temperature of the corner header in SIGNOFF_HEADER, in C."""
    header, _ = simulate.corner_files()
    found = re.findall(r"^\s*\.temp\s+([-+\d.eE]+)\s*$", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise TankError(f"{header} sets the temperature {len(found)} times, once is expected")
    return float(found[0])


def drift_margins(ranges, target_hz=TARGET_HZ, temperatures=DRIFT_TEMPERATURES):
    """Band drift figures from ranges, {temperature: {band: (frequency at vtune 0, at vdd)}}.

    At each of the two temperatures the power-up rule (tuning.choose_band, which raises when no
    band holds target_hz) picks a band. That band's band_margin at the other temperature is the
    margin of the direction, negative when the target lies outside, and the row takes the smaller."""
    for temp in temperatures:
        bands = ranges.get(temp, {})
        absent = [band for band in tuning.BANDS if len(bands.get(band, ())) != 2]
        if absent:
            raise TankError(f"no runs at both ends of vtune in band {', '.join(map(str, absent))} at {temp:g} C")

    def margin(temp, band):
        return 100 * tuning.band_margin(min(ranges[temp][band]), max(ranges[temp][band]), target_hz)

    rows, drifts = {}, []
    for start, other in (temperatures, temperatures[::-1]):
        band = tuning.choose_band(ranges[start], target_hz)
        drifts.append(margin(other, band))
        rows[f"tank_band_{start:g}c"] = band
        rows[f"tank_band_margin_{start:g}c_pct"] = margin(start, band)
        rows[f"tank_band_drift_{start:g}c_to_{other:g}c_pct"] = drifts[-1]
    rows["tank_band_drift_margin_pct"] = min(drifts)
    return rows


def drift_run(run_dir, figures, deck=DECK):
    """Band drift rows over DRIFT_TEMPERATURES, tank-net wires doubled, each run at its own
    temperature. The tank step's ranges stand for the end at the corner's own temperature."""
    if "tank_band_ranges_hz" not in (figures or {}):
        raise KeyError("the band drift needs tank_band_ranges_hz from the tank step of the same bench")
    ranges = {}
    own = corner_temperature()
    if own in DRIFT_TEMPERATURES:
        ranges[own] = figures["tank_band_ranges_hz"]
    missing = [temp for temp in DRIFT_TEMPERATURES if temp not in ranges]
    for temp, points in band_runs(run_dir, deck=deck, temperatures=missing).items():
        ranges[temp] = frequency_ranges(points)
    return drift_margins(ranges)


def tune(run_dir, target_hz=TARGET_HZ, wire_tank=1, deck=DECK, vdd=None):
    """Band and tuning that put the tank on target_hz at the given tank-net wires, over vtune 0 to vdd."""
    if vdd is None:
        vdd = simulate.corner_param("vdd")

    def frequency_at(band, vtune):
        return tank_point(run_dir, f"{vtune:.6f}", wire_tank, deck, band)["frequency_hz"]

    return tuning.tune_banded(frequency_at, target_hz, (0.0, vdd), steps=TUNING_STEPS,
                              ends_together=simulate.side_by_side)


# START-UP LOOP GAIN

def start_deck(template, vdd, supply_levels):
    """The tank deck at template with its transient and controls replaced by an operating point
    and a small-signal sweep, with 1 A of differential current into the tank nodes, from the
    tank nodes at half of vdd.

    The regulator and the bias reference start from supply_levels (node: volts) as node sets,
    because the start marker's initial conditions hold for a transient only."""
    lines = Path(template).read_text().splitlines()
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(control) != 1:
        raise TankError(f"{template} has {len(control)} control blocks, one is expected")
    if vdd is None or not vdd > 0:
        raise TankError("the start-up deck needs the corner's vdd")
    if not supply_levels:
        raise TankError("the start-up deck needs the start levels of the regulator and the bias reference")
    body = []
    for line in lines[:control[0]]:
        if line.strip().lower().startswith((".ic", ".tran")):
            continue
        if simulate.SUPPLY_START.match(line):
            body += [f".nodeset v({node})={value:.6g}" for node, value in sorted(supply_levels.items())]
            continue
        body.append(line)
    return "\n".join(body + [line.replace("{middle}", f"{vdd / 2:g}") for line in START_LINES]) + "\n"


def loop_gain(frequency, conductance, susceptance, gm_n, gm_p, near_hz=TARGET_HZ):
    """Small-signal loop gain of the cross-coupled pair at the tank's resonance.

    The differential admittance holds the pair's negative conductance, half of gm_n plus gm_p,
    so the loss it has to overcome is the real part of the admittance plus that conductance.
    The resonance is the zero of the susceptance nearest near_hz."""
    frequency = np.asarray(frequency, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    susceptance = np.asarray(susceptance, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3 or not (frequency.shape == conductance.shape == susceptance.shape):
        raise ValueError("frequency, conductance and susceptance must be equal vectors of three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(conductance)) and np.all(np.isfinite(susceptance))):
        raise ValueError("admittance holds NaN or infinity")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must increase strictly")
    if not (gm_n > 0 and gm_p > 0):
        raise ValueError(f"pair transconductances {gm_n} and {gm_p} S must be positive")

    signs = np.sign(susceptance)
    zeros = np.nonzero((signs[:-1] < 0) & (signs[1:] >= 0))[0]
    if zeros.size == 0:
        raise ValueError("the susceptance does not rise through zero inside the sweep")
    index = zeros[np.argmin(np.abs(frequency[zeros] - near_hz))]
    share = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    resonance = frequency[index] + share * (frequency[index + 1] - frequency[index])
    real_part = conductance[index] + share * (conductance[index + 1] - conductance[index])

    negative = (gm_n + gm_p) / 2
    loss = real_part + negative
    if not loss > 0:
        raise ValueError(f"tank loss {loss} S is not positive")
    return {"resonance_hz": float(resonance), "loss_s": float(loss), "gain": float(negative / loss)}


def start_gain(run_dir, band, vtune, deck, tag=None):
    """Loop gain at the operating point of the start-up deck at band and vtune, tank-net wires doubled."""
    name = f"start_{tag or f'b{band}'}_{str(vtune).strip('{}')}"
    folder = Path(run_dir) / name
    figures, _ = simulate.run_deck(deck, folder, params={"vtune": vtune, "band": band, "wire_tank": 2}, name=name,
                                   expect=("pair_gm_n", "pair_gm_p"))
    gm_n, gm_p = figures["pair_gm_n"], figures["pair_gm_p"]
    check_balance(gm_n, gm_p, name)
    frequency, conductance, susceptance = read_admittance(folder / ADMITTANCE_FILE)
    return loop_gain(frequency, conductance, susceptance, gm_n, gm_p)


def check_balance(gm_n, gm_p, name="pair"):
    """Raises unless both halves of the pair conduct alike. A solution with the tank nodes near a
    rail is a latched state, not the balance that start-up grows from."""
    if not (np.isfinite(gm_n) and np.isfinite(gm_p) and gm_n > 0 and gm_p > 0
            and 1 / BALANCE < gm_p / gm_n < BALANCE):
        raise TankError(f"{name}: pair gm {gm_n:.3g} S (nmos) and {gm_p:.3g} S (pmos) show no balanced operating point")


def read_admittance(path):
    """Frequency, conductance and susceptance columns of a wrdata file, found by their names."""
    names = ("frequency", "conductance", "susceptance")
    with open(path) as handle:
        header = [name.lower() for name in handle.readline().split()]
    if sorted(header) != sorted(names):
        raise TankError(f"{path} names {' '.join(header)}, not {' '.join(names)}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header):
        raise TankError(f"{path} has {data.shape[1]} columns for {len(header)} names")
    return tuple(data[:, header.index(name)] for name in names)



def start_run(run_dir, figures):
    """Start-up loop gain in the tank step's band at the weaker end of vtune, with every load on."""
    if "tank_band" not in (figures or {}):
        raise KeyError("the start-up gain needs tank_band from the tank step of the same bench")
    band = int(figures["tank_band"])
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "tank_start.cir"
    deck.write_text(start_deck(simulate.ROOT / DECK, simulate.corner_param("vdd"), simulate.supply_levels(run_dir)))
    gains = simulate.side_by_side([lambda vtune=vtune: start_gain(run_dir, band, vtune, deck) for vtune in (0, "{vdd}")])
    weakest = min(gains, key=lambda gain: gain["gain"])
    return {"tank_start_gain": weakest["gain"], "tank_start_resonance_ghz": weakest["resonance_hz"] / 1e9,
            "tank_start_loss_ms": 1e3 * weakest["loss_s"], "tank_start_band": band}
