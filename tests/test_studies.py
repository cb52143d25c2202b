import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies"))
import wire_study  # noqa: E402

LIMITS = """
kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[spec]]
name = "far_eye_height"
figure = "lane.far_eye_height_mv"
min = 60
unit = "mV"
corners = ["ss"]

[[spec]]
name = "even_odd"
figure = "blocks.even_odd_ps"
max = 3
unit = "ps"
corners = ["ss"]

[[spec]]
name = "tank_reaches_high"
figure = "blocks.tank_fmax_ghz"
min = 8.0
unit = "GHz"

[[spec]]
name = "stat_eye"
figure = "blocks.stat_eye_width_ui"
min = 0.4
unit = "UI"
corners = ["ss"]

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
"""

CONFIG = """
include = "limits.toml"

[[spec]]
name = "model_lock_a"
figure = "blocks.training_lock_error_a_codes"
min = -2
max = 2
unit = "codes"
corners = ["tt"]
"""

# (case, corner): far_eye_height_mv, even_odd_ps, tank_fmax_ghz, training_lock_error_a_codes
VALUES = {
    ("x1", "tt"): (150, 2.0, 8.9, -0.5),
    ("x1", "ss"): (100, 2.5, 8.95, 0.5),
    ("tank", "tt"): (140, 2.2, 8.7, 1.5),
    ("tank", "ss"): (70, 3.5, 8.6, 0.5),
    ("both", "tt"): (130, 2.4, 8.6, -1.9),
    ("both", "ss"): (50, 2.9, 8.5, 0.5),
}


def log_text(values, extra=""):
    height, even_odd, fmax, lock = values
    return (f"tank_fmax_ghz = {fmax}\ncpu_seconds_tank = 100.0\neven_odd_ps = {even_odd}\n"
            f"  result = step(run_dir / name, figures)\ntraining_lock_error_a_codes = {lock}\n"
            f"far_eye_height_mv = {height}\ncpu_seconds_lane = 2000.0\n{extra}")


