"""Initial sizing of classd_unit from the equation set."""

import dataclasses
import math

from . import equations, points, predict, topology
from .predict import LEAK_ROWS, SPLIT_ROWS, STATIC, parked_nodes, parked_state


class SizingError(RuntimeError):
    pass


# the searched variables that are whole numbers
COUNTS = ("keeper_count",)
# channel length of the devices drawn as capacitors on inner nodes, in um
CAP_LENGTH = 0.5


def given(kit, words):
    """{variable: value} from NAME=VALUE words: each a variable that the kit searches, given once, inside its bounds."""
    bounds = {name: (low, high) for name, low, high in kit.search}
    found = {}
    for word in words:
        name, sign, text = word.partition("=")
        if not sign or not name or not text:
            raise SizingError(f"--set {word}: give NAME=VALUE")
        if name not in bounds:
            raise SizingError(f"--set {word}: {name} is not searched; the variables are: {', '.join(bounds)}")
        if name in found:
            raise SizingError(f"--set {word}: {name} is given twice")
        try:
            value = int(text) if name in COUNTS else float(text)
        except ValueError:
            raise SizingError(f"--set {word}: {text} is not a {'whole number' if name in COUNTS else 'number'}") from None
        low, high = bounds[name]
        if not (math.isfinite(value) and low <= value <= high):
            raise SizingError(f"--set {word}: {name} lies from {low:g} to {high:g}")
        found[name] = value
    return found


def _row(rows, name):
    for row in rows:
        if row.name == name:
            return row
    raise SizingError(f"the limits file has no row {name}")


def _fingers(kit, width, finger=None):
    """(total width, fingers), each finger a whole number of 10 nm and at least the kit's minimum."""
    finger = finger or kit.finger_um
    count = max(1, math.ceil(width / finger - 1e-9))
    each = max(kit.wmin, round(width / count, 2))
    return round(each * count, 2), count


def _device(kit, width, length=None, finger=None):
    width, count = _fingers(kit, width, finger)
    return {"w": width, "l": round(length or kit.lmin, 2), "ng": count}


def _long_enough(kit, tables, leak_points, kind, width, drawn=None, name="a device"):
    """A device on a static gate that holds the full supply alone when parked: the shortest length from the
    leakage table that keeps it within its share of the driver's budget, widened to keep its on-resistance."""
    drawn = drawn or kit.lmin
    lengths = sorted(length for length in {float(key.split("_")[1]) for key in next(iter(tables.values()))["leak"]} if length >= drawn)
    for length in lengths:
        device = _device(kit, width * length / drawn, length)
        finger = device["w"] / device["ng"]
        worst = max(predict.leak(tables[point.name], kind, length, tables[point.name]["vdd"], finger) * device["w"] for point in leak_points)
        if worst <= kit.lone_leak_na * 1e-9:
            return device
    raise SizingError(f"no length in the leakage table keeps {name}, a {width:.1f} um {kind}mos, within {kit.lone_leak_na} nA")


def _log_interpolate(pairs, x):
    """y at x from (x, y) pairs, linear in log-log."""
    pairs = sorted((math.log(a), math.log(b)) for a, b in pairs)
    return math.exp(equations.interpolate([a for a, _ in pairs], [b for _, b in pairs], math.log(x)))


def _gate_cap(table, kind):
    """Switched gate capacitance per um of width, Miller charge included."""
    return table[f"qg_{kind}"] / table["vdd"]


def _wired(kit, gate_ff):
    """A node's gate load with the kit's wiring allowance."""
    return gate_ff * (1 + kit.wire_fraction) + kit.wire_ff


def _chain(kit, load_ff, budget_ff):
    """Odd number of inverters and their input capacitances, from the IN gate to the final stages.

    Each stage drives taper times its own input capacitance, wiring included, so the early stages do not
    shrink below what their wires need. The IN gate gets what the synchroniser leaves of the IN limit."""
    for stages in (1, 3, 5, 7, 9):
        inputs, load = [], _wired(kit, load_ff)
        for _ in range(stages + 1):
            inputs.insert(0, load / kit.taper)
            load = _wired(kit, inputs[0])
        if inputs[0] <= budget_ff:
            return stages, inputs
    raise SizingError(f"no chain of up to 9 stages brings {load_ff:.0f} fF down to the {budget_ff:.2f} fF that the IN limit "
                      f"of {kit.cin_max_ff} fF leaves beside the synchroniser")


