import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import steps  # noqa: E402


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    for name, text in {"benches/bench.py": "x = 1\n", "spice/cell.sp": ".subckt cell a\n.ends\n",
                       "channel/build.py": "pads = 150e-15\n", "model/statistical.py": "jitter = 0.5e-12\n"}.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell a\n.ends\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt",
                   "SIGNOFF_DIR": str(tmp_path / "run")}
    return root, environment, tmp_path


class Counting:
    def __init__(self, reads=("a",), result=None):
        self.calls = 0
        self.reads = reads
        self.result = result

    def __call__(self, run_dir, figures):
        self.calls += 1
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / "table.txt").write_text(f"call {self.calls}\n")
        total = sum(figures[key] for key in self.reads)
        figures["table"] = str(run_dir / "table.txt")
        return self.result or {"total": total, "table_path": str(run_dir / "table.txt")}


def test_second_run_with_same_reads_is_taken_from_store(project):
    root, environment, tmp = project
    step = Counting()
    first, reused = steps.run_step("tank", step, tmp / "one" / "tank", {"a": 2.0, "b": 1.0},
                                   store=tmp / "store", environment=environment, root=root)
    assert (first["total"], reused, step.calls) == (2.0, False, 1)

    # b was never read, so its change does not matter; the path is rebased to the new folder
    figures = {"a": 2.0, "b": 5.0}
    second, reused = steps.run_step("tank", step, tmp / "two" / "tank", figures,
                                    store=tmp / "store", environment=environment, root=root)
    assert (second["total"], reused, step.calls) == (2.0, True, 1)
    assert second["table_path"] == str(tmp / "two" / "tank" / "table.txt")
    assert Path(second["table_path"]).read_text() == "call 1\n"
    assert figures["table"] == str(tmp / "two" / "tank" / "table.txt")


def test_changed_read_figure_runs_again(project):
    root, environment, tmp = project
    step = Counting()
    for value, calls in ((2.0, 1), (2.0000001, 2), (2.0, 2)):
        result, _ = steps.run_step("tank", step, tmp / f"run{value}" / "tank", {"a": value},
                                   store=tmp / "store", environment=environment, root=root)
        assert result["total"] == value
        assert step.calls == calls


def test_absent_figure_is_a_read(project):
    root, environment, tmp = project

    def looks(run_dir, figures):
        return {"found": int("a" in figures)}

    first, _ = steps.run_step("tank", looks, tmp / "one", {}, store=tmp / "store", environment=environment, root=root)
    second, reused = steps.run_step("tank", looks, tmp / "two", {"a": 1}, store=tmp / "store",
                                    environment=environment, root=root)
    assert (first["found"], second["found"], reused) == (0, 1, False)


def test_file_figures_compare_by_contents(project):
    root, environment, tmp = project
    step = Counting(reads=())

    def reads_table(run_dir, figures):
        step.calls += 1
        return {"text": Path(figures["table"]).read_text()}

    left, right = tmp / "left.txt", tmp / "right.txt"
    left.write_text("1 2 3\n")
    right.write_text("1 2 3\n")
    steps.run_step("model", reads_table, tmp / "one", {"table": str(left)}, store=tmp / "store",
                   environment=environment, root=root)
    _, reused = steps.run_step("model", reads_table, tmp / "two", {"table": str(right)}, store=tmp / "store",
                               environment=environment, root=root)
    assert reused
    right.write_text("1 2 4\n")
    result, reused = steps.run_step("model", reads_table, tmp / "three", {"table": str(right)},
                                    store=tmp / "store", environment=environment, root=root)
    assert (result["text"], reused, step.calls) == ("1 2 4\n", False, 2)


def test_sources_header_and_settings_are_in_the_key(project):
    root, environment, tmp = project
    key = steps.step_key("tank", environment, root)
    assert steps.step_key("tank", environment | {"SIGNOFF_DIR": "/elsewhere"}, root) == key
    assert steps.step_key("tank", environment | {"SIGNOFF_CORNER": "ss"}, root) != key
    assert steps.step_key("tank", environment | {"CODAT_WIRE_TANK": "2"}, root) != key
    assert steps.step_key("divider", environment, root) != key

    Path(environment["SIGNOFF_HEADER"]).write_text(".param vdd=0.665\n")
    assert steps.step_key("tank", environment, root) != key
    key = steps.step_key("tank", environment, root)
    (root / "benches" / "bench.py").write_text("x = 2\n")
    assert steps.step_key("tank", environment, root) != key


