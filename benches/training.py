import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH_SOURCES = [ROOT / "tb" / "tb_training.sv", ROOT / "tb" / "training_channel.sv"]
EXECUTABLE = "tb_training.vvp"
CODES = 128
SLOTS = 8
TAP_CODES = 16
FIGURES = ("finished", "cycles", "reset_code_a", "code_a", "code_b", "locked_a", "locked_b", "timeout_a",
           "timeout_b", "rotation_a", "rotation_b", "steps_a", "steps_b", "tap_code")
FLAGS = ("locked_a", "locked_b", "timeout_a", "timeout_b")
CASE_LINES = 2 * CODES * SLOTS
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
TRACE_LINE = re.compile(r"(\d+) ([AB]) (\d+)")


class TrainingError(RuntimeError):
    pass


def sources():
    return BENCH_SOURCES + sorted((ROOT / "rtl").glob("*.sv"))


def require_tool(name):
    if shutil.which(name) is None:
        raise TrainingError(f"{name} is not installed")


def compile_bench(run_dir):
    """The training bench compiled from the sources into run_dir, on every call."""
    require_tool("iverilog")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    executable = run_dir / EXECUTABLE
    executable.unlink(missing_ok=True)
    files = sources()
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(executable), *map(str, files)],
                            capture_output=True, text=True)
    if result.returncode != 0 or "warning" in result.stderr.lower():
        executable.unlink(missing_ok=True)
        raise TrainingError(f"training bench does not compile:\n{result.stderr}")
    return executable


def check_case(path):
    """A case file: comment lines first, then 2048 values of four hex digits; anything else raises."""
    path = Path(path)
    if not path.is_file():
        raise TrainingError(f"no case file {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    comments = 0
    while comments < len(lines) and lines[comments].startswith("//"):
        comments += 1
    if comments == 0:
        raise TrainingError(f"{path} has no comment lines naming its generator")
    values = lines[comments:]
    if len(values) != CASE_LINES:
        raise TrainingError(f"{path} holds {len(values)} values, not {CASE_LINES}")
    for number, value in enumerate(values, comments + 1):
        if not re.fullmatch(r"[0-9a-fA-F]{4}", value):
            raise TrainingError(f"{path} value line {number} is not four hex digits: {value!r}")


def parse_figures(text):
    """Figures of a single training, every line 'name = integer'; x, z, a stray line or a gap raises."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise TrainingError(f"unparsed line in the training output: {line!r}")
        name, value = match.groups()
        if re.search(r"[xXzZ]", value):
            raise TrainingError(f"{name} read back unknown ({value})")
        if not re.fullmatch(r"-?\d+", value):
            raise TrainingError(f"{name} is not an integer: {value!r}")
        if name in figures:
            raise TrainingError(f"{name} printed twice")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise TrainingError(f"training output lacks {', '.join(missing)}")
    return figures


def read_trace(path):
    """Steps as (step, stream, code); a line that is not 'step stream code' raises."""
    steps = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = TRACE_LINE.fullmatch(line.strip())
        if not match or int(match.group(3)) >= CODES:
            raise TrainingError(f"{path} line {number} is not 'step stream code': {line!r}")
        steps.append((int(match.group(1)), match.group(2), int(match.group(3))))
    return steps


def check_result(figures, tap_code=None):
    if figures["finished"] != 1:
        raise TrainingError(f"training did not end within {figures['cycles']} cycles")
    for name in FLAGS:
        if figures[name] not in (0, 1):
            raise TrainingError(f"{name} = {figures[name]} is not a flag")
    for stream in ("a", "b"):
        if figures[f"locked_{stream}"] == figures[f"timeout_{stream}"]:
            raise TrainingError(f"stream {stream.upper()} ended neither locked nor timed out, or both")
    for name in ("code_a", "code_b", "reset_code_a"):
        if not 0 <= figures[name] < CODES:
            raise TrainingError(f"{name} = {figures[name]} outside 0..{CODES - 1}")
    if tap_code is not None and figures["tap_code"] != tap_code:
        raise TrainingError(f"tap code reads back {figures['tap_code']}, not {tap_code}")


def train(case_path, run_dir, slot=0, slot_b_offset=0, seed=1, tap_code=None, shift_a=0, shift_b=0,
          reset_code_a=None):
    """Runs the RTL training in Icarus on a case file and returns what the register block reads back.

    Stream A is read at boundary slot and B at slot + slot_b_offset. shift_a and shift_b move a
    stream's timing by whole codes, and reset_code_a, when given, is written before training."""
    case_path = Path(case_path).resolve()
    check_case(case_path)
    for name, value in (("slot", slot), ("slot_b_offset", slot_b_offset), ("seed", seed),
                        ("shift_a", shift_a), ("shift_b", shift_b)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise TypeError(f"{name} must be an integer, not {value!r}")
    if not 0 <= slot < SLOTS:
        raise ValueError(f"slot {slot} outside 0..{SLOTS - 1}")
    if tap_code is not None and not 0 <= tap_code < TAP_CODES:
        raise ValueError(f"tap code {tap_code} outside 0..{TAP_CODES - 1}")
    if reset_code_a is not None and not 0 <= reset_code_a < CODES:
        raise ValueError(f"reset code {reset_code_a} outside 0..{CODES - 1}")

    require_tool("vvp")
    run_dir = Path(run_dir).resolve()
    executable = compile_bench(run_dir)
    trace = run_dir / f"training_trace_slot{slot}_b{slot_b_offset}_seed{seed}.txt"
    trace.unlink(missing_ok=True)
    arguments = ["+single", f"+case={case_path}", f"+slot={slot}", f"+slot_b_offset={slot_b_offset % SLOTS}",
                 f"+seed={seed}", f"+shift_a={shift_a}", f"+shift_b={shift_b}", f"+trace={trace}"]
    if tap_code is not None:
        arguments.append(f"+tap={tap_code}")
    if reset_code_a is not None:
        arguments.append(f"+reset_code={reset_code_a}")
    result = subprocess.run(["vvp", "-n", str(executable), *arguments], capture_output=True, text=True, cwd=run_dir)
    if result.returncode != 0:
        raise TrainingError(f"training run failed:\n{result.stdout}\n{result.stderr}")

    figures = parse_figures(result.stdout)
    check_result(figures, tap_code)
    if not trace.is_file():
        raise TrainingError(f"no trace {trace}")
    steps = read_trace(trace)
    for stream in ("A", "B"):
        taken = sum(1 for _, name, _ in steps if name == stream)
        if taken != figures[f"steps_{stream.lower()}"]:
            raise TrainingError(f"trace holds {taken} steps of {stream}, the register {figures[f'steps_{stream.lower()}']}")

    result = {name: figures[name] for name in FIGURES if name != "finished"}
    result.update({name: bool(figures[name]) for name in FLAGS})
    result["trace"] = str(trace)
    return result
