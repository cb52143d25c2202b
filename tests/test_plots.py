import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import plots  # noqa: E402

NEEDED = "tap_code = 15\neven_odd_ps = 3.98\nmodel_unit_interval_ps = 62.32\n"


def test_figures_read_from_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(NEEDED + "chain_vtune_v = 0.31\nchain_vtune_v = 0.31\nnot a figure\n")
    figures = plots.read_figures(log)
    assert figures["chain_vtune_v"] == 0.31 and figures["model_unit_interval_ps"] == 62.32


def test_a_figure_printed_twice_with_two_values_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(NEEDED + "chain_vtune_v = 0.31\nchain_vtune_v = 0.32\n")
    with pytest.raises(ValueError):
        plots.read_figures(log)


@pytest.mark.parametrize("missing", ["tap_code", "even_odd_ps", "model_unit_interval_ps"])
def test_a_log_without_a_needed_figure_fails(tmp_path, missing):
    log = tmp_path / "command.log"
    log.write_text("".join(line + "\n" for line in NEEDED.splitlines() if not line.startswith(missing)))
    with pytest.raises(ValueError):
        plots.read_figures(log)
