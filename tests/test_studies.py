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

import subprocess  # noqa: E402

import numpy as np  # noqa: E402

import supply_ripple  # noqa: E402

LANE_DECK = Path(__file__).resolve().parent.parent / "benches" / "lane.cir"
RUN_CODES = "chain_band = 2\nchain_vtune_v = 0.15163\ntrained_code_a = 82\ntrained_code_b = 98\nregister_tap_code = 13\n"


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
    return time, 0.30 + 0.3 * np.sin(phase), 0.30 - 0.3 * np.sin(phase)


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
    square = np.sign(np.sin(2 * np.pi * 1e9 * time))
    supply = 0.70 + 0.01 * square
    tank_top = 0.59 + 0.001 * np.sin(2 * np.pi * 1e9 * time)
    bias = 0.30 - 0.002 * square
    tank = np.full(time.size, 3.2e-3)
    result = supply_ripple.tank_supply(time, supply, tank_top, bias, tank, tank + 0.09e-3, 3e-9)
    assert result["supply_ripple_mv"] == pytest.approx(20.0, abs=0.01)
    assert result["tank_supply_ripple_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["tank_supply_v"] == pytest.approx(0.59, abs=1e-4)
    assert result["vbn_ripple_mv"] == pytest.approx(4.0, abs=0.01)
    assert result["vbn_v"] == pytest.approx(0.30, abs=1e-4)
    assert result["tank_current_ma"] == pytest.approx(3.2)
    assert result["regulator_current_ma"] == pytest.approx(0.09)
    assert result["regulator_headroom_mv"] == pytest.approx(100.0, abs=0.1)
    with pytest.raises(ValueError):
        supply_ripple.tank_supply(time, supply, tank_top, bias, tank, tank, 20e-9)


def test_tank_deck_runs_the_tank_on_its_regulator():
    text = (supply_ripple.ROOT / supply_ripple.TANK_DECK).read_text()
    lines = [line.strip() for line in text.splitlines()]
    assert "tank_regulated" not in text and [line for line in lines if line.startswith("Xsupply")] == [
        "Xsupply vtank vbn supply_in 0 tank_supply"]
    assert ".param band=1" in lines
    assert "Xsupply vtank vbn supply_in 0 tank_supply" in lines and "Vtank_in vtank tank_top 0" in lines
    assert "Xtank ckp ckn vtune band0 band1 tank_top 0 tank" in lines and "*@ supply_start" in lines
    assert "Xbias vbn vdd 0 bias" in lines
    assert [line for line in lines if line.startswith("wrdata")] == [
        "wrdata tank_ripple.txt v(ckp) v(ckn) v(vdd) v(tank_top) v(vbn) vtank_in#branch vsupply_in#branch"]


def write_tank_wave(folder, amplitude_s, ripple_v):
    """A wrdata file of the tank deck: a tank of known wander, vdd and the tank supply with known ripple."""
    time, positive, negative = synthetic_tank(amplitude_s)
    square = np.sign(np.sin(2 * np.pi * 1e9 * time))
    columns = [time, positive, negative, 0.70 + ripple_v / 2 * square, 0.59 + ripple_v / 20 * square,
               np.full(time.size, 0.31), np.full(time.size, 3.0e-3), np.full(time.size, 3.1e-3)]
    names = "time v(ckp) v(ckn) v(vdd) v(tank_top) v(vbn) vtank_in#branch vsupply_in#branch"
    np.savetxt(Path(folder) / "tank_ripple.txt", np.column_stack(columns), header=names, comments="")


def test_tank_case_runs_the_band_and_vtune_given_and_measures_the_wave(tmp_path, monkeypatch):
    seen = []

    def fake_run(deck, folder, params=None, **options):
        seen.append((deck, params))
        write_tank_wave(folder, 5e-12 if params.get("ripple_vpp") else 0.0, params.get("ripple_vpp", 0.0))
        return {}, ""

    monkeypatch.setattr(supply_ripple.simulate, "run_deck", fake_run)
    results = supply_ripple.tank_cases(tmp_path, ["none", "sine", "data"], 0.151634, 2)
    assert [params["band"] for _, params in seen] == [2, 2, 2]
    assert {params["vtune"] for _, params in seen} == {"0.151634"}
    assert {deck for deck, _ in seen} == {supply_ripple.TANK_DECK}
    assert (tmp_path / "data" / "supply_ripple.txt").is_file()
    assert results["none"]["tank_timing_error_ps"] < 0.05
    assert 9.0 < results["sine"]["tank_timing_error_ps"] < 11.5
    assert results["data"]["supply_ripple_mv"] == pytest.approx(20.0, abs=0.01)
    assert results["data"]["tank_supply_ripple_mv"] == pytest.approx(2.0, abs=0.01)
    assert results["none"]["supply_ripple_mv"] == 0
    assert results["sine"]["regulator_current_ma"] == pytest.approx(0.1)


def test_a_failed_tank_case_is_kept_beside_the_others(tmp_path, monkeypatch):
    def fake_case(run_dir, case, vtune, band):
        if case == "sine":
            raise supply_ripple.simulate.TimestepTooSmall("'timestep too small' in tank_sine.log")
        return {"tank_timing_error_ps": 1.0}

    monkeypatch.setattr(supply_ripple, "tank_case", fake_case)
    results = supply_ripple.tank_cases(tmp_path, ["none", "sine", "data"], 0.15, 1)
    assert results["none"] == results["data"] == {"tank_timing_error_ps": 1.0}
    assert isinstance(results["sine"], supply_ripple.simulate.TimestepTooSmall)


def test_regulator_deck_prints_every_figure_and_a_missing_one_fails(tmp_path, monkeypatch):
    deck = (supply_ripple.ROOT / supply_ripple.REGULATOR_DECK).read_text()
    for name in supply_ripple.REGULATOR_FIGURES:
        assert f"meas ac {name} " in deck or f'echo "{name} = $&{name}"' in deck
    lines = [line.strip() for line in deck.splitlines()]
    # The op starts from the running levels, because optran stops at the bias core
    assert not any(line.startswith("optran") for line in lines)
    assert any(line.startswith(".nodeset v(xbias.core)") for line in lines)
    assert lines.index("op") == lines.index(".control") + 1

    figures = {name: 1.0 for name in supply_ripple.REGULATOR_FIGURES}
    figures["regulated_v"] = 0.59
    monkeypatch.setattr(supply_ripple.simulate, "run_deck", lambda deck, folder, **options: (dict(figures), ""))
    assert supply_ripple.regulator_case(tmp_path) == figures
    figures["regulated_v"] = 0.02
    with pytest.raises(supply_ripple.CaseFailed, match="reference core is off"):
        supply_ripple.regulator_case(tmp_path)
    figures["regulated_v"] = 0.59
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


def test_codes_come_from_the_log_and_a_missing_or_wrong_one_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(RUN_CODES)
    assert supply_ripple.run_codes(path) == {"chain_band": 2, "chain_vtune_v": 0.15163, "trained_code_a": 82,
                                             "trained_code_b": 98, "register_tap_code": 13}
    path.write_text(RUN_CODES.replace("chain_band = 2\n", ""))
    with pytest.raises(wire_study.StudyError, match="chain_band"):
        supply_ripple.run_codes(path)
    path.write_text(RUN_CODES.replace("chain_band = 2", "chain_band = 4"))
    with pytest.raises(wire_study.StudyError, match="not a band"):
        supply_ripple.run_codes(path)
    path.write_text(RUN_CODES.replace("trained_code_b = 98\n", ""))
    with pytest.raises(wire_study.StudyError, match="trained_code_b"):
        supply_ripple.run_codes(path)
    with pytest.raises(wire_study.StudyError, match="missing"):
        supply_ripple.run_codes(tmp_path / "absent.log")


def test_checkout_names_the_commit_and_changes_to_the_product(monkeypatch):
    head = subprocess.run(["git", "-C", str(supply_ripple.ROOT), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    assert supply_ripple.checkout().startswith(head)

    def fake_git(words, **options):
        answers = {"rev-parse": "abc1234\n", "status": " M spice/bias.sp\n?? benches/new.py\n"}
        return subprocess.CompletedProcess(words, 0, answers[words[3]], "")

    monkeypatch.setattr(supply_ripple.subprocess, "run", fake_git)
    assert supply_ripple.checkout() == "abc1234 with uncommitted changes to spice/bias.sp, benches/new.py"
    monkeypatch.setattr(supply_ripple.subprocess, "run",
                        lambda words, **options: subprocess.CompletedProcess(words, 128, "", "not a git repository"))
    with pytest.raises(wire_study.StudyError, match="not a git repository"):
        supply_ripple.checkout()


def test_the_ngspice_build_comes_from_its_variable(monkeypatch):
    monkeypatch.setenv("FARM_NGSPICE", "1")
    assert supply_ripple.farm_build() == 1
    monkeypatch.setenv("FARM_NGSPICE", "0")
    assert supply_ripple.farm_build() == 0
    monkeypatch.delenv("FARM_NGSPICE")
    assert supply_ripple.farm_build() == 0
    monkeypatch.setenv("FARM_NGSPICE", "yes")
    with pytest.raises(wire_study.StudyError):
        supply_ripple.farm_build()


def fake_lane(seen, deck_params=None):
    """A lane.run that runs the lane deck once through simulate.run_deck, whose fake writes the wrapped deck."""
    import lane

    def run(run_dir, figures, segments=lane.SEGMENTS):
        assert segments == 1
        supply_ripple.simulate.run_deck("benches/lane.cir", lane.segment_folder(run_dir, 0), params={"vtune": "0.15"})
        return {"far_eye_height_mv": 1.0}

    def run_deck(deck, folder, params=None, **options):
        seen.append((str(deck), options.get("name"), params))
        Path(folder).mkdir(parents=True, exist_ok=True)
        text = supply_ripple.simulate.wrap(LANE_DECK.read_text(), "h", "n", params if deck_params is None else deck_params)
        (Path(folder) / "lane.cir").write_text(text)
        return {}, ""

    return run, run_deck


def test_lane_case_adds_the_ripple_and_then_removes_it(tmp_path, monkeypatch):
    import lane
    seen = []
    run, run_deck = fake_lane(seen)
    monkeypatch.setattr(supply_ripple.simulate, "run_deck", run_deck)
    monkeypatch.setattr(lane, "run", run)
    plain = supply_ripple.simulate.run_deck
    assert supply_ripple.lane_case(tmp_path / "lane", "sine", {}) == {"far_eye_height_mv": 1.0}
    supply_ripple.lane_case(tmp_path / "data", "data", {})
    supply_ripple.lane_case(tmp_path / "none", "none", {})
    assert seen == [("benches/lane.cir", None, {"vtune": "0.15", "ripple_vpp": 0.02, "ripple_hz": 100e6}),
                    ("benches/lane.cir", None, {"vtune": "0.15", "ripple_vpp": 0.02, "ripple_file": 1}),
                    ("benches/lane.cir", None, {"vtune": "0.15"})]
    assert not (tmp_path / "none" / "segment1" / "supply_ripple.txt").exists()
    assert (tmp_path / "data" / "segment1" / "supply_ripple.txt").is_file()
    assert supply_ripple.simulate.run_deck is plain


def test_a_lane_deck_that_ran_without_the_ripple_fails(tmp_path, monkeypatch):
    import lane
    run, run_deck = fake_lane([], deck_params={"vtune": "0.15"})
    monkeypatch.setattr(supply_ripple.simulate, "run_deck", run_deck)
    monkeypatch.setattr(lane, "run", run)
    with pytest.raises(supply_ripple.CaseFailed, match="ripple_vpp=0.02"):
        supply_ripple.lane_case(tmp_path / "data", "data", {})
    run, run_deck = fake_lane([], deck_params={"vtune": "0.15", "ripple_vpp": 0.02})
    monkeypatch.setattr(supply_ripple.simulate, "run_deck", run_deck)
    monkeypatch.setattr(lane, "run", run)
    with pytest.raises(supply_ripple.CaseFailed, match="ripple_vpp=0"):
        supply_ripple.lane_case(tmp_path / "none", "none", {})


def test_lane_runs_the_product_regulator():
    lane_lines = [line.strip() for line in (supply_ripple.ROOT / "spice" / "lane.sp").read_text().splitlines()]
    assert "Xsupply vtank vbn vdd vss tank_supply" in lane_lines
    assert [line for line in lane_lines if line.startswith("Xtank ")] == ["Xtank ckp ckn vtune band0 band1 vtank vss tank"]


def test_study_has_no_case_off_the_product_left():
    assert not hasattr(supply_ripple, "regulated_lane_deck")
    with pytest.raises(TypeError):
        supply_ripple.lane_case("unused", "data", {}, regulated=True)
    config = (supply_ripple.ROOT / "studies" / "supply_ripple.toml").read_text()
    assert "_regulated" not in config and "--regulated" not in config and "--band" not in config
    for bench in ("tank", "lane_none", "lane_sine", "lane_data"):
        cells = config.split(f'name = "{bench}"')[1].split("minutes")[0]
        assert '"tank_supply"' in cells and '"bias"' in cells
    with pytest.raises(SystemExit):
        supply_ripple.main(["tank", "codes.log", "--regulated"])


# SUPPLY RIPPLE TABLE

def lane_log(case, errors=0, width=0.8, band=2, failure=None):
    if failure:
        return f"commit: abc1234\nngspice_farm_build = 1\n{case} failed: {failure}\n{case}_cpu_seconds = 12.0\n"
    figures = {"far_eye_height_mv": 150.0, "far_eye_width_ui": width, "far_eye_width_tank_ui": 0.9,
               "prbs_errors": errors, "prbs_bits": 1000, "tank_timing_error_ps": 3.0, "tank_timing_error_rms_ps": 1.0,
               "lane_bit_rate_gbps": 15.96, "lane_settled_bits": 110, "energy_pj_per_bit": 1.1, "lane_band": band,
               "lane_vtune_v": 0.15163, "lane_code_a": 82, "lane_code_b": 98, "lane_tap_code": 13}
    return ("commit: abc1234\nngspice_farm_build = 1\n"
            + "".join(f"{case}_{name} = {value}\n" for name, value in figures.items())
            + f"{case}_cpu_seconds = 2000.0\n")


def tank_log(stopped_sine=False):
    lines = ["commit: abc1234", "ngspice_farm_build = 1", "tank_band = 2", "tank_vtune_v = 0.151630"]
    for index, case in enumerate(supply_ripple.CASES):
        if case == "sine" and stopped_sine:
            lines.append("sine failed: TimestepTooSmall: 'timestep too small' in tank_sine.log")
            continue
        for name, _, _ in supply_ripple.TANK_ROWS:
            lines.append(f"{case}_{name} = {0.5 + index}")
    lines.append("tank_cpu_seconds = 300.0")
    return "\n".join(lines) + "\n"


def regulator_log():
    return ("commit: abc1234 with uncommitted changes to spice/bias.sp\nngspice_farm_build = 1\n"
            + "".join(f"regulator_{name} = -30\n" for name, _, _ in supply_ripple.REGULATOR_ROWS)
            + "regulator_cpu_seconds = 4.0\n")


def study_runs(tmp_path, logs):
    for bench, text in logs.items():
        folder = tmp_path / f"ripple_{bench}" / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    codes = tmp_path / "codes.log"
    codes.write_text(RUN_CODES + lane_log("x").replace("x_", "").replace("ngspice_farm_build = 1\n", "")
                     .replace("cpu_seconds", "cpu_seconds_lane"))
    return codes


BASELINE = ["--baseline-commit", "83b8ab2", "--baseline-command", "signoff sim signoff/codat.toml lane --corner tt",
            "--baseline-farm-ngspice", "1"]


def test_table_writes_every_run_and_every_case(tmp_path):
    codes = study_runs(tmp_path, {"tank": tank_log(), "regulator": regulator_log(), "lane_none": lane_log("none"),
                                  "lane_sine": lane_log("sine", width=0.75),
                                  "lane_data": lane_log("data", errors=3, width=0.41)})
    out = tmp_path / "ripple.md"
    assert supply_ripple.main(["table", str(codes), "--runs", str(tmp_path / "ripple"),
                               *BASELINE, "--out", str(out)]) == 0
    text = out.read_text()
    assert "band 2" in text and "0.151630 V" in text and "every run used the faster ngspice build" in text
    assert text.count("| faster (FARM_NGSPICE=1) |") == 6
    row = next(line for line in text.splitlines() if line.startswith("| far-end eye width on the fitted clock"))
    assert row.split(" | ")[3:] == ["0.8 PASS", "0.8 PASS", "0.75 PASS", "0.41 FAIL |"]
    row = next(line for line in text.splitlines() if line.startswith("| bit errors"))
    assert row.endswith("| 0 PASS | 0 PASS | 0 PASS | 3 FAIL |")
    row = next(line for line in text.splitlines() if line.startswith("| tank timing error against the fitted clock")
               and "tank_timing_error_ps" in line and line.count("|") == 6)
    assert row.split(" | ")[2:] == ["0.5", "1.5", "2.5 |"]
    assert (f"| tank, three cases | abc1234 | `signoff sim studies/supply_ripple.toml tank --corner tt "
            f"--out {tmp_path / 'ripple_tank'} -D codes={codes}` | tt") in text
    assert "| 2000 | ran |" in text and "| 300 | ran |" in text
    assert "| regulator alone | abc1234 with uncommitted changes to spice/bias.sp |" in text
    assert "| lane, no ripple (sign-off lane run) | 83b8ab2 |" in text
    assert "wanders 1.5 ps (sine) and 2.5 ps (PRBS square) peak to peak against the fitted clock, and 0.5 ps" in text
    assert "passes -30 dB" in text
    assert ("width on the fitted clock is 0.8 UI without ripple, 0.75 UI with the sine, 0.41 UI with the PRBS "
            "square,") in text
    assert "3 bit errors in 3000 bits compared" in text


def test_table_records_a_failed_case_and_a_stopped_run(tmp_path):
    codes = study_runs(tmp_path, {"tank": tank_log(stopped_sine=True), "regulator": regulator_log(),
                                  "lane_none": lane_log("none"),
                                  "lane_sine": lane_log("sine", failure="SimulationError: ngspice exited 1"),
                                  "lane_data": "commit: abc1234\nngspice_farm_build = 1\n"
                                               "Traceback (most recent call last):\n"
                                               "MemoryError: out of memory\n"})
    out = tmp_path / "ripple.md"
    supply_ripple.main(["table", str(codes), "--runs", str(tmp_path / "ripple"), *BASELINE,
                        "--out", str(out)])
    text = out.read_text()
    assert "| sine failed: TimestepTooSmall: 'timestep too small' in tank_sine.log |" in text
    assert "sine failed: SimulationError: ngspice exited 1" in text and "data failed: MemoryError: out of memory" in text
    assert "| not printed |" in text and "so no summary is drawn here" in text
    row = next(line for line in text.splitlines() if line.startswith("| tank frequency"))
    assert row.split(" | ")[2:] == ["0.5000", "failed", "2.5000 |"]
    row = next(line for line in text.splitlines() if line.startswith("| bits compared"))
    assert row.endswith("| 1000 PASS | failed | failed |")


def test_table_fails_on_a_garbled_log_other_codes_or_a_missing_run(tmp_path):
    def table(folder, **logs):
        base = {"tank": tank_log(), "regulator": regulator_log(), "lane_none": lane_log("none"), "lane_sine": lane_log("sine"),
                "lane_data": lane_log("data")}
        codes = study_runs(folder, base | logs)
        return supply_ripple.main(["table", str(codes), "--runs", str(folder / "ripple"),
                                   *BASELINE, "--out", str(folder / "ripple.md")])

    with pytest.raises(wire_study.StudyError, match="neither the figures of sine"):
        table(tmp_path / "garbled", lane_sine="commit: abc1234\nngspice_farm_build = 1\nsine_far_eye_height_mv = 150\n")
    with pytest.raises(wire_study.StudyError, match="0 commits"):
        table(tmp_path / "commit", lane_data=lane_log("data").replace("commit: abc1234\n", ""))
    with pytest.raises(wire_study.StudyError, match="chain_band"):
        table(tmp_path / "band", lane_data=lane_log("data", band=1))
    with pytest.raises(wire_study.StudyError, match="no tank_vtune_v"):
        table(tmp_path / "vtune", tank=tank_log().replace("tank_vtune_v = 0.151630\n", ""))
    with pytest.raises(wire_study.StudyError, match="ngspice_farm_build"):
        table(tmp_path / "build", regulator=regulator_log().replace("ngspice_farm_build = 1\n", ""))
    with pytest.raises(wire_study.StudyError, match="names no build"):
        table(tmp_path / "other", regulator=regulator_log().replace("ngspice_farm_build = 1", "ngspice_farm_build = 2"))
    with pytest.raises(wire_study.StudyError, match="missing"):
        codes = study_runs(tmp_path / "absent", {"tank": tank_log(), "regulator": regulator_log(),
                                                 "lane_none": lane_log("none"), "lane_sine": lane_log("sine")})
        supply_ripple.main(["table", str(codes), "--runs", str(tmp_path / "absent" / "ripple"),
                            *BASELINE, "--out", str(tmp_path / "absent.md")])
    with pytest.raises(wire_study.StudyError, match="table needs"):
        supply_ripple.main(["table", "codes.log", "--runs", "r", "--out", "o.md"])


# RUNNER'S FAILED STEPS

def test_failed_steps_reads_the_runners_line(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("tank_fmin_ghz = 7.3\ntank_start: FAILED (TimestepTooSmall: 'timestep too small')\n"
                   "failed or not run: divider, interpolator, tank_start\n")
    assert wire_study.failed_steps(log) == "divider, interpolator, tank_start"
    log.write_text("tank_fmin_ghz = 7.3\ncpu_seconds_tank = 12.0\n")
    assert wire_study.failed_steps(log) == ""
    with pytest.raises(FileNotFoundError):
        wire_study.failed_steps(tmp_path / "absent.log")


def test_failed_steps_reach_the_runs_table(study):
    tmp_path, paths = study
    paths[("both", "ss")].write_text(paths[("both", "ss")].read_text() + "failed or not run: tank_start\n")
    runs = [line for line in run(tmp_path).splitlines() if line.startswith("| wire_tank and wire_local x2 ")]
    assert [line.rstrip(" |").rsplit("|", 1)[1].strip() for line in runs] == ["none", "tank_start"]


def test_baseline_command_is_named_per_corner(study):
    tmp_path, _ = study
    out = tmp_path / "study.md"
    wire_study.main(["--root", str(tmp_path), "--config", str(tmp_path / "config.toml"),
                     "--baseline", str(tmp_path / "baseline"), "--baseline-commit", "aaaaaaa",
                     "--baseline-command", "signoff sim signoff/codat.toml lane --corner {corner} --out base_{corner}",
                     "--commit", "bbbbbbb", "--tank", str(tmp_path / "tank"), "--both", str(tmp_path / "both"),
                     "--corners", "tt ss", "--not-run", "blocks.stat_eye_width_ui=not run: no model",
                     "--out", str(out)])
    text = out.read_text()
    assert "`signoff sim signoff/codat.toml lane --corner ss --out base_ss`" in text
    assert "`signoff sim signoff/codat.toml lane --corner tt --out base_tt`" in text
    assert "signoff run signoff/codat.toml" not in text
