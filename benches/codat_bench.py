"""Block benches at one corner and, as the lane bench, the whole transistor lane."""

import os
import resource
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulate  # noqa: E402


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def interpolator(run_dir, figures):
    import bench_interpolator
    result = bench_interpolator.run(run_dir, figures)
    figures["interpolator_table"] = str(Path(run_dir) / bench_interpolator.TABLE_FILE)
    return result


def vote_scan(run_dir, figures):
    """Captured votes at the trained codes and four codes either side."""
    import chain
    return chain.vote_scan(run_dir, figures, int(figures["trained_code_a"]), int(figures["trained_code_b"]),
                           figures["chain_vtune_v"])


def block_steps():
    import bench_tank
    import bench_driver
    import bench_model
    import bench_divider
    import bench_datapath
    import bench_training
    import chain
    # The driver runs after the chain, whose retimer levels drive its data pairs, and the
    # training after the model, whose tap it writes through the register block.
    return [
        ("tank", bench_tank.run),
        ("divider", bench_divider.run),
        ("interpolator", interpolator),
        ("datapath", bench_datapath.run),
        ("chain", chain.run),
        ("driver", bench_driver.run),
        ("model", bench_model.run),
        ("training", bench_training.run),
    ]


def lane_steps():
    import lane
    return [("lane", lane.run)]


# The lane needs the driver's tuning and timing for the pad pulses, the model's tap and responses, the
# interpolator table, the chain's flips and the trained codes. The tank, divider and datapath
# rows are the blocks bench's, so the lane bench leaves those steps out.
LANE_BLOCK_STEPS = ("interpolator", "chain", "driver", "model", "training")


def lane_block_step(step):
    """A block step as the lane bench runs it: the driver without its seeds and swing points,
    whose rows are the blocks bench's, because the pad pulses need only its tuning and timing."""
    name, function = step
    if name == "driver":
        import bench_driver
        return name, lambda run_dir, figures: bench_driver.run(run_dir, figures, timing_only=True)
    return name, function


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "lane"):
        print("usage: codat_bench.py blocks|lane", file=sys.stderr)
        return 2
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build/codat_bench"))
    run_dir.mkdir(parents=True, exist_ok=True)

    # The vote scan at the trained codes runs in the blocks bench only, because the lane bench is
    # the critical path of the sign-off and its rows do not read the scan.
    steps = block_steps()
    if argv[1] == "blocks":
        steps += [("scan", vote_scan)]
    else:
        steps = [lane_block_step(step) for step in steps if step[0] in LANE_BLOCK_STEPS] + lane_steps()

    figures = {}
    failed = []
    for name, step in steps:
        start = child_cpu_seconds()
        try:
            result = step(run_dir / name, figures)
        except Exception:
            failed.append(name)
            print(f"{name}: FAILED", file=sys.stderr)
            traceback.print_exc()
            result = {}
        seconds = child_cpu_seconds() - start
        figures.update(result)
        figures[f"cpu_seconds_{name}"] = seconds
        for key, value in result.items():
            if isinstance(value, (int, float)) and not isinstance(value, bool) or hasattr(value, "dtype"):
                print(f"{key} = {float(value):.6g}")
        print(f"cpu_seconds_{name} = {seconds:.1f}", flush=True)

    if failed:
        print(f"failed steps: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
