import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import codes  # noqa: E402
import training  # noqa: E402

CASE = ROOT / "tests" / "cases" / "training_ss.hex"
BENCHES = {
    "training": [ROOT / "tb" / "tb_training.sv", ROOT / "tb" / "training_channel.sv"],
    "reset": [ROOT / "tb" / "tb_reset.sv"],
    "datapath": [ROOT / "tb" / "tb_lane_logic.sv"],
    "decoder": [ROOT / "tb" / "tb_interpolator_decode.sv"],
    "count": [ROOT / "tb" / "tb_prbs_count.sv"],
}
REQUIRED = {
    "training": ("cases", "failures", "case_flip_a_x100", "case_flip_b_x100"),
    "reset": ("reset_unknown_outputs", "reset_samples"),
    "datapath": ("failures", "reset_unknown_outputs", "prbs7_mismatches", "prbs31_mismatches", "band_mismatches"),
    "decoder": ("cases", "failures"),
    "count": ("failures", "count_decreases"),
}
DECODER_LINES = "decode_lines.txt"
DECODER_LINE = re.compile(r"(\d+) ([01]{2}) ([01]{%d})" % codes.STEP_LINES)
FIGURE_LINE = re.compile(r"(\w+) = (-?\d+)")
CASE_LINE = re.compile(r"case (\w+): (pass|FAIL)\b.*")
COUNT_CASE = "error_count_saturation"


class BenchError(RuntimeError):
    pass


def require_tool(name):
    if shutil.which(name) is None:
        raise BenchError(f"{name} is not installed")


def compile_bench(name, work):
    executable = work / f"{name}.vvp"
    files = BENCHES[name] + sorted((ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(executable), *map(str, files)],
                            capture_output=True, text=True)
    if result.returncode != 0 or "warning" in result.stderr.lower():
        raise BenchError(f"{name} bench does not compile:\n{result.stderr}")
    return executable


def run_bench(executable, arguments, work):
    result = subprocess.run(["vvp", "-n", str(executable), *arguments], capture_output=True, text=True, cwd=work)
    (work / f"{executable.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{executable.stem} bench failed (exit {result.returncode}):\n{result.stdout}\n{result.stderr}")
    return result.stdout


def parse_output(text, name):
    """Figures and case lines of one bench; a stray line, a duplicate or a missing figure raises."""
    figures = {}
    cases = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        figure = FIGURE_LINE.fullmatch(line)
        verdict = CASE_LINE.fullmatch(line)
        if figure:
            if figure.group(1) in figures:
                raise BenchError(f"{name}: {figure.group(1)} printed twice")
            figures[figure.group(1)] = int(figure.group(2))
        elif verdict:
            if any(case == verdict.group(1) for case, _, _ in cases):
                raise BenchError(f"{name}: case {verdict.group(1)} printed twice")
            cases.append((verdict.group(1), verdict.group(2) == "pass", line))
        else:
            raise BenchError(f"{name}: unparsed line {line!r}")
    missing = [figure for figure in REQUIRED[name] if figure not in figures]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)}")
    return figures, cases


def read_decoder_lines(path):
    """Levels of every control port for each code, from the decoder bench's lines file.

    A missing, repeated or garbled line raises, and so does a file without every code."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"decoder: no lines file ({error})") from error
    levels = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = DECODER_LINE.fullmatch(line.strip())
        if not match:
            raise BenchError(f"decoder: line {number} of {path} is garbled: {line!r}")
        code = int(match.group(1))
        if code >= codes.CODES or code in levels:
            raise BenchError(f"decoder: code {code} out of range or repeated in {path}")
        bits = match.group(2) + match.group(3)
        levels[code] = {port: float(bit) for port, bit in zip(codes.port_names(), bits)}
    if len(levels) != codes.CODES:
        raise BenchError(f"decoder: {len(levels)} codes in {path}, not {codes.CODES}")
    return levels


def model_mismatches(levels):
    """Codes whose RTL lines differ from the benches' model of the register outputs."""
    return sum(1 for code, found in levels.items() if found != codes.code_levels(code, 1))


def count_case(count):
    """The case line of the error count bench, which counts to saturation."""
    figures, _ = count
    passed = figures["failures"] == 0 and figures["count_decreases"] == 0
    verdict = "pass" if passed else "FAIL"
    return (COUNT_CASE, passed,
            f"case {COUNT_CASE}: {verdict} failures={figures['failures']} decreases={figures['count_decreases']}")


def summarise(training, reset, datapath, decoder, count, line_mismatches):
    """The bench's figures from the five parsed outputs and the decoder's mismatches against the
    code model; counts that disagree raise."""
    training_figures, cases = training
    reset_figures, _ = reset
    datapath_figures, _ = datapath
    decoder_figures, _ = decoder
    count_figures, _ = count
    failed = sum(1 for _, passed, _ in cases if not passed)
    if training_figures["cases"] != len(cases):
        raise BenchError(f"training: cases = {training_figures['cases']} but {len(cases)} case lines")
    if training_figures["failures"] != failed:
        raise BenchError(f"training: failures = {training_figures['failures']} but {failed} failed case lines")
    if reset_figures["reset_samples"] <= 0:
        raise BenchError("reset: no samples taken")
    if decoder_figures["cases"] != codes.CODES:
        raise BenchError(f"decoder: cases = {decoder_figures['cases']}, not {codes.CODES}")
    count_failed = 0 if count_case(count)[1] else 1
    return {
        "failures": (training_figures["failures"] + datapath_figures["failures"]
                     + decoder_figures["failures"] + line_mismatches + count_failed),
        "cases": len(cases) + 1,
        "reset_unknown_outputs": reset_figures["reset_unknown_outputs"],
        "training_failures": training_figures["failures"],
        "datapath_failures": datapath_figures["failures"],
        "datapath_unknown_samples": datapath_figures["reset_unknown_outputs"],
        "case_flip_a_x100": training_figures["case_flip_a_x100"],
        "case_flip_b_x100": training_figures["case_flip_b_x100"],
        "decoder_cases": decoder_figures["cases"],
        "decoder_failures": decoder_figures["failures"],
        "decoder_model_mismatches": line_mismatches,
        "count_failures": count_figures["failures"],
        "count_decreases": count_figures["count_decreases"],
    }


def main(argv):
    parser = argparse.ArgumentParser(
        description="Logic bench: training around a case, reset test, PRBS datapath, interpolator decoder, "
                    "error count to saturation.")
    parser.add_argument("--case", type=Path, default=CASE, help="training case file")
    parser.add_argument("--out", type=Path, default=None, help="work folder (default $SIGNOFF_DIR or build/logic)")
    arguments = parser.parse_args(argv)

    try:
        for tool in ("iverilog", "vvp"):
            require_tool(tool)
        case = arguments.case.resolve()
        try:
            training.check_case(case)
        except training.TrainingError as error:
            raise BenchError(str(error)) from error
        work = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")
        work = work.resolve()
        work.mkdir(parents=True, exist_ok=True)

        lines_file = work / DECODER_LINES
        lines_file.unlink(missing_ok=True)
        extras = {"training": [f"+case={case}"], "decoder": [f"+lines:{lines_file}"]}
        outputs = {}
        for name in BENCHES:
            executable = compile_bench(name, work)
            outputs[name] = parse_output(run_bench(executable, extras.get(name, []), work), name)
        line_mismatches = model_mismatches(read_decoder_lines(lines_file))
        figures = summarise(outputs["training"], outputs["reset"], outputs["datapath"], outputs["decoder"],
                            outputs["count"], line_mismatches)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for _, _, line in outputs["training"][1] + [count_case(outputs["count"])]:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
