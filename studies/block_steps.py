import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import codat_bench  # noqa: E402


def main(argv):
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build/block_steps"))
    run_dir.mkdir(parents=True, exist_ok=True)

    # Every block step of the blocks bench, without its vote scan, which reads no row of a block,
    # or the steps named on the command line, in the blocks bench's order.
    steps = codat_bench.block_steps()
    known = [name for name, _ in steps]
    wanted = argv[1:] or known
    unknown = [name for name in wanted if name not in known]
    if unknown:
        print(f"unknown block steps: {', '.join(unknown)}; the steps are {', '.join(known)}", file=sys.stderr)
        return 2
    return 1 if codat_bench.run_steps([step for step in steps if step[0] in wanted], run_dir) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
