import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import codes  # noqa: E402
import logic_bench  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tb" / "tb_interpolator_decode.sv"


def model_line(code):
    levels = codes.code_levels(code, 1)
    bits = "".join(str(int(levels[port])) for port in codes.port_names())
    return f"{code} {bits[:2]} {bits[2:]}"


def model_dump(path, lines=None):
    lines = [model_line(code) for code in range(codes.CODES)] if lines is None else lines
    path.write_text("\n".join(lines) + "\n")
    return path


# ICARUS BENCH

def test_decoder_lines_match_the_code_model(tmp_path):
    # A missing simulator is a failure here, never a skip.
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    executable = tmp_path / "tb_interpolator_decode.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(executable), str(BENCH), *map(str, RTL)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    assert "warning" not in build.stderr.lower(), build.stderr

    lines_file = tmp_path / "lines.txt"
    run = subprocess.run(["vvp", "-n", str(executable), f"+lines:{lines_file}"], capture_output=True, text=True,
                         cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    found = {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", run.stdout, re.MULTILINE)}
    assert found["cases"] == codes.CODES, run.stdout
    assert found["failures"] == 0, run.stderr

    levels = logic_bench.read_decoder_lines(lines_file)
    assert sorted(levels) == list(range(codes.CODES))
    for code in range(codes.CODES):
        assert levels[code] == codes.code_levels(code, 1), code
        assert codes.code_from_levels(levels[code], 1) == code
    assert logic_bench.model_mismatches(levels) == 0


# LINES FILE

def test_model_dump_reads_back(tmp_path):
    levels = logic_bench.read_decoder_lines(model_dump(tmp_path / "lines.txt"))
    assert len(levels) == codes.CODES
    assert logic_bench.model_mismatches(levels) == 0


@pytest.mark.parametrize("edit", ["empty", "short", "repeated", "out_of_range", "short_steps", "bad_digit",
                                  "trailing_text", "no_code"])
def test_garbled_or_short_dump_raises(tmp_path, edit):
    lines = [model_line(code) for code in range(codes.CODES)]
    if edit == "empty":
        lines = []
    elif edit == "short":
        lines = lines[:-1]
    elif edit == "repeated":
        lines[5] = lines[4]
    elif edit == "out_of_range":
        lines.append(model_line(127).replace("127 ", "128 ", 1))
    elif edit == "short_steps":
        lines[92] = lines[92][:-1]
    elif edit == "bad_digit":
        lines[92] = lines[92][:-1] + "x"
    elif edit == "trailing_text":
        lines[92] += " 0"
    else:
        lines[92] = lines[92].split(" ", 1)[1]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_decoder_lines(model_dump(tmp_path / "lines.txt", lines))


def test_missing_dump_raises(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_decoder_lines(tmp_path / "none.txt")


@pytest.mark.parametrize("code, old, new", [(92, "10 ", "01 "), (40, "1111111100", "1111111110"),
                                            (0, "00 0", "00 1")])
def test_wrong_lines_count_as_mismatches(tmp_path, code, old, new):
    lines = [model_line(value) for value in range(codes.CODES)]
    assert old in lines[code]
    lines[code] = lines[code].replace(old, new, 1)
    levels = logic_bench.read_decoder_lines(model_dump(tmp_path / "lines.txt", lines))
    assert logic_bench.model_mismatches(levels) == 1
