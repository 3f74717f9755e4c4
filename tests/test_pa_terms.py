"""The output stage's loss terms and the guard times of the record against the pa condition on the schematic."""

from pathlib import Path

import pytest

from sicdsize import characterise, equations, kits, points, predict, record, report, runner

ROOT = Path(__file__).resolve().parent.parent
KIT = kits.kit("sg13g2")
NETLIST = KIT.build / "classd_unit.spice"


RUNS = {}


def simulate(corner, folder):
    if corner in RUNS:
        return RUNS[corner]
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: make build first")
    point = next(point for point in points.points(KIT.limits) if point.name == corner)
    deck = report.deck(KIT, ROOT / "tests/cases/decks/pa_split.sp", NETLIST, point)
    run = runner.run_all(KIT, [runner.Run("pa split", deck, ("loss_mw", "guard_rise_ps", "guard_fall_ps", "pout"))],
                         folder)[0]
    table = characterise.characterise(KIT, say=lambda text: None)[corner]
    # the schematic has no wiring, so the prediction leaves the allowance out
    predicted = predict.power(predict.bare(KIT), record.load(KIT.record), table, point)
    RUNS[corner] = run.values, predicted, point
    return RUNS[corner]


def test_output_stage_loss(tmp_path):
    measured, predicted, point = simulate("tt", tmp_path)
    params = dict(point.params)
    p_out = equations.output_power(point.vdd, params["r_unit"], predicted["ron_ohm"], params["fc"], KIT.edge_ps * 1e-12)
    conduction = p_out * predicted["ron_ohm"] / params["r_unit"] * 1e3
    assert measured["loss_mw"] == pytest.approx(conduction + predicted["pd_mw"] + predicted["pcb_mw"], rel=0.25)


# 10 ps catches the rising guard doubled, and 5 ps the two edges swapped; the falling guard lies within a few ps
# of zero, so its sense is not tested. Two cases miss: the rising guard at slow_hot (31.5 ps predicted against
# 19.8 measured) and the falling guard at fs (1.9 against -3.3), design review A4.
MISSES = {("slow_hot", "rise"), ("fs", "fall")}


@pytest.mark.parametrize("edge, tolerance", [("rise", 10), ("fall", 5)])
@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold", "sf", "fs"])
def test_guard_times(request, tmp_path, corner, edge, tolerance):
    if (corner, edge) in MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason="listed miss of the guard-time equation, design review A4"))
    measured, predicted, _ = simulate(corner, tmp_path)
    assert predicted[f"guard_{edge}_ps"] == pytest.approx(measured[f"guard_{edge}_ps"], abs=tolerance)
