"""Block benches at one corner and, as the lane bench, the whole transistor lane."""

import importlib
import multiprocessing
import os
import resource
import sys
import traceback
from multiprocessing.connection import wait
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))

# The specification states the block rows at the slow corner, so the blocks bench runs their steps
# there alone and only the tank elsewhere.
SLOW_CORNER = "ss"


class Step(NamedTuple):
    name: str
    function: object
    needs: tuple = ()       # steps whose figures it reads; it runs only when each of them passed
    after: tuple = ()       # steps it waits for without reading them, to leave the cores to the lane
    nice: int = 0           # off the lane's critical path, so that its simulators yield the cores


# STEP FUNCTIONS

def interpolator(run_dir, figures):
    import bench_interpolator
    result = bench_interpolator.run(run_dir, figures)
    result["interpolator_table"] = str(Path(run_dir) / bench_interpolator.TABLE_FILE)
    return result


def vote_scan(run_dir, figures):
    """Captured votes at the trained codes and the codes either side."""
    import chain
    return chain.vote_scan(run_dir, figures, int(figures["trained_code_a"]), int(figures["trained_code_b"]),
                           figures["chain_vtune_v"], int(figures["chain_band"]))


def catalogue(bench="blocks"):
    """Every step by name, with the steps whose figures it reads. The lane takes the driver's
    tuning and stated even-odd cases without the seeds, which no row of its own reads."""
    # Off the lane's path (tuning, divider and chain, driver, retimer levels and model, training,
    # lane deck): the vote scan and the datapath decks, which run beside the lane deck
    aside = 5 if bench == "lane" else 0
    steps = [
        Step("tank", "bench_tank.run"),
        Step("tank_start", "bench_tank.start_run", ("tank",)),
        Step("tank_drift", "bench_tank.drift_run", ("tank",)),
        Step("chain_tune", "chain.tune"),
        Step("divider", "bench_divider.run"),
        Step("interpolator", "codat_bench.interpolator", ("divider",)),
        Step("driver", "bench_driver.timing_run" if bench == "lane" else "bench_driver.run"),
        Step("retimer", "bench_driver.retimer_run", ("driver",)),
        Step("swing", "bench_driver.swing_run", ("driver", "retimer")),
        Step("model", "bench_model.run", ("driver", "retimer")),
        Step("chain", "chain.run", ("chain_tune", "interpolator")),
        Step("training", "bench_training.run", ("interpolator", "chain", "model")),
        Step("lane", "lane.run", ("chain_tune", "model", "training")),
        Step("scan", "codat_bench.vote_scan", ("chain_tune", "training"), nice=aside),
        Step("datapath", "bench_datapath.run", ("divider", "interpolator"), ("training",), nice=aside),
        Step("constraint_clock", "lane.constraint_clock_figures", ("divider", "datapath")),
    ]
    return {step.name: step for step in steps}


def resolve(function):
    """A step's function, given as itself or as MODULE.NAME of the benches."""
    if callable(function):
        return function
    module, _, name = function.rpartition(".")
    return getattr(importlib.import_module(module), name)


# BENCHES

BENCHES = ("blocks", "lane", "clock", "clock_crossed")


def bench_steps(bench, corner):
    """Names of the steps that a bench runs at a corner: only those behind its own rows there."""
    if bench == "lane":
        # The lane's rows need the tuning, the chain, the model's tap and the training; the vote
        # scan and the block decks that no other bench needs run beside the lane deck.
        return ["chain_tune", "divider", "driver", "retimer", "interpolator", "model", "chain",
                "training", "lane", "scan", "datapath", "constraint_clock"]
    if bench == "blocks":
        if corner == SLOW_CORNER:
            return ["tank", "tank_start", "tank_drift", "driver", "retimer", "divider", "swing", "model",
                    "interpolator"]
        return ["tank", "tank_drift"]
    if bench == "clock":
        return ["divider", "interpolator"]
    if bench == "clock_crossed":
        # The crossed-corner configuration holds the tank rows as well, with the band chosen there.
        return ["tank", "divider", "interpolator"]
    raise ValueError(f"no bench {bench!r}")