def _inverter(kit, input_ff, typical):
    cap_n, cap_p = _gate_cap(typical, "n") * 1e15, _gate_cap(typical, "p") * 1e15
    unit = max(kit.wmin, input_ff / (cap_n + kit.beta * cap_p))
    return _device(kit, kit.beta * unit), _device(kit, unit)


def _held_shape(kit, shape):
    """Whether a keeper diode of the table, w x l, has the width and length that --set holds."""
    return all(held is None or math.isclose(held, float(size)) for held, size in zip((kit.keeper_w, kit.keeper_l), shape.split("x")))


class KeeperError(SizingError):
    pass


def size(kit, tables, say=print):
    """The record of the equation set. MP takes the shortest length of the leakage table at which a keeper holds the
    split and the leakage, unless --set holds its length."""
    characterised = sorted(next(iter(tables.values()))["keeper"])
    if not any(_held_shape(kit, shape) for shape in characterised):
        raise SizingError(f"no characterised keeper diode is {kit.keeper_w or 'any'} by {kit.keeper_l or 'any'} um; "
                          f"the shapes are: {', '.join(characterised)}")
    if kit.mp_length:
        return _size(kit, tables, say)
    lengths = sorted(length for length in {float(key.split("_")[1]) for key in next(iter(tables.values()))["leak"]} if length >= kit.lmin)
    missed = []
    for length in lengths:
        try:
            return _size(dataclasses.replace(kit, mp_length=length), tables, say)
        except KeeperError as error:
            missed.append(f"MP at {length:g} um: {error}")
        except SizingError as error:
            missed.append(f"MP at {length:g} um: {error}")
            break
        if length != lengths[-1]:
            say(f"{missed[-1]}; trying the next length of the leakage table")
    raise SizingError("no length of MP sizes the cell; " + (missed[0] if len(missed) == 1 else f"{missed[0]}, and {missed[-1]}"))