@pytest.fixture
def study(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    paths = {}
    for (case, corner), values in VALUES.items():
        if case == "x1":
            path = tmp_path / "baseline" / "lane" / corner / "command.log"
        else:
            path = wire_study.log_path(tmp_path / case, corner)
        path.parent.mkdir(parents=True)
        path.write_text(log_text(values))
        paths[(case, corner)] = path
    return tmp_path, paths


def run(tmp_path):
    out = tmp_path / "study.md"
    wire_study.main(["--root", str(tmp_path), "--config", str(tmp_path / "config.toml"),
                     "--baseline", str(tmp_path / "baseline"), "--baseline-commit", "aaaaaaa",
                     "--commit", "bbbbbbb", "--tank", str(tmp_path / "tank"), "--both", str(tmp_path / "both"),
                     "--corners", "tt ss", "--not-run", "blocks.stat_eye_width_ui=not run: no model",
                     "--out", str(out)])
    return out.read_text()


def table_row(text, name, corner):
    rows = [line for line in text.splitlines() if line.startswith(f"| {name} ") and f" | {corner} | " in line]
    assert len(rows) == 1
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


# KNOWN ANSWER

def test_margins_and_changes(study):
    tmp_path, _ = study
    text = run(tmp_path)

    assert table_row(text, "far_eye_height", "ss")[3:] == [
        ">= 60 mV", "100", "40", "70", "10", "-30", "50", "-10", "-50", "FAIL at both x2"]
    assert table_row(text, "even_odd", "ss")[4:] == ["2.5", "0.5", "3.5", "-0.5", "-1", "2.9", "0.1", "-0.4",
                                                      "FAIL at tank x2"]
    assert table_row(text, "tank_reaches_high (wire_tank 2, 4 at x2)", "tt")[4:7] == ["8.9", "0.9", "8.7"]
    assert table_row(text, "stat_eye", "ss")[4] == "not run: no model"
    assert "logic.failures" not in text
    assert "| 2100 |" in text


def test_row_with_both_limits_takes_the_nearer_one(study):
    tmp_path, _ = study
    cells = table_row(run(tmp_path), "model_lock_a", "tt")
    assert cells[4:] == ["-0.5", "1.5", "1.5", "0.5", "-1", "-1.9", "0.1", "-1.4", "pass"]


def test_row_missed_at_x1_says_so(study):
    tmp_path, paths = study
    paths[("x1", "ss")].write_text(log_text((100, 3.2, 8.95, 0.5)))
    assert table_row(run(tmp_path), "even_odd", "ss")[-1] == "FAIL at tank x2, missed at x1 too"


# BAD INPUT

def test_missing_figure_fails_and_is_written(study):
    tmp_path, paths = study
    paths[("both", "ss")].write_text(log_text(VALUES[("both", "ss")]).replace("far_eye_height_mv = 50\n", ""))
    with pytest.raises(wire_study.StudyError, match="no far_eye_height_mv in the both run at ss"):
        run(tmp_path)
    assert table_row((tmp_path / "study.md").read_text(), "far_eye_height", "ss")[9:] == [
        "missing", "", "", "FAIL at both x2"]


def test_missing_log_fails(study):
    tmp_path, paths = study
    paths[("tank", "tt")].unlink()
    with pytest.raises(wire_study.StudyError, match="missing"):
        run(tmp_path)


@pytest.mark.parametrize("line", ["far_eye_height_mv = 1.2.3", "even_odd_ps = nan", "tank_fmax_ghz = ",
                                  "cpu_seconds_lane = 12 s"])
def test_garbled_line_fails(study, line):
    tmp_path, paths = study
    paths[("tank", "ss")].write_text(log_text(VALUES[("tank", "ss")], extra=line + "\n"))
    with pytest.raises(wire_study.StudyError):
        run(tmp_path)


def test_figure_printed_again_counts_only_with_the_same_value(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("chain_vtune_v = 0.2117\nchain_tank_ghz = 8\nchain_vtune_v = 0.2117\n")
    assert wire_study.read_figures(log) == {"chain_vtune_v": 0.2117, "chain_tank_ghz": 8.0}
    log.write_text("chain_vtune_v = 0.2117\nchain_vtune_v = 0.2118\n")
    with pytest.raises(wire_study.StudyError, match="different"):
        wire_study.read_figures(log)


def test_figure_listed_as_not_run_but_printed_fails(study):
    tmp_path, paths = study
    paths[("tank", "ss")].write_text(log_text(VALUES[("tank", "ss")], extra="stat_eye_width_ui = 0.45\n"))
    with pytest.raises(wire_study.StudyError, match="listed as not run"):
        run(tmp_path)


# CROSSED CORNERS

import crossed_corners  # noqa: E402

STUDY = """
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 0.665
temp = 0
params = { rscale = 1.15, cscale = 1.15, lscale = 1.10 }

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 0.665
temp = 100
params = { rscale = 0.85, cscale = 0.85, lscale = 0.90 }
"""


@pytest.fixture
def crossed(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "study.toml").write_text(STUDY)
    paths = {}
    for corner, values in (("slow_cold", (0, 3.4, 8.2, 0.5)), ("fast_hot_low", (0, 2.9, 7.9, -2.5))):
        path = tmp_path / f"crossed_{corner}" / "spec" / "blocks" / corner / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(log_text(values).replace("far_eye_height_mv = 0\n", "divider_swing_v = 0.3\n"))
        paths[corner] = path
    return tmp_path, paths


def run_crossed(tmp_path):
    out = tmp_path / "crossed.md"
    crossed_corners.main(["--root", str(tmp_path), "--config", str(tmp_path / "config.toml"),
                          "--study", str(tmp_path / "study.toml"), "--runs", str(tmp_path / "crossed"),
                          "--corners", "slow_cold fast_hot_low", "--commit", "ccccccc",
                          "--not-run", "blocks.stat_eye_width_ui=not run: no model", "--out", str(out)])
    return out.read_text()


def test_crossed_corners_judge_each_block_row(crossed):
    tmp_path, _ = crossed
    text = run_crossed(tmp_path)
    assert table_row(text, "even_odd", "") == ["even_odd", "blocks.even_odd_ps", "<= 3 ps", "3.4 FAIL", "2.9 PASS",
                                               "", "", ""]
    assert table_row(text, "tank_reaches_high", "")[3:5] == ["8.2 PASS", "7.9 FAIL"]
    assert table_row(text, "model_lock_a", "")[3:5] == ["0.5 PASS", "-2.5 FAIL"]
    assert table_row(text, "stat_eye", "")[3] == "not run: no model"
    assert "lane.far_eye_height_mv" not in text
    assert "| slow_cold | ss, 0.665 V, 0 C, passives 1.15/1.15/1.1 |" in text
    assert "- even_odd (blocks.even_odd_ps) at slow_cold: 3.4." in text


def test_crossed_corner_with_a_missing_figure_fails(crossed):
    tmp_path, paths = crossed
    paths["fast_hot_low"].write_text(paths["fast_hot_low"].read_text().replace("even_odd_ps = 2.9\n", ""))
    with pytest.raises(wire_study.StudyError, match="even_odd"):
        run_crossed(tmp_path)
    assert table_row((tmp_path / "crossed.md").read_text(), "even_odd", "")[4] == "missing FAIL"


def test_crossed_corner_with_a_garbled_line_fails(crossed):
    tmp_path, paths = crossed
    paths["slow_cold"].write_text(paths["slow_cold"].read_text() + "tank_fmin_ghz = 7,3\n")
    with pytest.raises(wire_study.StudyError, match="not a number"):
        run_crossed(tmp_path)



def test_lane_step_run_apart_joins_its_run(study):
    tmp_path, paths = study
    text = log_text(VALUES[("tank", "ss")])
    paths[("tank", "ss")].write_text(text.replace("far_eye_height_mv = 70\n", "").replace("cpu_seconds_lane", "cpu_seconds_chain"))
    apart = wire_study.lane_path(tmp_path / "tank", "ss")
    apart.parent.mkdir(parents=True)
    apart.write_text("far_eye_height_mv = 70\ncpu_seconds_lane = 3000.0\n")
    text = run(tmp_path)
    assert table_row(text, "far_eye_height", "ss")[6] == "70"
    assert "then `python3 studies/lane_step.py build/tank_ss/spec/lane/ss/command.log`" in text
    assert "| 5100 | lane step stopped at the bench's time limit, run apart |" in text

    apart.write_text("far_eye_height_mv = 70\neven_odd_ps = 3.5\n")
    with pytest.raises(wire_study.StudyError, match="even_odd_ps in both"):
        run(tmp_path)


# SUPPLY RIPPLE

import numpy as np  # noqa: E402

import supply_ripple  # noqa: E402

LANE_DECK = Path(__file__).resolve().parent.parent / "benches" / "lane.cir"


def test_lane_deck_carries_no_ripple_by_default():
    lines = [line.strip() for line in LANE_DECK.read_text().splitlines()]
    params = {line.split()[1].split("=")[0]: line.split("=")[1] for line in lines if line.startswith(".param ripple")}
    assert params == {"ripple_vpp": "0", "ripple_hz": "100e6", "ripple_file": "0"}

    start = lines.index(".if (ripple_file == 1)")
    middle = lines.index(".elseif (ripple_vpp > 0)")
    other = lines.index(".else")
    end = lines.index(".endif")
    assert start < middle < other < end
    assert lines[other + 1:end] == ["Vdd vdd 0 {vdd}"]
    outside = lines[:start] + lines[end + 1:]
    assert not [line for line in outside if "ripple" in line.lower() and not line.startswith(("*", ".param"))]

    wrapped = supply_ripple.simulate.wrap(LANE_DECK.read_text(), "h", "n", {"vtune": "0.15"}).splitlines()
    assert ".param ripple_vpp=0" in wrapped and ".param ripple_file=0" in wrapped


def synthetic_tank(amplitude_s, frequency=8e9, modulation=100e6, stop=33e-9, step=0.25e-12):
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * frequency * (time + amplitude_s * np.sin(2 * np.pi * modulation * time))
    return time, 0.35 + 0.3 * np.sin(phase), 0.35 - 0.3 * np.sin(phase)


def test_tank_timing_of_a_known_wander():
    time, positive, negative = synthetic_tank(5e-12)
    result = supply_ripple.tank_timing(time, positive, negative, 3e-9)
    assert result["tank_frequency_ghz"] == pytest.approx(8.0, abs=0.01)
    assert result["tank_peak_v"] == pytest.approx(0.6, abs=0.001)
    assert 9.0 < result["tank_timing_error_ps"] < 11.5

    quiet = supply_ripple.tank_timing(*synthetic_tank(0.0), 3e-9)
    assert quiet["tank_timing_error_ps"] < 0.05
    assert supply_ripple.tank_timing(time, negative, positive, 3e-9)["tank_timing_error_ps"] == pytest.approx(
        result["tank_timing_error_ps"], rel=0.02)


def test_tank_supply_of_a_known_regulator():
    time = np.arange(0.0, 10e-9, 1e-12)
    supply = 0.70 + 0.01 * np.sign(np.sin(2 * np.pi * 1e9 * time))
    tank_top = 0.63 + 0.001 * np.sin(2 * np.pi * 1e9 * time)
    tank = np.full(time.size, 0.75e-3)
    result = supply_ripple.tank_supply(time, supply, tank_top, tank, tank + 0.09e-3, 3e-9)
    assert result["supply_ripple_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["tank_supply_v"] == pytest.approx(0.63, abs=1e-4)
    assert result["tank_current_ma"] == pytest.approx(0.75)
    assert result["regulator_current_ma"] == pytest.approx(0.09)
    assert result["regulator_headroom_mv"] == pytest.approx(60.0, abs=0.1)

    plain = supply_ripple.tank_supply(time, supply, supply, tank, tank, 3e-9)
    assert plain["supply_ripple_mv"] == pytest.approx(20.0, abs=0.01)
    assert plain["regulator_current_ma"] == 0 and plain["regulator_headroom_mv"] == 0
    with pytest.raises(ValueError):
        supply_ripple.tank_supply(time, supply, tank_top, tank, tank, 20e-9)


def test_tank_deck_runs_on_vdd_by_default():
    lines = [line.strip() for line in (supply_ripple.ROOT / supply_ripple.TANK_DECK).read_text().splitlines()]
    assert ".param tank_regulated=0" in lines
    start = lines.index(".if (tank_regulated == 1)")
    other = lines.index(".else", start)
    assert lines[other + 1:other + 3] == ["Xsupply vtank vbn vdd 0 tank_supply", "Vtank_in supply_in tank_top 0"]
    assert lines[start + 1:start + 3] == ["Xsupply vtank vbn supply_in 0 tank_supply", "Vtank_in vtank tank_top 0"]
    assert "Xtank ckp ckn vtune band0 band1 tank_top 0 tank" in lines and "*@ supply_start" in lines


def test_regulator_deck_prints_every_figure_and_a_missing_one_fails(tmp_path, monkeypatch):
    deck = (supply_ripple.ROOT / supply_ripple.REGULATOR_DECK).read_text()
    for name in supply_ripple.REGULATOR_FIGURES:
        assert f"meas ac {name} " in deck or f'echo "{name} = $&{name}"' in deck

    figures = {name: 1.0 for name in supply_ripple.REGULATOR_FIGURES}
    monkeypatch.setattr(supply_ripple.simulate, "run_deck", lambda deck, folder, **options: (dict(figures), ""))
    assert supply_ripple.regulator_case(tmp_path) == figures
    del figures["rejection_30mhz_db"]
    with pytest.raises(KeyError):
        supply_ripple.regulator_case(tmp_path)


def test_ripple_file_follows_its_bits(tmp_path):
    path = tmp_path / "ripple.txt"
    bits = supply_ripple.write_ripple_file(path, 10e-9)
    data = np.loadtxt(path)
    assert bits.size == 12 and 0 < bits.sum() < 12
    middles = (np.arange(bits.size) + 0.5) * 1e-9
    assert np.interp(middles, data[:, 0], data[:, 1]) == pytest.approx(np.where(bits == 1, 0.5, -0.5))
    assert np.ptp(data[:, 1]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        supply_ripple.write_ripple_file(path, 0.0)


def test_codes_come_from_the_log_and_a_missing_one_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("chain_vtune_v = 0.15163\ntrained_code_a = 82\ntrained_code_b = 98\nregister_tap_code = 13\n")
    assert supply_ripple.read_codes(path) == {"chain_vtune_v": 0.15163, "trained_code_a": 82,
                                              "trained_code_b": 98, "register_tap_code": 13}
    path.write_text("chain_vtune_v = 0.15163\ntrained_code_a = 82\nregister_tap_code = 13\n")
    with pytest.raises(wire_study.StudyError, match="trained_code_b"):
        supply_ripple.read_codes(path)


def test_lane_case_adds_the_ripple_and_then_removes_it(tmp_path, monkeypatch):
    import lane
    seen = []

    def fake_run(run_dir, figures, segments=lane.SEGMENTS):
        assert segments == 1
        supply_ripple.simulate.run_deck("benches/lane.cir", lane.segment_folder(run_dir, 0), params={"vtune": "0.15"})
        return {"far_eye_height_mv": 1.0}

    monkeypatch.setattr(supply_ripple.simulate, "run_deck", lambda deck, folder, params=None, **options:
                        seen.append(params))
    monkeypatch.setattr(lane, "run", fake_run)
    plain = supply_ripple.simulate.run_deck
    supply_ripple.lane_case(tmp_path / "lane", "sine", {})
    supply_ripple.lane_case(tmp_path / "data", "data", {})
    assert seen == [{"vtune": "0.15", "ripple_vpp": 0.02, "ripple_hz": 100e6},
                    {"vtune": "0.15", "ripple_vpp": 0.02, "ripple_file": 1}]
    assert (tmp_path / "data" / "segment1" / "supply_ripple.txt").is_file()
    assert supply_ripple.simulate.run_deck is plain


def test_lane_case_runs_the_lane_as_it_is_with_its_regulator(tmp_path, monkeypatch):
    import lane
    seen = []

    def fake_run(run_dir, figures, segments=lane.SEGMENTS):
        supply_ripple.simulate.run_deck("benches/lane.cir", lane.segment_folder(run_dir, 0), params={"vtune": "0.12"})
        return {"far_eye_height_mv": 1.0}

    monkeypatch.setattr(supply_ripple.simulate, "run_deck", lambda deck, folder, params=None, **options:
                        seen.append((str(deck), options.get("name"), params)))
    monkeypatch.setattr(lane, "run", fake_run)
    supply_ripple.lane_case(tmp_path / "data", "data", {})
    assert seen == [("benches/lane.cir", None, {"vtune": "0.12", "ripple_vpp": 0.02, "ripple_file": 1})]

    lane_lines = [line.strip() for line in (supply_ripple.ROOT / "spice" / "lane.sp").read_text().splitlines()]
    assert "Xsupply vtank vbn vdd vss tank_supply" in lane_lines
    assert [line for line in lane_lines if line.startswith("Xtank ")] == ["Xtank ckp ckn vtune band0 band1 vtank vss tank"]


def test_study_has_no_regulated_lane_copy_left():
    assert not hasattr(supply_ripple, "regulated_lane_deck")
    with pytest.raises(TypeError):
        supply_ripple.lane_case("unused", "data", {}, regulated=True)
    config = (supply_ripple.ROOT / "studies" / "supply_ripple.toml").read_text()
    assert "lane_data_regulated" not in config
    for bench in ("lane_sine", "lane_data"):
        cells = config.split(f'name = "{bench}"')[1].split("minutes")[0]
        assert '"tank_supply"' in cells
