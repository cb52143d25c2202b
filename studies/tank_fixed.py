import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies"))
import bench_tank  # noqa: E402
import simulate  # noqa: E402
import tank_band  # noqa: E402
import tuning  # noqa: E402

# A linear capacitor on each node brings the resonance of a tank whose varactor is cut to one fin
# back inside the sweep. It takes no cscale, so that it comes off exactly.
ADDED_F = 300e-15

# Deck lines that each case leaves out, by the start of their names
CASES = {
    "all": (),
    "clock_path": ("Xdivider", "Xcapture_", "Cw_", "Xedge_"),
    "alone": ("Xdivider", "Xcapture_", "Cw_", "Xedge_", "Xretime_", "Xtap_", "Xdriver", "Cpad_", "Rterm"),
}
PAIR = re.compile(r"^(N[np][12]\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+nfin=)(\d+)", re.IGNORECASE)
VARACTOR = re.compile(r"^(Nv[12]\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+nfin=)(\d+)", re.IGNORECASE)


class FixedError(RuntimeError):
    pass


def node_capacitance(resonance_hz, inductance, resistance):
    """Capacitance a node, to ground, that resonates with a differential inductance in series
    with its resistance at resonance_hz."""
    if not (resonance_hz > 0 and inductance > 0 and resistance >= 0):
        raise ValueError("resonance and inductance must be positive and resistance not negative")
    omega = 2 * 3.141592653589793 * resonance_hz
    differential = inductance / (resistance ** 2 + (omega * inductance) ** 2)
    return 2 * differential


def variant(cell_text, name, pair_fins=None, varactor_fins=None, pair_flavour=None):
    """A tank subcircuit renamed, with the pair and the varactor resized, and the pair's threshold
    flavour (lvt, slvt) changed, where asked."""
    lines = cell_text.splitlines()
    words = lines[0].split()
    if len(words) < 2 or words[0].lower() != ".subckt":
        raise FixedError("a subcircuit must begin with .subckt")
    lines[0] = " ".join([words[0], name] + words[2:])
    changed = {"pair": 0, "varactor": 0}
    for index, line in enumerate(lines):
        for kind, pattern, fins in (("pair", PAIR, pair_fins), ("varactor", VARACTOR, varactor_fins)):
            match = pattern.match(line)
            if match and fins is not None:
                lines[index] = pattern.sub(rf"\g<1>{int(fins)}", line)
                changed[kind] += 1
            if match and kind == "pair" and pair_flavour is not None:
                lines[index] = re.sub(r"\b([np]mos)_[a-z]+\b", rf"\g<1>_{pair_flavour}", lines[index], count=1)
    for kind, fins in (("pair", pair_fins), ("varactor", varactor_fins)):
        expected = 4 if kind == "pair" else 2
        if fins is not None and changed[kind] != expected:
            raise FixedError(f"resized {changed[kind]} {kind} devices, {expected} are expected")
    return "\n".join(lines) + "\n"


def case_deck(deck_text, cell, leave_out, added):
    lines = []
    for line in deck_text.splitlines():
        if any(line.strip().lower().startswith(prefix.lower()) for prefix in leave_out):
            continue
        if line.startswith("Xtank "):
            line = f"Xtank ckp ckn vtune band0 band1 vtank 0 {cell}"
            if added:
                line += f"\nCadd_p ckp 0 {ADDED_F:g}\nCadd_n ckn 0 {ADDED_F:g}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if text.count("Xtank ") != 1:
        raise FixedError("the deck holds no single tank")
    return text


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--pair", type=int)
    parser.add_argument("--flavour", choices=("lvt", "slvt"))
    parser.add_argument("--band", type=int, choices=(0, 1, 2, 3), default=0, help="band level for the start-up runs")
    arguments = parser.parse_args(argv)

    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build/tank_fixed"))
    run_dir.mkdir(parents=True, exist_ok=True)
    cell_text = simulate.subckt_text("tank")
    lscale = simulate.corner_param("lscale")
    rscale = simulate.corner_param("rscale")
    vdd = simulate.corner_param("vdd")
    levels = simulate.supply_levels(run_dir)
    template = tank_band.band_deck(ROOT / bench_tank.DECK, start_up=True, vdd=vdd, supply_levels=levels)

    # FIXED PART
    cut_name = "tank_cut"
    cut = run_dir / f"{cut_name}.sp"
    cut.write_text(variant(cell_text, cut_name, arguments.pair, 1, arguments.flavour))
    for case, leave_out in CASES.items():
        deck = run_dir / f"fixed_{case}.cir"
        deck.write_text(case_deck(template, cut_name, leave_out, True).replace(
            "* SMALL SIGNAL AT THE COMMON MODE", f".include {cut}\n* SMALL SIGNAL AT THE COMMON MODE", 1))
        result = tank_band.start_up(run_dir, 0, 0, deck, tag=f"fixed_{case}")
        fixed = node_capacitance(result["resonance_hz"], 2e-9 * lscale, 10.05 * rscale) - ADDED_F
        print(f"fixed_{case}_ff = {fixed * 1e15:.6g}", flush=True)

    # START-UP WITH THE FULL VARACTOR
    cell = "tank_sized"
    sized = run_dir / f"{cell}.sp"
    sized.write_text(variant(cell_text, cell, arguments.pair, None, arguments.flavour))
    deck = run_dir / "start_all.cir"
    deck.write_text(case_deck(template, cell, (), False).replace(
        "* SMALL SIGNAL AT THE COMMON MODE", f".include {sized}\n* SMALL SIGNAL AT THE COMMON MODE", 1))
    for vtune in (0, "{vdd}"):
        result = tank_band.start_up(run_dir, arguments.band, vtune, deck, tag=f"sized_b{arguments.band}")
        name = "low" if vtune == 0 else "high"
        print(f"start_gain_vtune_{name} = {result['gain']:.6g}", flush=True)
        print(f"start_resonance_vtune_{name}_ghz = {result['resonance_hz'] / 1e9:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
