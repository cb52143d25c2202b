"""Training of both interpolators by the RTL in Icarus, on the timing model built at this corner."""

import sys
from pathlib import Path

import codes
import training

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import timing  # noqa: E402

CASE_FILE = "training_case.hex"
READ_SLOT = 0
SEED = 1


def unfolded_error(lock, flip):
    """Signed lock - flip in codes on the circle of 128 codes (-64 to 64)."""
    return (lock - flip + codes.CODES / 2) % codes.CODES - codes.CODES / 2


def lock_report(trained, table, flips):
    """RTL codes against the model's expected locks and the chain's flips, folded into one tank period
    and unfolded, with the whole tank periods that the fold takes off."""
    reset_a = trained["reset_code_a"]
    expected_a = timing.lock_code(table, flips["a"], reset_a)
    expected_b = timing.lock_code(table, flips["b"], round(expected_a) + timing.HALF_TANK_PERIOD_CODES)
    report = {
        "training_model_lock_a": expected_a,
        "training_model_lock_b": expected_b,
        "training_code_step_b_codes": (trained["code_b"] - trained["code_a"]) % codes.CODES,
    }
    for stream in ("a", "b"):
        folded = timing.lock_error(trained[f"code_{stream}"], flips[stream])
        unfolded = unfolded_error(trained[f"code_{stream}"], flips[stream])
        report[f"training_lock_error_{stream}_codes"] = folded
        report[f"training_lock_error_{stream}_unfolded_codes"] = unfolded
        report[f"training_lock_periods_{stream}"] = round((unfolded - folded) / timing.TANK_PERIOD_CODES)
    return report


def run(run_dir, figures):
    if "tap_code" not in figures:
        raise KeyError("training writes the driver step's tap_code of the same run, and it is missing")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    table = timing.PhaseTable.from_file(figures["interpolator_table"], 1e9 * figures["chain_tank_ghz"],
                                        1e-12 * figures["interpolator_period_ps"])
    flips = {"a": figures["chain_flip_code_a"], "b": figures["chain_flip_code_b"]}

    # MODEL CASE OF THIS CORNER
    case = run_dir / CASE_FILE
    timing.write_case(case, table, flips["a"], flips["b"],
                      run=f"the block steps of this bench run ({run_dir})",
                      command="python3 benches/codat_bench.py blocks")

    # RTL TRAINING
    tap_code = int(figures["tap_code"])
    trained = training.train(case, run_dir, slot=READ_SLOT, seed=SEED, tap_code=tap_code)
    figures["training_trace"] = trained["trace"]

    result = {
        "trained_code_a": trained["code_a"],
        "trained_code_b": trained["code_b"],
        "training_locked_a": int(trained["locked_a"]),
        "training_locked_b": int(trained["locked_b"]),
        "training_timeout_a": int(trained["timeout_a"]),
        "training_timeout_b": int(trained["timeout_b"]),
        "training_rotation_a": trained["rotation_a"],
        "training_rotation_b": trained["rotation_b"],
        "training_steps_a": trained["steps_a"],
        "training_steps_b": trained["steps_b"],
        "register_tap_code": trained["tap_code"],
    }
    result.update(lock_report(trained, table, flips))
    return result
