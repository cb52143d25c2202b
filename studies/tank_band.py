import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench_tank  # noqa: E402
import simulate  # noqa: E402

TARGET_HZ = 8e9
BANDS = (0, 1)
TANK_LINE = "Xtank ckp ckn vtune vddtank 0 tank"
BAND_LINES = [
    "Xtank ckp ckn vtune band vddtank 0 tank_band",
    "* A static level behind the register's own output resistance",
    "Vband band_level 0 {band_v}",
    "Rband band_level band {1k*rscale}",
]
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
BALANCE = 3
# Loads that start-up runs without divider leave out, by the start of their names
DIVIDER_GROUP = ("Xdivider", "Xcapture_", "Cw_", "Xedge_")


class BandError(RuntimeError):
    pass


# DECKS

def band_deck(template, band_v, start_up=False, vdd=None):
    """The tank bench's deck with the banded tank in place of the tank, at a band level in volts.

    With start_up the transient and its controls give way to an operating point and a
    small-signal sweep, with 1 A of differential current into the tank nodes, from the tank
    nodes at half of vdd."""
    lines = Path(template).read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() == TANK_LINE]
    if len(found) != 1:
        raise BandError(f"{template} holds '{TANK_LINE}' {len(found)} times")
    index = found[0]
    lines[index:index + 1] = [line.replace("{band_v}", f"{band_v:g}") for line in BAND_LINES]
    if start_up:
        control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
        if len(control) != 1:
            raise BandError(f"{template} has {len(control)} control blocks, one is expected")
        body = [line for line in lines[:control[0]] if not line.strip().lower().startswith((".ic", ".tran"))]
        if vdd is None or not vdd > 0:
            raise BandError("the start-up deck needs the corner's vdd")
        lines = body + [line.replace("{middle}", f"{vdd / 2:g}") for line in START_LINES]
    return "\n".join(lines) + "\n"


# START-UP LOOP GAIN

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


def start_up(run_dir, band, vtune, deck):
    name = f"start_b{band}_{str(vtune).strip('{}')}"
    folder = Path(run_dir) / name
    figures, _ = simulate.run_deck(deck, folder, params={"vtune": vtune, "wire_tank": 2}, name=name,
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
        raise BandError(f"{name}: pair gm {gm_n:.3g} S (nmos) and {gm_p:.3g} S (pmos) show no balanced operating point")


def read_admittance(path):
    """Frequency, conductance and susceptance columns of a wrdata file, found by their names."""
    names = ("frequency", "conductance", "susceptance")
    with open(path) as handle:
        header = [name.lower() for name in handle.readline().split()]
    if sorted(header) != sorted(names):
        raise BandError(f"{path} names {' '.join(header)}, not {' '.join(names)}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header):
        raise BandError(f"{path} has {data.shape[1]} columns for {len(header)} names")
    return tuple(data[:, header.index(name)] for name in names)


# BAND CHOICE

def band_margin(fmin_hz, fmax_hz, target_hz=TARGET_HZ):
    """Smaller of the two distances from the target to the ends of a tuning range, as a fraction
    of the target; negative when the target lies outside the range."""
    if not (0 < fmin_hz < fmax_hz):
        raise ValueError(f"tuning range {fmin_hz} to {fmax_hz} Hz is not a range")
    return min(target_hz - fmin_hz, fmax_hz - target_hz) / target_hz


def choose_band(ranges, target_hz=TARGET_HZ):
    """Band, among {band: (fmin_hz, fmax_hz)}, whose range holds the target furthest from its ends.
    Raises when no band holds it."""
    if not ranges:
        raise ValueError("no bands measured")
    margins = {band: band_margin(*ranges[band], target_hz) for band in sorted(ranges)}
    best = max(margins, key=lambda band: (margins[band], -band))
    if margins[best] < 0:
        raise BandError(f"no band reaches {target_hz / 1e9:.3f} GHz: " + ", ".join(
            f"band {band} {ranges[band][0] / 1e9:.3f} to {ranges[band][1] / 1e9:.3f} GHz" for band in sorted(ranges)))
    return best, margins


# STUDY

def main(argv):
    start_only = "--start-only" in argv
    without_divider = "--without-divider" in argv
    if set(argv) - {"--start-only", "--without-divider"} or (without_divider and not start_only):
        print("usage: tank_band.py [--start-only [--without-divider]]", file=sys.stderr)
        return 2
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build/tank_band"))
    vdd = simulate.corner_param("vdd")
    ranges = {}
    for band in () if start_only else BANDS:
        band_dir = run_dir / f"band{band}"
        band_dir.mkdir(parents=True, exist_ok=True)
        deck = band_dir / "tank_band.cir"
        deck.write_text(band_deck(ROOT / bench_tank.DECK, band * vdd))
        points = simulate.side_by_side([lambda vtune=vtune: bench_tank.tank_point(band_dir, vtune, 2, deck)
                                        for vtune in (0, "{vdd}")])
        rows = bench_tank.summarize(points)
        for key, value in rows.items():
            print(f"band{band}_{key} = {value:.6g}", flush=True)
        ranges[band] = (rows["tank_fmin_ghz"] * 1e9, rows["tank_fmax_ghz"] * 1e9)

    if not start_only:
        band, margins = choose_band(ranges)
        print(f"band_chosen = {band}")
        print(f"band_margin_pct = {100 * margins[band]:.6g}")
        print(f"tank_fmin_ghz = {ranges[band][0] / 1e9:.6g}")
        print(f"tank_fmax_ghz = {ranges[band][1] / 1e9:.6g}", flush=True)

    # START-UP
    for band in BANDS:
        band_dir = run_dir / f"band{band}"
        band_dir.mkdir(parents=True, exist_ok=True)
        start_deck = band_dir / "tank_band_start.cir"
        text = band_deck(ROOT / bench_tank.DECK, band * vdd, start_up=True, vdd=vdd)
        if without_divider:
            text = "\n".join(line for line in text.splitlines() if not line.startswith(DIVIDER_GROUP)) + "\n"
        start_deck.write_text(text)
        gains = [start_up(band_dir, band, vtune, start_deck) for vtune in (0, "{vdd}")]
        weakest = min(gains, key=lambda gain: gain["gain"])
        print(f"band{band}_start_gain = {weakest['gain']:.6g}", flush=True)
        print(f"band{band}_start_resonance_ghz = {weakest['resonance_hz'] / 1e9:.6g}", flush=True)
        print(f"band{band}_start_loss_ms = {weakest['loss_s'] * 1e3:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
