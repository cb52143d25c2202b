import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import codat_bench  # noqa: E402
from codat_bench import Step  # noqa: E402


def figures_printed(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return found


def test_a_step_reads_the_figures_of_the_steps_it_needs(tmp_path, capsys):
    steps = {
        "first": Step("first", lambda run_dir, figures: {"level_v": 0.25}),
        "second": Step("second", lambda run_dir, figures: {"double_v": 2 * figures["level_v"]}, ("first",)),
    }
    assert codat_bench.run_steps(["second", "first"], tmp_path, steps) == []
    printed = figures_printed(capsys.readouterr().out)
    assert printed["level_v"] == 0.25
    assert printed["double_v"] == 0.5
    assert "cpu_seconds_first" in printed and "cpu_seconds_second" in printed


def test_a_figure_handed_on_in_place_reaches_the_next_step(tmp_path, capsys):
    def writes(run_dir, figures):
        figures["table"] = "written.txt"
        return {}

    def reads(run_dir, figures):
        return {"name_length": len(figures["table"])}

    steps = {"writes": Step("writes", writes), "reads": Step("reads", reads, ("writes",))}
    assert codat_bench.run_steps(["writes", "reads"], tmp_path, steps) == []
    assert figures_printed(capsys.readouterr().out)["name_length"] == 11


def test_a_step_whose_input_failed_does_not_run(tmp_path, capsys):
    ran = tmp_path / "ran"

    def fails(run_dir, figures):
        raise ValueError("no oscillation")

    def later(run_dir, figures):
        ran.write_text("yes")
        return {"x": 1.0}

    steps = {
        "tune": Step("tune", fails),
        "chain": Step("chain", later, ("tune",)),
        "lane": Step("lane", later, ("chain",)),
        "alone": Step("alone", lambda run_dir, figures: {"alone_v": 1.5}),
    }
    failed = codat_bench.run_steps(["tune", "chain", "lane", "alone"], tmp_path, steps)
    assert sorted(failed) == ["chain", "lane", "tune"]
    assert not ran.exists()
    captured = capsys.readouterr()
    assert "no oscillation" in captured.err
    assert "chain: not run, because tune failed" in captured.err
    assert figures_printed(captured.out)["alone_v"] == 1.5
    assert "x" not in figures_printed(captured.out)


def test_a_step_that_needs_a_step_outside_the_bench_does_not_run(tmp_path, capsys):
    steps = {"tank": Step("tank", lambda run_dir, figures: {}),
             "model": Step("model", lambda run_dir, figures: {"y": 1.0}, ("driver",)),
             "driver": Step("driver", lambda run_dir, figures: {})}
    assert codat_bench.run_steps(["tank", "model"], tmp_path, steps) == ["model"]
    assert "is not run by this bench" in capsys.readouterr().err


def test_a_step_that_returns_no_figures_or_dies_fails(tmp_path):
    steps = {"text": Step("text", lambda run_dir, figures: "0.3 V"),
             "dies": Step("dies", lambda run_dir, figures: os._exit(0))}
    assert sorted(codat_bench.run_steps(["text", "dies"], tmp_path, steps)) == ["dies", "text"]


def test_a_step_waits_after_another_without_reading_it(tmp_path):
    order = tmp_path / "order"

    def note(tag):
        def step(run_dir, figures):
            with open(order, "a") as handle:
                handle.write(tag)
            return {}
        return step

    steps = {"slow": Step("slow", note("slow ")), "beside": Step("beside", note("beside "), (), ("slow",))}
    assert codat_bench.run_steps(["beside", "slow"], tmp_path, steps) == []
    assert order.read_text() == "slow beside "


def test_an_unknown_step_is_refused(tmp_path):
    with pytest.raises(ValueError):
        codat_bench.run_steps(["nokit_step"], tmp_path, {})
    with pytest.raises(ValueError):
        codat_bench.closure(["nokit_step"], {})


def test_closure_puts_the_needs_first():
    steps = {"a": Step("a", None), "b": Step("b", None, ("a",)), "c": Step("c", None, ("b", "a"))}
    assert codat_bench.closure(["c"], steps) == ["a", "b", "c"]
    assert codat_bench.closure(["a", "c"], steps) == ["a", "b", "c"]


def test_each_bench_runs_only_the_steps_behind_its_rows():
    assert codat_bench.bench_steps("blocks", "tt") == ["tank", "tank_drift"]
    assert codat_bench.bench_steps("blocks", "ff") == ["tank", "tank_drift"]
    slow = codat_bench.bench_steps("blocks", "ss")
    assert {"tank", "tank_drift", "driver", "swing", "model", "interpolator"} <= set(slow)
    assert "chain" not in slow and "lane" not in slow
    lane = codat_bench.bench_steps("lane", "ss")
    assert {"chain", "training", "lane", "scan", "model"} <= set(lane)
    assert "tank" not in lane and "swing" not in lane
    assert lane[-1] == "constraint_clock"
    assert codat_bench.catalogue("lane")["constraint_clock"].needs == ("divider", "datapath")
    assert "tank" not in codat_bench.bench_steps("clock", "ss")
    assert "tank_start" in slow and "tank_start" not in lane
    for corner in ("ss_fast_passives", "ff_slow_passives"):
        assert codat_bench.bench_steps("clock_crossed", corner) == ["tank", "divider", "interpolator"]
    with pytest.raises(ValueError):
        codat_bench.bench_steps("nokit", "ss")


def test_every_bench_has_the_steps_that_its_steps_read():
    for bench in codat_bench.BENCHES:
        steps = codat_bench.catalogue(bench)
        for corner in ("tt", "ss", "ff", "ss_fast_passives", "ff_slow_passives"):
            names = codat_bench.bench_steps(bench, corner)
            assert codat_bench.closure(names, steps) == names, (bench, corner)
            for name in names:
                assert set(steps[name].needs) <= set(names), (bench, corner, name)


def test_the_lane_driver_leaves_out_the_seeds():
    import bench_driver
    assert codat_bench.resolve(codat_bench.catalogue("lane")["driver"].function) is bench_driver.timing_run
    assert codat_bench.resolve(codat_bench.catalogue("blocks")["driver"].function) is bench_driver.run


def test_every_step_function_is_found():
    for bench in codat_bench.BENCHES:
        for step in codat_bench.catalogue(bench).values():
            assert callable(codat_bench.resolve(step.function)), step.name
    with pytest.raises(AttributeError):
        codat_bench.resolve("bench_tank.nokit_run")


def test_main_needs_the_corner(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert codat_bench.main(["codat_bench.py", "blocks"]) == 2
    assert codat_bench.main(["codat_bench.py", "nokit"]) == 2
