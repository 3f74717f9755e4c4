"""Hand calculations of the equation set against ngspice on small testbenches."""

from pathlib import Path

import pytest

from sicdsize import characterise, equations, kits, points, predict, record, runner, topology

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tests/cases/decks"
KIT = kits.kit("sg13g2")
LENGTH = 0.13

# inverter, widths in um
INVERTER = {"n": 2.0, "p": 4.0}
# 40 fF makes the output edges (about 50 ps) slower than the 30 ps input edge, so the input has switched before
# the output has moved far and little charge flows straight through; 80 fF still settles within half a period
C_LOAD = 40e-15

# off stack, widths in um, as wide as the cell's pair so that its leakage competes with the keeper
STACK = {"n": 100.0, "p": 400.0}
# every finger is 5 um wide, as in the cell's pair
FINGER = 5.0
KEEPER_SHAPE = {"w": 0.5, "l": 0.5, "ng": 1}


def point(name):
    return next(point for point in points.points(KIT.limits) if point.name == name)


def device_tables(name):
    return characterise.characterise(KIT, say=lambda text: None)[name]


def deck(file, at, **params):
    """A deck of tests/cases/decks at a point: title, models, temperature, the point's parameters, then the body."""
    title, body = (DECKS / file).read_text().split("\n", 1)
    settings = dict(at.params) | {"vdd": at.vdd} | params
    lines = [title, *KIT.model_lines(at.process), f".temp {at.temp}"]
    lines += [f".param {key}={value:g}" for key, value in settings.items()]
    return "\n".join(lines) + "\n" + body


def keeper_lines(count):
    """The keeper with count diodes a side, drawn from the cell's own topology."""
    if count == 0:
        return ["* no keeper"]
    sizes = {name: size for name, size in record.load(KIT.record)["devices"].items() if not name.startswith("MB")}
    for index in range(1, count + 1):
        sizes[f"MBP{index}"] = sizes[f"MBN{index}"] = KEEPER_SHAPE
    diodes = [device for device in topology.devices({"devices": sizes}) if device.name.startswith("MB")]
    assert len(diodes) == 2 * count and all(device.kind == "pmos" for device in diodes)
    return [f"x{device.name} {device.d} {device.g} {device.s} {device.b} {KIT.pmos} w={device.w:g}u l={device.l:g}u "
            f"ng={device.ng}" for device in diodes]


def test_inverter_supply_power_is_c_v_squared_f(tmp_path):
    at = point("tt")
    fc, vdd = at.param("fc"), at.vdd
    loads = (C_LOAD, 2 * C_LOAD)
    runs = [runner.Run(f"inverter {load * 1e15:g} fF",
                       deck("inverter_supply.sp", at, wn=INVERTER["n"] * 1e-6, wp=INVERTER["p"] * 1e-6,
                            length=LENGTH * 1e-6, cload=load), ("psupply",))
            for load in loads]
    runner.run_all(KIT, runs, tmp_path)
    measured = [run.values["psupply"] for run in runs]

    table = device_tables("tt")
    drain = INVERTER["n"] * table["qd_n"] + INVERTER["p"] * table["qd_p"]
    predicted = [equations.switching_power([load * vdd, drain], vdd, fc) for load in loads]
    assert measured == pytest.approx(predicted, rel=0.15)

    # doubling the capacitor adds one C VDD to the supply charge of every period
    added = equations.switching_power([C_LOAD * vdd], vdd, fc)
    assert measured[1] - measured[0] == pytest.approx(added, rel=0.15)


@pytest.mark.parametrize("count", [0, 2, 3])
@pytest.mark.parametrize("name", ["tt", "fast_cold temp=27"])
def test_off_stack_against_operating_point(tmp_path, name, count):
    at = point(name)
    body = deck("off_stack.sp", at, wn=STACK["n"] * 1e-6, wp=STACK["p"] * 1e-6, length=LENGTH * 1e-6,
                ngn=round(STACK["n"] / FINGER), ngp=round(STACK["p"] / FINGER))
    body = body.replace("KEEPER", "\n".join(keeper_lines(count)))
    run = runner.run_all(KIT, [runner.Run(f"stack {name} keeper {count}", body, ("out_v", "supply_a"))], tmp_path)[0]

    table = device_tables(name)
    vdd = table["vdd"]
    diode = table["keeper"][f"{KEEPER_SHAPE['w']:g}x{KEEPER_SHAPE['l']:g}"]

    def keeper(v):
        return equations.keeper_half(table["volts"], diode, count, v) if count else 0.0

    def up(v):
        return predict.leak(table, "p", LENGTH, v, FINGER) * STACK["p"] + keeper(v)

    def down(v):
        return predict.leak(table, "n", LENGTH, v, FINGER) * STACK["n"] + keeper(v)

    out = equations.solve_off(vdd, up, down)
    assert run.values["out_v"] == pytest.approx(out, abs=0.02 * vdd)
    assert run.values["supply_a"] == pytest.approx(up(vdd - out), rel=0.15)
