"""Divider and bias bench: swing, edges, quadrature, launch clock duty and currents."""

from pathlib import Path

import simulate
import tuning

TUNE_DECK = "benches/divider_tune.cir"
DIVIDER_DECK = "benches/divider.cir"
TARGET_GHZ = 8.0
TUNING_STEPS = 4

DIVIDER_FIGURES = ("tank_frequency_ghz", "divider_frequency_ghz", "divider_swing_v", "divider_high_v",
                   "divider_rise_ps", "divider_quadrature_error_ps", "divider_current_ma",
                   "bias_current_ma", "launch_duty_pct", "launch_delay_ps")

# Measures inside the deck's loop over nodes print once a node.
DIVIDER_LOOP_MEASURES = ("top", "bottom", "rise_low", "rise_high")


def check_division(tank_ghz, divider_ghz, tolerance=0.01):
    """Raises unless the divider output runs at a quarter of the tank frequency."""
    if not (tank_ghz > 0 and divider_ghz > 0):
        raise ValueError(f"no clock: tank {tank_ghz} GHz, divider {divider_ghz} GHz")
    ratio = tank_ghz / divider_ghz
    if abs(ratio - 4) > 4 * tolerance:
        raise ValueError(f"divider runs at 1/{ratio:.3f} of the tank, not 1/4")


def worst_duty(duties):
    """The duty cycle in percent that lies farthest from 50."""
    duties = list(duties)
    if not duties:
        raise ValueError("no duty cycle")
    for duty in duties:
        if not 0 < duty < 100:
            raise ValueError(f"duty cycle {duty} % is not a running clock")
    return max(duties, key=lambda duty: abs(duty - 50))


def tank_frequency(run_dir, band, vtune):
    figures, _ = simulate.run_deck(TUNE_DECK, run_dir, params={"vtune": f"{vtune:.6f}", "band": band},
                                   expect=("tank_frequency_ghz",), name=f"divider_tune_b{band}_{vtune:.4f}")
    return figures["tank_frequency_ghz"]


def find_vtune(run_dir, supply, target=TARGET_GHZ):
    """Band and tuning of the tank with its divider load onto target GHz over vtune 0 to supply."""
    return tuning.tune_banded(lambda band, vtune: 1e9 * tank_frequency(run_dir, band, vtune), 1e9 * target,
                              (0.0, supply), ends_together=simulate.side_by_side, steps=TUNING_STEPS)


def divider_on_target(run_dir, supply, target=TARGET_GHZ):
    """Band, tuning and figures of the divider deck itself, its tank on target GHz.

    The deck's interpolator and launch loads pull its tank off the tuning deck's law, so the band
    and vtune are found on the short tuning deck, then vtune is found again for the offset that
    the divider deck itself shows. The figures are those of the divider run at the vtune returned."""
    runs = {}

    def divider_at(band, vtune):
        figures, _ = simulate.run_deck(DIVIDER_DECK, run_dir, params={"vtune": f"{vtune:.6f}", "band": band},
                                       expect=DIVIDER_FIGURES, repeated=DIVIDER_LOOP_MEASURES,
                                       name=f"divider_b{band}_{vtune:.6f}")
        runs[vtune] = figures
        return 1e9 * figures["tank_frequency_ghz"]

    tuned = tuning.follow_banded(divider_at, 1e9 * target,
                                 lambda band, vtune: 1e9 * tank_frequency(run_dir, band, vtune),
                                 (0.0, supply), cheap_steps=TUNING_STEPS, ends_together=simulate.side_by_side)
    return tuned, runs[tuned.vtune]


def corner_supply():
    header = Path(simulate.corner_files()[0]).read_text()
    for line in header.splitlines():
        words = line.replace("=", " = ").split()
        if words[:1] == [".param"] and "vdd" in words:
            return float(words[words.index("vdd") + 2])
    raise ValueError("no vdd in the corner header")


def run(run_dir, figures=None):
    """Divider figures at the corner in SIGNOFF_HEADER, tank banded and tuned onto 8 GHz."""
    run_dir = Path(run_dir)
    tuned, divider = divider_on_target(run_dir, corner_supply())
    vtune = tuned.vtune

    check_division(divider["tank_frequency_ghz"], divider["divider_frequency_ghz"])
    if divider["divider_rise_ps"] <= 0:
        raise ValueError(f"rise time {divider['divider_rise_ps']} ps: edges out of order")

    result = {name: divider[name] for name in DIVIDER_FIGURES}
    result["divider_band"] = tuned.band
    result["divider_vtune_v"] = vtune
    result["divider_tune_error_pct"] = 100 * tuned.error
    return result