def _size(kit, tables, say):
    rows = points.rows(kit.limits)
    pa_points = _row(rows, "pout_ratio").points
    typical = tables[pa_points[0].name] if pa_points[0].process == "tt" else next(
        tables[point.name] for point in pa_points if point.process == "tt")
    params = dict(pa_points[0].params)
    r_load, fc, q_load = params["r_unit"], params["fc"], params["q_load"]

    # output pair: equal on-resistance at the slowest point
    r_target = equations.on_resistance_for(kit.pout_target, equations.edge_factor(fc, kit.edge_ps * 1e-12) ** 2, r_load)
    worst_n = max(pa_points, key=lambda point: tables[point.name]["ron_n"])
    worst_p = max(pa_points, key=lambda point: tables[point.name]["ron_p"])
    # MP longer than the shortest length is widened in proportion, which keeps its on-resistance
    mp_length = kit.mp_length or kit.lmin
    devices = {
        "MN": _device(kit, tables[worst_n.name]["ron_n"] / r_target),
        "MP": _device(kit, tables[worst_p.name]["ron_p"] / r_target * mp_length / kit.lmin, mp_length),
    }

    # final stages, skewed for the guard time; each drives its power gate's area over the fanout
    final_p = devices["MP"]["w"] * devices["MP"]["l"] / kit.lmin * (1 + kit.wire_fraction) / kit.final_fanout
    final_n = devices["MN"]["w"] * (1 + kit.wire_fraction) / kit.final_fanout
    devices["XFP_P"] = _device(kit, final_p)
    devices["XFP_N"] = devices["XFP_C"] = _device(kit, final_p * kit.xfp_series)
    devices["XFN_N"] = _device(kit, final_n)
    devices["XFN_P"] = _device(kit, final_n * kit.xfn_series)
    leak_points = [point for row in rows if row.name in LEAK_ROWS for point in row.points]
    devices["XFN_C"] = _long_enough(kit, tables, leak_points, "p", final_n * kit.xfn_series, name="XFN_C")
    devices["XFP_H"] = devices["XFN_H"] = devices["XFP_R"] = _device(kit, kit.hold_um)

    # enable synchroniser: latch-size devices, since only its IN gates move at the carrier. The master's set path and
    # the slave's reset pull-down are twice that, and the IN gates off the set paths are the smallest. The slave's
    # rising path (SL up, SLB down, ENC up) must settle within the low half period of IN at the slow corner with the
    # wiring of the drawn block, which leaves 20 ps at latch sizes, so its pull-up and inverter pull-down are four times.
    cap_n, cap_p = _gate_cap(typical, "n") * 1e15, _gate_cap(typical, "p") * 1e15
    for name, nets in topology.FIXED.items():
        if name.startswith(("XM_", "XS_")):
            devices[name] = _device(kit, kit.wmin if nets[3] == "IN" else kit.latch_um)
    for name in ("XM_NE", "XM_NL", "XS_NQ"):
        devices[name] = _device(kit, 2 * kit.latch_um)
    devices["XS_PQ"] = devices["XS_IN"] = _device(kit, 4 * kit.latch_um)
    devices["XM_NI"] = _device(kit, kit.latch_um)
    # QM's inverter holds QM against the coupling of QMB's edges, and XM_PQ holds QMB while EN is high and the master
    # waits for IN, against the rise of EN and of IN. At latch size each left its node 0.12 to 0.15 V beyond a rail on
    # the extracted cell at tt, so they are three times. XM_PL stays at latch size, because it fights the set path
    # while ENLB rises. XS_IP, which raises SLB when EN falls, is twice, for the wider ENC buffer on SLB.
    for name in ("XM_IP", "XM_IN", "XM_PQ"):
        devices[name] = _device(kit, 3 * kit.latch_um)
    devices["XS_IP"] = _device(kit, 2 * kit.latch_um)
    # XS_PB holds SL while the cell runs against the rise of IN, which XS_PI, at the top of the slave's pull-up,
    # couples into SL; at latch size SL rose to 1.606 V at sf where a disable met IN's rise
    devices["XS_PB"] = _device(kit, 3 * kit.latch_um)
    fixed_in_ff = sum(devices[name]["w"] * (cap_p if nets[1] == "pmos" else cap_n)
                      for name, nets in topology.FIXED.items() if name.startswith(("XM_", "XS_")) and nets[3] == "IN" and name != "XS_PI")

    # tapered chain down to what the synchroniser leaves of the IN limit, with the slave's IN gate at latch size
    load_ff = (devices["XFP_P"]["w"] + devices["XFN_P"]["w"]) * cap_p + (devices["XFP_N"]["w"] + devices["XFN_N"]["w"]) * cap_n
    stages, inputs = _chain(kit, load_ff, kit.cin_max_ff - fixed_in_ff - kit.latch_um * cap_p)
    for stage in range(1, stages + 1):
        devices[f"XD{stage}_P"], devices[f"XD{stage}_N"] = _inverter(kit, inputs[stage], typical)
    gate_unit = max(kit.wmin, inputs[0] / (kit.beta * cap_n + kit.beta * cap_p))
    # XG_PB holds N1 at VDD against the rise of IN while parked, so it is twice XG_PA; its gate is ENC, which adds
    # nothing to the IN load
    devices["XG_PA"] = _device(kit, kit.beta * gate_unit)
    devices["XG_PB"] = _device(kit, 2 * kit.beta * gate_unit)
    devices["XG_NA"] = devices["XG_NB"] = _device(kit, kit.beta * gate_unit)
    # XG_C's gate area is five times that of the two nmos on G1: at three times, G1 fell to 0.13 V below VSS at
    # fast_cold once XS_IP's wider reset path made ENC fall faster
    devices["XG_C"] = _device(kit, 5 * (devices["XG_NA"]["w"] + devices["XG_NB"]["w"]) * kit.lmin / CAP_LENGTH, CAP_LENGTH)

    # the slave's IN gate, on the slowest set path, takes what is left under the IN limit, up to twice the latch size.
    # ENC is buffered by an inverter whose nmos is twice as wide as the input gate's and holds ENC against the
    # coupling from G1, and whose pmos, on the rising path, is half again as wide as XG_PB. Its gate area also loads
    # SLB against the coupling of SL's rise, which left SLB 0.10 V above VDD at sf with the nmos at half that width.
    spare_um = (kit.cin_max_ff - inputs[0] - fixed_in_ff) / cap_p
    devices["XS_PI"] = _device(kit, min(2 * kit.latch_um, math.floor(spare_um * 100) / 100))
    devices["XS_ON"] = _device(kit, 2 * devices["XG_NB"]["w"])
    devices["XS_OP"] = _device(kit, 1.5 * devices["XG_PB"]["w"])

    # a falling EN must reach ENC within a period whatever IN does, so XM_PE, which starts the asynchronous reset,
    # is as wide as the input gate's pmos
    devices["XM_PE"] = devices["XG_PA"]
    sync_in_ff = fixed_in_ff + devices["XS_PI"]["w"] * cap_p

    # late disable: a weak pull-up charges D for a few load time constants. The edges that follow EN's rise take
    # MN back within a fraction of a period and drive with the chain's taper; the edges that follow EN's fall
    # drive with the slower late taper, which also keeps the gate current of the devices that are on while parked.
    enlb_ff = (devices["XFP_C"]["w"] + devices["XFP_H"]["w"] + devices["XM_NL"]["w"]) * cap_n + devices["XM_PL"]["w"] * cap_p
    enl_ff = devices["XFN_C"]["w"] * cap_p + (devices["XFN_H"]["w"] + devices["XFP_R"]["w"] + devices["XM_NR"]["w"]) * cap_n
    devices["XE3_N"] = _inverter(kit, enl_ff / kit.taper, typical)[1]
    devices["XE3_P"] = _inverter(kit, enl_ff / kit.late_taper, typical)[0]
    xe3_ff = devices["XE3_P"]["w"] * cap_p + devices["XE3_N"]["w"] * cap_n
    devices["XE2_P"] = _inverter(kit, (enlb_ff + xe3_ff) / kit.taper, typical)[0]
    devices["XE2_N"] = _inverter(kit, (enlb_ff + xe3_ff) / kit.late_taper, typical)[1]
    # XE1_C doubles the gate area on D, which about halves the step that XE1_N's channel charge leaves on D when EN
    # falls (0.137 V below VSS on the extracted cell at tt without it, 0.070 V with it). XE1_N is sized for D
    # without it, so that the charge stays as it was, and D falls more slowly when EN rises. The pmos is in inversion
    # while D is low, where the delay of the late disable and the step both fall, so its full gate capacitance counts.
    devices["XE1_C"] = _device(kit, (devices["XE2_P"]["w"] + devices["XE2_N"]["w"]) * kit.lmin / CAP_LENGTH, CAP_LENGTH)
    d_ff = _wired(kit, devices["XE2_P"]["w"] * cap_p + devices["XE2_N"]["w"] * cap_n)
    devices["XE1_N"] = _inverter(kit, d_ff / kit.taper, typical)[1]
    d_ff += devices["XE1_C"]["w"] * CAP_LENGTH / kit.lmin * cap_p
    node_ff = d_ff + (devices["XE1_N"]["w"] + kit.wmin) * typical["qd_n"] / typical["vdd"] * 1e15
    delay = kit.load_time_constants * 2 * q_load / (2 * math.pi * fc)
    charge = node_ff * 1e-15 * typical["vdd"] / 2
    lengths = sorted((float(length), current) for length, current in typical["weak"].items())
    length = _log_interpolate([(current, length) for length, current in lengths], charge / delay)
    devices["XE1_P"] = _device(kit, kit.wmin, max(length, kit.lmin))
    predicted_delay = charge / _log_interpolate(lengths, devices["XE1_P"]["l"])

    # static gates that hold the full supply alone when parked; all of them are fixed devices, none is in the chain
    for name, nets in topology.FIXED.items():
        entry = devices[name]
        device = topology.Device(name, *nets, entry["w"], entry["l"], entry["ng"])
        if device.subckt == "classd_driver" and device.g in STATIC and \
                any(parked_state(device, parked_nodes(stages, level)) == "alone" for level in (0, 1)):
            devices[name] = _long_enough(kit, tables, leak_points, device.kind[0], device.w, device.l, name)

    # keeper: the weakest shape and count that hold the split at every split and leakage point, among those that
    # --set leaves. A keeper held whole by --set is written even where it misses, with the miss said.
    split_points = [point for row in rows if row.name in SPLIT_ROWS for point in row.points if not point.seed]
    shapes = [shape for shape in sorted(typical["keeper"]) if _held_shape(kit, shape)]
    low, high = next((low, high) for name, low, high in kit.search if name == "keeper_count")
    counts = [kit.keeper_count] if kit.keeper_count else range(low, high + 1)
    held = bool(kit.keeper_count and kit.keeper_w and kit.keeper_l)
    options, tried = [], []
    for shape in shapes:
        for count in counts:
            trial = {"devices": devices | {f"MB{half}{index}": _device(kit, *map(float, shape.split("x")), finger=99)
                                           for half in "PN" for index in range(1, count + 1)}}
            splits = [predict.off_state(trial, tables[point.name])[0] for point in split_points]
            leaks = [predict.off_state(trial, tables[point.name])[1] for point in leak_points]
            spread = max(abs(split - 0.5) for split in splits)
            limit = min(row.high for row in rows if row.name in LEAK_ROWS) * 1e-9
            # ranked by how far it misses: the split beyond its band and the leakage beyond its margin, relative
            tried.append((max(0, spread - kit.split_band) / kit.split_band + max(0, max(leaks) / (kit.leak_margin * limit) - 1),
                          count, f"{count} diodes of {shape} um a side, gives a split of {0.5 + spread:.3f} and {max(leaks) * 1e9:.0f} nA"))
            if held or spread <= kit.split_band and max(leaks) <= kit.leak_margin * limit:
                options.append((max(leaks), spread, shape, count, trial))
            if held and not (spread <= kit.split_band and max(leaks) <= kit.leak_margin * limit):
                say(f"keeper held by --set misses: worst split {0.5 + spread:.3f} against a band of 0.5 +- {kit.split_band}, "
                    f"worst leakage {max(leaks) * 1e9:.0f} nA against a margin of {kit.leak_margin * limit * 1e9:.0f} nA")
    if not options:
        raise KeeperError(f"no keeper holds the split within 0.5 +- {kit.split_band:g} and the leakage within "
                          f"{kit.leak_margin * limit * 1e9:.0f} nA; the nearest, {min(tried)[2]}")
    best = min(options, key=lambda option: option[:2])
    record = best[4]
    say(f"keeper: {best[3]} diodes of {best[2]} um a side, worst split {0.5 + best[1]:.3f}, worst leakage {best[0] * 1e9:.1f} nA")

    # predictions at every point
    predicted = predict.predictions(kit, record, tables, split_share=_row(rows, "split_mn").low)

    v1 = equations.fundamental(max(point.vdd for point in pa_points), r_load, 0.0)
    out_rms = v1 / r_load / math.sqrt(2) * 1e3
    currents = {"out_rms_ma": round(out_rms * kit.rms_margin, 2), "supply_rms_ma": round(v1 / r_load / 2 * 1e3 * kit.rms_margin, 2)}
    return {
        "kit": kit.name, "cell": "classd_unit",
        "targets": {"pout_ratio": kit.pout_target, "edge_ps": kit.edge_ps, "ron_ohm": round(r_target, 3), "worst_point": worst_n.name,
                    "cin_max_ff": kit.cin_max_ff, "in_ff": round(inputs[0] + sync_in_ff, 3), "chain_stages": stages,
                    "disable_target_ns": round(delay * 1e9, 3), "disable_ns": round(predicted_delay * 1e9, 3)},
        "currents": currents,
        "devices": record["devices"],
        "predicted": predicted,
    }
