import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import numpy as np  # noqa: E402

import bench_datapath  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402

USAGE = """usage: sampler_offset.py nominal
       sampler_offset.py seeds FIRST LAST
       sampler_offset.py shift DEVICE MV [DEVICE MV ...]
       sampler_offset.py mux DRIVE_HIGH_V DRIVE_SWING_V
       sampler_offset.py timing"""


class StudyError(RuntimeError):
    pass


# SHIFTED SAMPLER

def shifted_sampler(block_text, shifts):
    """Copy of the edge sampler renamed edge_sampler_seeded, with a threshold shift (V) on each named device."""
    lines = []
    renamed = 0
    found = set()
    for line in block_text.splitlines():
        words = line.split()
        if [word.lower() for word in words[:2]] in ([".subckt", "edge_sampler"], [".ends", "edge_sampler"]):
            line = " ".join([words[0], "edge_sampler_seeded"] + words[2:])
            renamed += words[0].lower() == ".subckt"
        elif words and words[0] in shifts:
            line = f"{line.split('$')[0].rstrip()} delvtrand={shifts[words[0]]:.6g}"
            found.add(words[0])
        lines.append(line)
    if renamed != 1:
        raise StudyError("the block text does not hold exactly one edge_sampler subcircuit")
    missing = sorted(set(shifts) - found)
    if missing:
        raise StudyError(f"no device {', '.join(missing)} in the edge sampler")
    return "\n".join(lines) + "\n"


def parse_shifts(words):
    """Pairs of device name and shift in mV, as volts."""
    if not words or len(words) % 2:
        raise StudyError("shifts come as pairs of device name and millivolts")
    shifts = []
    for name, text in zip(words[::2], words[1::2]):
        try:
            shifts.append((name, float(text) * 1e-3))
        except ValueError:
            raise StudyError(f"shift {text!r} of {name} is not a number") from None
    return shifts


# DECISION TIME

def decision_delays(t, ck, ckb, out, vdd, start):
    """Delay from each rising crossing of ck - ckb after start to the next crossing of out through vdd/2,
    for every period; a period whose output does not change fails."""
    fires = measure.crossings(t, ck - ckb, 0.0, "rise")
    fires = fires[fires >= start]
    edges = measure.crossings(t, out, vdd / 2, "both")
    if fires.size < 3:
        raise StudyError("fewer than three clock edges after the start of the square wave")
    period = np.median(np.diff(fires))
    delays = []
    for fire in fires[:-1]:
        after = edges[(edges > fire) & (edges <= fire + period)]
        if after.size != 1:
            raise StudyError(f"the output crosses {after.size} times in the period after {fire * 1e9:.4f} ns")
        delays.append(after[0] - fire)
    return np.array(delays)


def run_timing(run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    # The bench's square wave changes midway between decisions, so every decision sees the full 10 mV
    simulate.run_deck(simulate.ROOT / bench_datapath.SAMPLER_DECK, run_dir)
    t, (vdd, ck, ckb, out) = bench_datapath.read_columns(run_dir / "edge_sampler.dat",
                                                          ["v(vdd)", "v(ckn)", "v(ckp)", "v(edge)"])
    delays = decision_delays(t, ck, ckb, out, np.median(vdd), bench_datapath.SAMPLER_SQUARE)
    return {"sampler_decision_ps": float(np.max(delays)) * 1e12,
            "sampler_decision_spread_ps": float(np.ptp(delays)) * 1e12}


# RUNS

def run_block(block_text, run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    block_file = run_dir / "edge_sampler_seeded.sp"
    block_file.write_text(block_text)
    deck_file = run_dir / "edge_sampler_seeded.cir"
    deck_file.write_text(bench_datapath.seeded_deck((simulate.ROOT / bench_datapath.SAMPLER_DECK).read_text(),
                                                   block_file))
    return bench_datapath.run_sampler(deck_file, run_dir, window=False)


def run_mux(drive_high, drive_swing, run_dir):
    params = {"drive_high": f"{drive_high:.6f}", "drive_swing": f"{drive_swing:.6f}"}
    mux, _ = simulate.run_deck("benches/mux4.cir", run_dir, params=params, expect=["mux_current_ma"])
    t, columns = bench_datapath.read_columns(run_dir / "mux4.dat", ["v(vdd)", "v(p0)", "v(m_p)", "v(m_n)"])
    figures = bench_datapath.mux_figures(t, *columns, start=bench_datapath.MUX_START)
    figures["mux_current_ma"] = mux["mux_current_ma"]
    return figures


def main(argv):
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build/sampler_offset"))
    if len(argv) < 2 or argv[1] not in ("nominal", "seeds", "shift", "mux", "timing"):
        print(USAGE, file=sys.stderr)
        return 2

    runs = {}
    if argv[1] == "timing":
        runs["late"] = run_timing(run_dir / "timing")
    elif argv[1] == "mux":
        # The mux bench carries the edge sampler on its output, at the interpolator levels given.
        if len(argv) != 4:
            print(USAGE, file=sys.stderr)
            return 2
        runs["mux"] = run_mux(float(argv[2]), float(argv[3]), run_dir / "mux")
    elif argv[1] == "nominal":
        runs["nominal"] = bench_datapath.run_sampler(simulate.ROOT / bench_datapath.SAMPLER_DECK, run_dir / "nominal")
    elif argv[1] == "seeds":
        if len(argv) != 4:
            print(USAGE, file=sys.stderr)
            return 2
        block = simulate.subckt_text("edge_sampler")
        for seed in range(int(argv[2]), int(argv[3]) + 1):
            runs[f"seed{seed}"] = run_block(bench_datapath.seeded_sampler(block, seed), run_dir / f"seed{seed}")
    else:
        block = simulate.subckt_text("edge_sampler")
        for name, shift in parse_shifts(argv[2:]):
            tag = f"{name}_{'m' if shift < 0 else 'p'}{abs(shift) * 1e3:g}"
            runs[tag] = run_block(shifted_sampler(block, {name: shift}), run_dir / tag)

    # Offsets are printed per run. The seeds' rms about zero is the bench's sigma, because the
    # nominal offset is zero by symmetry.
    for tag, figures in runs.items():
        for key, value in figures.items():
            print(f"{key}_{tag} = {float(value):.6g}")
    offsets = [figures["sampler_offset_mv"] for tag, figures in runs.items() if tag.startswith("seed")]
    if offsets:
        print(f"sampler_offset_rms_mv = {(sum(value ** 2 for value in offsets) / len(offsets)) ** 0.5:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
