"""The output stage's loss terms and the guard times of the record against the pa condition on the schematic."""

from pathlib import Path

import pytest

from sicdsize import characterise, equations, kits, points, predict, record, runner

ROOT = Path(__file__).resolve().parent.parent
KIT = kits.kit("sg13g2")
NETLIST = KIT.build / "classd_unit.spice"


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: make build first")
    point = next(point for point in points.points(KIT.limits) if point.name == "tt")
    title, body = (ROOT / "tests/cases/decks/pa_split.sp").read_text().split("\n", 1)
    deck = "\n".join([title, *KIT.model_lines(point.process), f".temp {point.temp}", f".param vdd={point.vdd}",
                      *(f".param {key}={value}" for key, value in point.params), body.replace("CELL", str(NETLIST))])
    run = runner.run_all(KIT, [runner.Run("pa split", deck, ("loss_mw", "guard_rise_ps", "guard_fall_ps", "pout"))],
                         tmp_path_factory.mktemp("pa"))[0]
    table = characterise.characterise(KIT, say=lambda text: None)["tt"]
    # the schematic has no wiring, so the prediction leaves the allowance out
    predicted = predict.power(predict.bare(KIT), record.load(KIT.record), table, point)
    return run.values, predicted, point


def test_output_stage_loss(tt):
    measured, predicted, point = tt
    params = dict(point.params)
    p_out = equations.output_power(point.vdd, params["r_unit"], predicted["ron_ohm"], params["fc"], KIT.edge_ps * 1e-12)
    conduction = p_out * predicted["ron_ohm"] / params["r_unit"] * 1e3
    assert measured["loss_mw"] == pytest.approx(conduction + predicted["pd_mw"] + predicted["pcb_mw"], rel=0.25)


def test_guard_times(tt):
    # 10 ps catches the two edges swapped and the rising guard doubled
    measured, predicted, _ = tt
    assert predicted["guard_rise_ps"] == pytest.approx(measured["guard_rise_ps"], abs=10)
    assert predicted["guard_fall_ps"] == pytest.approx(measured["guard_fall_ps"], abs=10)
