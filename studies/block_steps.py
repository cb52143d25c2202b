import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import codat_bench  # noqa: E402

# Every block step, without the lane and its vote scan, which read no row of a block
BLOCK_STEPS = ("tank", "tank_start", "chain_tune", "divider", "interpolator", "datapath", "driver", "retimer", "chain", "swing",
               "model", "training")


def main(argv):
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build/block_steps"))
    run_dir.mkdir(parents=True, exist_ok=True)

    # The steps named on the command line, with the steps whose figures they read
    wanted = argv[1:] or list(BLOCK_STEPS)
    unknown = [name for name in wanted if name not in BLOCK_STEPS]
    if unknown:
        print(f"unknown block steps: {', '.join(unknown)}; the steps are {', '.join(BLOCK_STEPS)}", file=sys.stderr)
        return 2
    steps = codat_bench.catalogue("blocks")
    return 1 if codat_bench.run_steps(codat_bench.closure(wanted, steps), run_dir, steps) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
