import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench_tank  # noqa: E402
import simulate  # noqa: E402
import tuning  # noqa: E402

TARGET_HZ = 8e9
BANDS = tuning.BANDS
TANK_LINE = "Xtank ckp ckn vtune band0 band1 vtank 0 tank"
# Loads that start-up runs without divider leave out, by the start of their names
DIVIDER_GROUP = ("Xdivider", "Xcapture_", "Cw_", "Xedge_")
BandError = bench_tank.TankError
loop_gain = bench_tank.loop_gain
check_balance = bench_tank.check_balance
read_admittance = bench_tank.read_admittance
start_up = bench_tank.start_gain


# DECKS

def band_deck(template, start_up=False, vdd=None, supply_levels=None):
    """The tank bench's deck, checked to hold the product tank once, or with start_up its
    start-up deck (bench_tank.start_deck)."""
    text = Path(template).read_text()
    found = [line for line in text.splitlines() if line.strip() == TANK_LINE]
    if len(found) != 1:
        raise BandError(f"{template} holds '{TANK_LINE}' {len(found)} times")
    if start_up:
        return bench_tank.start_deck(template, vdd, supply_levels)
    return text


# BAND CHOICE

def band_margin(fmin_hz, fmax_hz, target_hz=TARGET_HZ):
    """Smaller of the two distances from the target to the ends of a tuning range, as a fraction
    of the target; negative when the target lies outside the range."""
    return tuning.band_margin(fmin_hz, fmax_hz, target_hz)


def choose_band(ranges, target_hz=TARGET_HZ):
    """Band, among {band: (fmin_hz, fmax_hz)}, whose range holds the target furthest from its ends.
    Raises when no band holds it. The product's power-up rule (tuning.choose_band) picks the same
    band, and the study prints both."""
    if not ranges:
        raise ValueError("no bands measured")
    margins = {band: band_margin(*ranges[band], target_hz) for band in sorted(ranges)}
    best, _ = tuning.widest_band(ranges, target_hz)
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
        deck.write_text(band_deck(ROOT / bench_tank.DECK))
        points = simulate.side_by_side([lambda vtune=vtune: bench_tank.tank_point(band_dir, vtune, 2, deck, band)
                                        for vtune in (0, "{vdd}")])
        rows = bench_tank.summarize(points)
        for key, value in rows.items():
            print(f"band{band}_{key} = {value:.6g}", flush=True)
        ranges[band] = (rows["tank_fmin_ghz"] * 1e9, rows["tank_fmax_ghz"] * 1e9)

    if not start_only:
        band = tuning.choose_band(ranges, TARGET_HZ)
        widest, margins = choose_band(ranges)
        print(f"band_chosen = {band}")
        print(f"band_widest = {widest}")
        print(f"band_margin_pct = {100 * margins[band]:.6g}")
        print(f"tank_fmin_ghz = {ranges[band][0] / 1e9:.6g}")
        print(f"tank_fmax_ghz = {ranges[band][1] / 1e9:.6g}", flush=True)

    # START-UP
    levels = simulate.supply_levels(run_dir)
    for band in BANDS:
        band_dir = run_dir / f"band{band}"
        band_dir.mkdir(parents=True, exist_ok=True)
        start_deck = band_dir / "tank_band_start.cir"
        text = band_deck(ROOT / bench_tank.DECK, start_up=True, vdd=vdd, supply_levels=levels)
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
