"""Block benches at one corner and, as the lane bench, the whole transistor lane."""

import os
import resource
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulate  # noqa: E402
import steps as steps_store  # noqa: E402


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
    # The driver's tuning and even-odd cases need nothing of the chain, so the blocks bench runs
    # them while the lane bench runs the chain. Its swing points and the model's pad pulses run after
    # the chain, whose retimer levels drive the data pairs, and the training after the model, whose
    # tap it writes through the register block.
    return [
        ("tank", bench_tank.run),
        ("chain_tune", chain.tune),
        ("divider", bench_divider.run),
        ("interpolator", interpolator),
        ("datapath", bench_datapath.run),
        ("driver", bench_driver.run),
        ("chain", chain.run),
        ("swing", bench_driver.swing_run),
        ("model", bench_model.run),
        ("training", bench_training.run),
    ]


def lane_steps():
    import lane
    return [("lane", lane.run)]


# The lane needs the tank's tuning, the interpolator table, the chain's flips, the driver's timing,
# the model's tap and responses and the trained codes. Its block steps are the blocks bench's own, so
# that at one corner the two benches share them through the step store rather than simulating twice.
# It takes the divider before the chain's tank tuning and the chain before the driver, the blocks
# bench each pair the other way round, so that the two benches run them side by side.
LANE_BLOCK_STEPS = ("tank", "divider", "interpolator", "chain_tune", "chain", "driver", "swing", "model", "training")


# The clock path's own short bench: a slip in the tank, divider or interpolator shows here without
# the blocks behind them.
CLOCK_STEPS = ("tank", "divider", "interpolator")


def run_steps(steps, run_dir):
    """Runs the steps in order, each through the step store, prints their figures and returns the
    names of those that failed."""
    figures = {}
    failed = []
    for name, step in steps:
        start = child_cpu_seconds()
        reused = False
        try:
            result, reused = steps_store.run_step(name, step, Path(run_dir) / name, figures)
        except Exception:
            failed.append(name)
            print(f"{name}: FAILED", file=sys.stderr)
            traceback.print_exc()
            result = {}
        seconds = child_cpu_seconds() - start
        figures.update(result)
        for key, value in result.items():
            if isinstance(value, (int, float)) and not isinstance(value, bool) or hasattr(value, "dtype"):
                print(f"{key} = {float(value):.6g}")
        # A step taken from the store cost this bench nothing, and its figures are those of the run that made it.
        print(f"cpu_seconds_{name} = {seconds:.1f}", flush=True)
        print(f"step_reused_{name} = {int(reused)}", flush=True)
    if failed:
        print(f"failed steps: {', '.join(failed)}", file=sys.stderr)
    return failed


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "lane", "clock"):
        print("usage: codat_bench.py blocks|lane|clock", file=sys.stderr)
        return 2
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build/codat_bench"))
    run_dir.mkdir(parents=True, exist_ok=True)

    # The vote scan at the trained codes runs in the blocks bench only, because the lane bench is
    # the critical path of the sign-off and its rows do not read the scan.
    steps = block_steps()
    if argv[1] == "blocks":
        steps += [("scan", vote_scan)]
    elif argv[1] == "clock":
        steps = [step for step in steps if step[0] in CLOCK_STEPS]
    else:
        by_name = dict(steps)
        steps = [(name, by_name[name]) for name in LANE_BLOCK_STEPS] + lane_steps()

    return 1 if run_steps(steps, run_dir) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