def test_channel_is_read_by_the_channel_steps_only(project):
    root, environment, _ = project
    before = {name: steps.step_key(name, environment, root) for name in ("tank", "chain", "model", "lane")}
    (root / "channel" / "build.py").write_text("pads = 1.5e-12\n")
    after = {name: steps.step_key(name, environment, root) for name in before}
    assert [name for name in before if before[name] != after[name]] == ["model", "lane"]


def test_stream_delays_are_read_by_the_lane_only(project):
    root, environment, _ = project
    (root / "flow").mkdir()
    delays = root / "flow" / "stream_delay.txt"
    delays.write_text("stream_clock_to_q_slow_ps = 287.78\n")
    before = {name: steps.step_key(name, environment, root) for name in ("tank", "chain", "model", "lane")}
    delays.write_text("stream_clock_to_q_slow_ps = 300.0\n")
    after = {name: steps.step_key(name, environment, root) for name in before}
    assert [name for name in before if before[name] != after[name]] == ["lane"]


def test_failed_step_stores_nothing(project):
    root, environment, tmp = project

    def fails(run_dir, figures):
        figures["a"]
        raise RuntimeError("timestep too small")

    with pytest.raises(RuntimeError):
        steps.run_step("chain", fails, tmp / "one", {"a": 1}, store=tmp / "store", environment=environment, root=root)
    step = Counting()
    _, reused = steps.run_step("chain", step, tmp / "two", {"a": 1}, store=tmp / "store", environment=environment,
                               root=root)
    assert (reused, step.calls) == (False, 1)


def test_missing_header_fails(project):
    root, environment, tmp = project
    with pytest.raises(steps.StoreError):
        steps.step_key("tank", environment | {"SIGNOFF_HEADER": str(tmp / "none.spice")}, root)
    with pytest.raises(steps.StoreError):
        steps.step_key("tank", {k: v for k, v in environment.items() if k != "SIGNOFF_NETLIST"}, root)


def test_walking_the_figures_fails(project):
    root, environment, tmp = project

    def walks(run_dir, figures):
        return {"count": len(list(figures))}

    with pytest.raises(steps.StoreError):
        steps.run_step("tank", walks, tmp / "one", {"a": 1}, store=tmp / "store", environment=environment, root=root)


# RUNS SIDE BY SIDE

import simulate  # noqa: E402


def test_side_by_side_keeps_order_and_waits_for_every_call(monkeypatch):
    import time

    monkeypatch.setenv("CODAT_WORKERS", "3")
    ended = []

    def slow(value, delay):
        def call():
            time.sleep(delay)
            ended.append(value)
            return value
        return call

    assert simulate.side_by_side([slow(1, 0.05), slow(2, 0.0), slow(3, 0.02)]) == [1, 2, 3]
    assert sorted(ended) == [1, 2, 3] and ended != [1, 2, 3]

    ended.clear()

    def fails():
        raise simulate.SimulationError("timestep too small")

    with pytest.raises(simulate.SimulationError):
        simulate.side_by_side([fails, slow(4, 0.05)])
    assert ended == [4]


@pytest.mark.parametrize("text", ["0", "two", "-1"])
def test_bad_worker_count_fails(monkeypatch, text):
    monkeypatch.setenv("CODAT_WORKERS", text)
    with pytest.raises(simulate.SimulationError):
        simulate.side_by_side([lambda: 1, lambda: 2])


def test_comment_lines_of_the_header_are_not_in_the_key(project):
    root, environment, _ = project
    key = steps.step_key("tank", environment, root)
    header = Path(environment["SIGNOFF_HEADER"])
    header.write_text("* ss\n" + header.read_text())
    assert steps.step_key("tank", environment, root) == key
    header.write_text(header.read_text().replace("0.7", "0.665"))
    assert steps.step_key("tank", environment, root) != key


# DECKS AND CELLS

NETLIST = """* The cells of bench blocks
.subckt inner a b
R1 a b 1k
.ends
.subckt outer a b
Xin a b
+ inner
.ends
.subckt other a b
R1 a b 2k
.ends
"""


def deck_step(root, calls):
    """A step that 'runs' a deck instantiating outer, through a project file it includes."""
    def step(run_dir, figures):
        calls.append(1)
        run_dir.mkdir(parents=True, exist_ok=True)
        wrapped = run_dir / "deck.cir"
        wrapped.write_text(f"title\n.include {root / 'top.sp'}\n.include generated.inc\n")
        (run_dir / "generated.inc").write_text("X2 c d other_param=1 outer\n")
        steps.simulate.note_deck(root / "benches" / "deck.cir", wrapped)
        return {"value": figures["a"]}
    return step