def closure(names, steps):
    """The named steps and every step that they read, in the given order with the needs first."""
    ordered = []

    def add(name):
        if name not in steps:
            raise ValueError(f"no step {name!r}; the steps are {', '.join(steps)}")
        if name in ordered:
            return
        for need in steps[name].needs:
            add(need)
        ordered.append(name)

    for name in names:
        add(name)
    return ordered


# RUNNER
# Each step runs in a process of its own, so that its CPU seconds are its own and those of the
# simulators that it starts, and steps whose inputs are ready run side by side.

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def step_process(step, run_dir, figures, connection):
    try:
        if step.nice:
            os.nice(step.nice)
        before = dict(figures)
        result = resolve(step.function)(Path(run_dir) / step.name, figures)
        if not isinstance(result, dict):
            raise TypeError(f"step {step.name} returned {type(result).__name__}, not its figures")
        # Figures that the step handed on in place, besides those it returned
        handed = {key: value for key, value in figures.items() if key not in before or before[key] is not value}
        connection.send(("passed", result, handed, cpu_seconds()))
    except BaseException as error:
        traceback.print_exc()
        connection.send(("failed", f"{type(error).__name__}: {error}", {}, cpu_seconds()))
    finally:
        connection.close()


def printable(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)) or (
        hasattr(value, "dtype") and getattr(value, "shape", None) == ())


def print_figures(name, result, seconds):
    for key, value in result.items():
        if printable(value):
            print(f"{key} = {float(value):.6g}")
    print(f"cpu_seconds_{name} = {seconds:.1f}", flush=True)


def run_steps(names, run_dir, steps=None, start=None):
    """Runs the named steps, each as soon as the steps that it reads have passed, prints their
    figures and returns the names of those that failed or could not run."""
    steps = catalogue() if steps is None else steps
    start = start or multiprocessing.get_context("fork").Process
    pending = list(names)
    unknown = [name for name in pending if name not in steps]
    if unknown:
        raise ValueError(f"no step {', '.join(unknown)}")
    figures, passed, failed, running = {}, set(), [], {}

    while pending or running:
        for name in list(pending):
            step = steps[name]
            blocked = [need for need in step.needs if need in failed or need not in names]
            if blocked:
                pending.remove(name)
                failed.append(name)
                print(f"{name}: not run, because {', '.join(blocked)} "
                      f"{'failed' if all(need in failed for need in blocked) else 'is not run by this bench'}",
                      file=sys.stderr, flush=True)
                continue
            waits = [other for other in step.needs + step.after if other in names and other not in passed
                     and other not in failed]
            if waits:
                continue
            pending.remove(name)
            receiver, sender = multiprocessing.Pipe(duplex=False)
            process = start(target=step_process, args=(step, run_dir, figures, sender))
            process.start()
            sender.close()
            running[receiver] = (name, process)
        if not running:
            if pending:
                raise RuntimeError(f"steps {', '.join(pending)} wait on each other")
            break

        for receiver in wait(list(running)):
            name, process = running.pop(receiver)
            try:
                outcome, result, handed, seconds = receiver.recv()
            except EOFError:
                outcome, result, handed, seconds = "failed", "the step's process ended without a result", {}, 0.0
            process.join()
            if outcome == "passed":
                passed.add(name)
                figures.update(handed)
                figures.update(result)
                print_figures(name, result, seconds)
            else:
                failed.append(name)
                print(f"{name}: FAILED ({result})", file=sys.stderr, flush=True)
                print(f"cpu_seconds_{name} = {seconds:.1f}", flush=True)
    if failed:
        print(f"failed or not run: {', '.join(failed)}", file=sys.stderr)
    return failed


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: codat_bench.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        print("SIGNOFF_CORNER must name the corner", file=sys.stderr)
        return 2
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build/codat_bench"))
    run_dir.mkdir(parents=True, exist_ok=True)
    return 1 if run_steps(bench_steps(argv[1], corner), run_dir, catalogue(argv[1])) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
