import os
import sys
import traceback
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
    figures = {}
    failed = []
    for name, step in [step for step in steps if step[0] in wanted]:
        start = codat_bench.child_cpu_seconds()
        try:
            result = step(run_dir / name, figures)
        except Exception:
            failed.append(name)
            print(f"{name}: FAILED", flush=True)
            traceback.print_exc(file=sys.stdout)
            result = {}
        seconds = codat_bench.child_cpu_seconds() - start
        figures.update(result)
        figures[f"cpu_seconds_{name}"] = seconds
        for key, value in result.items():
            if isinstance(value, (int, float)) and not isinstance(value, bool) or hasattr(value, "dtype"):
                print(f"{key} = {float(value):.6g}")
        print(f"cpu_seconds_{name} = {seconds:.1f}", flush=True)

    if failed:
        print(f"failed steps: {', '.join(failed)}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