@pytest.fixture
def decks(project):
    root, environment, tmp = project
    Path(environment["SIGNOFF_NETLIST"]).write_text(NETLIST)
    (root / "benches" / "deck.cir").write_text("title\n.control\n.endc\n")
    (root / "top.sp").write_text("Xtop n1 n2 inner\n")
    return root, environment, tmp


def run_with(root, environment, tmp, calls, tag):
    return steps.run_step("chain", deck_step(root, calls), tmp / tag, {"a": 1}, store=tmp / "store",
                          environment=environment, root=root)


def test_dependencies_name_the_cells_reached_and_the_project_files(decks):
    root, environment, tmp = decks
    calls = []
    run_with(root, environment, tmp, calls, "one")
    meta = json.loads(next((tmp / "store").glob("chain-*/0/meta.json")).read_text())
    assert sorted(meta["decks"]) == ["file benches/deck.cir", "file top.sp", "subckt inner", "subckt outer"]


def test_used_cell_change_runs_again_and_unused_does_not(decks):
    root, environment, tmp = decks
    calls = []
    run_with(root, environment, tmp, calls, "one")
    netlist = Path(environment["SIGNOFF_NETLIST"])
    netlist.write_text(NETLIST.replace("R1 a b 2k", "R1 a b 3k"))
    run_with(root, environment, tmp, calls, "two")
    assert len(calls) == 1
    netlist.write_text(NETLIST.replace("R1 a b 1k", "R1 a b 1.5k"))
    run_with(root, environment, tmp, calls, "three")
    assert len(calls) == 2


@pytest.mark.parametrize("name", ["top.sp", "benches/deck.cir"])
def test_included_file_or_template_change_runs_again(decks, name):
    root, environment, tmp = decks
    calls = []
    run_with(root, environment, tmp, calls, "one")
    (root / name).write_text((root / name).read_text() + "* changed\nR9 a 0 1\n")
    run_with(root, environment, tmp, calls, "two")
    assert len(calls) == 2


def test_missing_include_fails(decks):
    root, environment, tmp = decks
    (root / "top.sp").unlink()
    with pytest.raises(steps.StoreError):
        run_with(root, environment, tmp, [], "one")


def test_model_is_read_by_the_model_steps_only(project):
    root, environment, _ = project
    before = {name: steps.step_key(name, environment, root) for name in ("tank", "chain", "model", "training", "lane")}
    (root / "model" / "statistical.py").write_text("jitter = 1e-12\n")
    after = {name: steps.step_key(name, environment, root) for name in before}
    assert [name for name in before if before[name] != after[name]] == ["model", "training", "lane"]


def test_templates_written_by_a_step_are_not_dependencies(decks):
    root, environment, tmp = decks
    calls = []

    def step(run_dir, figures):
        calls.append(1)
        run_dir.mkdir(parents=True, exist_ok=True)
        template = run_dir / "tune_source.cir"
        template.write_text("title\n.control\n.endc\n")
        wrapped = run_dir / "tune.cir"
        wrapped.write_text(f"title\n.include {root / 'top.sp'}\n")
        steps.simulate.note_deck(template, wrapped)
        built = root / "build" / "run" / "source.cir"
        built.parent.mkdir(parents=True, exist_ok=True)
        built.write_text("title\n")
        steps.simulate.note_deck(built, wrapped)
        return {"value": figures["a"]}

    for tag in ("one", "two"):
        steps.run_step("driver", step, tmp / "outside" / tag, {"a": 1}, store=tmp / "store",
                       environment=environment, root=root)
    meta = json.loads(next((tmp / "store").glob("driver-*/0/meta.json")).read_text())
    assert sorted(meta["decks"]) == ["file top.sp", "subckt inner"]
    assert calls == [1]


def test_result_that_cannot_be_stored_fails_and_stores_nothing(project):
    import numpy as np

    root, environment, tmp = project

    def array_step(run_dir, figures):
        run_dir.mkdir(parents=True, exist_ok=True)
        return {"table": np.arange(3.0)}

    with pytest.raises(TypeError):
        steps.run_step("tank", array_step, tmp / "one", {}, store=tmp / "store", environment=environment, root=root)
    assert not list((tmp / "store").glob("tank-*/*/meta.json"))
