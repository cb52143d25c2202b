import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies"))
from wire_study import StudyError, read_figures  # noqa: E402

CODES = ("chain_vtune_v", "trained_code_a", "trained_code_b", "register_tap_code")


def read_codes(path):
    figures = read_figures(path)
    missing = [name for name in CODES if name not in figures]
    if missing:
        raise StudyError(f"no {', '.join(missing)} in {path}")
    return {name: figures[name] for name in CODES}


def model_tables(path):
    """The model step's response tables beside the earlier run's log, which its figures name only as paths."""
    import bench_model
    folder = Path(path).resolve().parent / "model"
    tables = {"model_responses": folder / bench_model.RESPONSE_TABLE, "model_steps": folder / bench_model.STEP_TABLE}
    missing = [str(table) for table in tables.values() if not table.is_file()]
    if missing:
        raise StudyError(f"no model tables {', '.join(missing)} beside {path}")
    return {name: str(table) for name, table in tables.items()}


def main(argv):
    if len(argv) != 2:
        print("usage: lane_step.py COMMAND_LOG", file=sys.stderr)
        return 2
    import lane

    codes = read_codes(argv[1])
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build/lane_step"))
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = read_figures(argv[1])
    figures.update(codes)
    figures.update(model_tables(argv[1]))
    result = lane.run(run_dir / "lane", figures)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in result.items():
        print(f"{name} = {float(value):.6g}")
    seconds = (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)
    print(f"cpu_seconds_lane = {seconds:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except StudyError as error:
        print(f"lane step: {error}", file=sys.stderr)
        sys.exit(1)
