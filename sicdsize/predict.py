"""Predicted figures of a sizing record from the device tables.

The sizing, the agreement report and the refinement all judge a record by these functions.
"""

import dataclasses
import math

from . import equations, points, topology

POWER_ROWS = ("pout_ratio", "drain_eff")
LEAK_ROWS = ("leak_off",)
SPLIT_ROWS = ("split_mp", "split_mn", "split_mp_mc", "split_mn_mc")
OFF_ROWS = SPLIT_ROWS + LEAK_ROWS + ("leak_hot",)
# nets that hold still while the cell runs: the enables and every node of the synchroniser but its IN gates
SYNC = ("QM", "QMB", "SL", "SLB", "ENC", "M1", "M2", "M3", "S1", "S2")
STATIC = ("EN", "ENL", "ENLB", "D") + SYNC


def bare(kit):
    """The kit without its wiring allowance, for predictions of the schematic netlist."""
    return dataclasses.replace(kit, wire_ff=0.0, wire_fraction=0.0, out_wire_ff=0.0)


def keeper(record):
    """(shape, count) of the keeper: the diode's w x l in um and the diodes in each half."""
    first = record["devices"]["MBP1"]
    count = sum(1 for name in record["devices"] if name.startswith("MBP"))
    return f"{first['w']:g}x{first['l']:g}", count


def _at_finger(by_finger, finger, volts, table):
    fingers = sorted(float(key) for key in by_finger)
    finger = min(max(finger, fingers[0]), fingers[-1])
    at = [equations.interpolate(table["volts"], by_finger[f"{known:g}"], volts) for known in fingers]
    return equations.interpolate([math.log(known) for known in fingers], at, math.log(finger))


def leak(table, kind, length, volts, finger):
    """Drain leakage per um of an off device of this length and finger width with volts across it. Lengths and
    finger widths between those of the table are interpolated in the logarithm of the current."""
    lengths = sorted(float(key.split("_")[1]) for key in table["leak"] if key.startswith(kind + "_"))
    if not lengths or not lengths[0] - 1e-9 <= length <= lengths[-1] + 1e-9:
        raise equations.SolveError(f"no {kind}mos leakage for a length of {length:g} um; the table holds {lengths}")
    at = [_at_finger(table["leak"][f"{kind}_{known:g}"], finger, volts, table) for known in lengths]
    return equations.interpolate(lengths, at, length)


def parked_state(device, nodes):
    """on, alone (off, holding the full supply), stacked (off, beside a floating node) or idle."""
    if nodes[device.g] == (1 if device.kind == "nmos" else 0):
        return "on"
    drain, source = nodes[device.d], nodes[device.s]
    if drain is None or source is None:
        return "stacked"
    return "alone" if drain != source else "idle"


def parked_nodes(chain_stages, level_in):
    """Logic level of each driver node with EN low and the chain parked; None for a floating stack node."""
    nodes = {"IN": level_in, "EN": 0, "N1": 1, "G1": 1 if level_in else None, "GP": 1, "GN": 0, "FP": 0, "FN": 0,
             "D": 1, "ENLB": 0, "ENL": 1, "VDD": 1, "VSS": 0,
             "QMB": 1, "QM": 0, "M1": 0, "M2": 1 if level_in else None, "M3": 1, "SL": 0, "SLB": 1, "ENC": 0, "S1": 0, "S2": None if level_in else 0}
    level = 1
    for stage in range(1, chain_stages + 1):
        level = 1 - level
        nodes["C" if stage == chain_stages else f"N{stage + 1}"] = level
    return nodes


def chain_stages(record):
    return sum(1 for name in record["devices"] if name.startswith("XD") and name.endswith("_P"))


def driver_leakage(record, table):
    """Supply current of the parked driver in A: lone off devices at full supply, stacks at half, gates of on devices."""
    vdd = table["vdd"]
    devices = topology.subckt_devices(record, "classd_driver")
    stages = chain_stages(record)
    worst = 0.0
    for level_in in (0, 1):
        nodes = parked_nodes(stages, level_in)
        total = 0.0
        for device in devices:
            kind, state = device.kind[0], parked_state(device, nodes)
            if state == "on":
                total += table[f"ig_{kind}"] * device.w * device.l
            elif state == "stacked":
                total += leak(table, kind, device.l, vdd / 2, device.w / device.ng) * device.w / 2
            elif state == "alone":
                total += leak(table, kind, device.l, vdd, device.w / device.ng) * device.w
        worst = max(worst, total)
    return worst


def branches(record, table):
    """Currents of the upper and lower branch at OUT, power device and keeper half, each of the voltage across it."""
    volts = table["volts"]
    devices = {device.name: device for device in topology.devices(record)}
    mp, mn = devices["MP"], devices["MN"]
    shape, count = keeper(record)
    diode = table["keeper"][shape]

    def up(v):
        return leak(table, "p", mp.l, v, mp.w / mp.ng) * mp.w + equations.keeper_half(volts, diode, count, v)

    def down(v):
        return leak(table, "n", mn.l, v, mn.w / mn.ng) * mn.w + equations.keeper_half(volts, diode, count, v)

    return up, down


def off_state(record, table):
    """(split_n, supply current in A) of the whole cell with EN low."""
    vdd = table["vdd"]
    up, down = branches(record, table)
    out = equations.solve_off(vdd, up, down)
    return out / vdd, up(vdd - out) + driver_leakage(record, table)


def recovery(kit, record, table, c_load, share):
    """Seconds from MN's release, with OUT and the load's series capacitor at VSS, until OUT holds share of the
    supply. The keeper and the power pair's leakage charge the series capacitor and OUT's own drain capacitance."""
    vdd = table["vdd"]
    up, down = branches(record, table)
    devices = {device.name: device for device in topology.devices(record)}
    c_out = (devices["MP"].w * table["qd_p"] + devices["MN"].w * table["qd_n"]) / vdd + kit.out_wire_ff * 1e-15
    return equations.recharge_time(c_load + c_out, lambda v: up(vdd - v) - down(v), 0.0, share * vdd)


def node_charges(kit, record, table):
    """{node: charge} taken from the driver's supply each period on every node that the chain switches: gates, the
    driver's drains and the wiring allowance."""
    nodes = {}
    for device in topology.devices(record):
        kind = device.kind[0]
        if device.g not in STATIC + ("IN",) and not device.name.startswith("MB"):
            # the gate charge grows with the gate's area, the table's being taken at the shortest length
            area = device.w * device.l / kit.lmin
            nodes[device.g] = nodes.get(device.g, 0.0) + table[f"qg_{kind}"] * area * (1 + kit.wire_fraction)
        if device.subckt == "classd_driver" and device.d not in ("FP", "FN") + STATIC:
            nodes[device.d] = nodes.get(device.d, 0.0) + table[f"qd_{kind}"] * device.w
    return {node: charge + kit.wire_ff * 1e-15 * table["vdd"] for node, charge in nodes.items()}


def _resistance(table, device, lmin):
    return table[f"ron_{device.kind[0]}"] / device.w * device.l / lmin


def guard_times(kit, record, table):
    """(rising, falling) guard times of OUT's edges in s: from the half swing of the gate that turns one power device
    off to that of the gate that turns the other on. Each final stage's delay is its fitted delay factor times
    its linear-region resistance times the charge of its node over the supply."""
    devices = {device.name: device for device in topology.devices(record)}
    charges = node_charges(kit, record, table)
    c_gp, c_gn = charges["GP"] / table["vdd"], charges["GN"] / table["vdd"]
    r = lambda *names: sum(_resistance(table, devices[name], kit.lmin) for name in names)
    gn_falls = table["delay_n"] * r("XFN_N") * c_gn
    gp_falls = table["delay_n"] * table["stack_n"] * r("XFP_N", "XFP_C") / 2 * c_gp
    gp_rises = table["delay_p"] * r("XFP_P") * c_gp
    gn_rises = table["delay_p"] * table["stack_p"] * r("XFN_P", "XFN_C") / 2 * c_gn
    return gp_falls - gn_falls, gn_rises - gp_rises


def power(kit, record, table, point):
    """On-resistance, output power, driver power, losses and drain efficiency in the pa condition at this point."""
    params = dict(point.params)
    r_load, fc, vdd = params["r_unit"], params["fc"], point.vdd
    devices = record["devices"]
    ron_n = equations.on_resistance(table["ron_n"], devices["MN"]["w"]) * devices["MN"]["l"] / kit.lmin
    ron_p = equations.on_resistance(table["ron_p"], devices["MP"]["w"]) * devices["MP"]["l"] / kit.lmin
    ron = (ron_n + ron_p) / 2
    edge = kit.edge_ps * 1e-12
    p_switch = equations.switching_power(node_charges(kit, record, table).values(), vdd, fc)
    p_short = equations.short_circuit_power(p_switch, table["short"])
    p_driver = p_switch + p_short
    c_drain = (devices["MN"]["w"] * table["qd_n"] + devices["MP"]["w"] * table["qd_p"]) / vdd + kit.out_wire_ff * 1e-15
    p_drain = equations.switching_power([c_drain * vdd], vdd, fc)
    rising, falling = guard_times(kit, record, table)
    guards = sorted((float(key), value) for key, value in table["crowbar"].items())
    per_um = (equations.crowbar_charge(guards, rising * 1e12) + equations.crowbar_charge(guards, falling * 1e12)) / 2
    p_crowbar = equations.switching_power([per_um * devices["MN"]["w"]], vdd, fc)
    p_out = equations.output_power(vdd, r_load, ron, fc, edge)
    return {"ron_n_ohm": round(ron_n, 3), "ron_p_ohm": round(ron_p, 3), "ron_ohm": round(ron, 3),
            "pout_ratio": round(equations.pout_ratio(vdd, r_load, ron, fc, edge), 4),
            "pdrv_mw": round(p_driver * 1e3, 4), "psc_mw": round(p_short * 1e3, 4),
            "pd_mw": round(p_drain * 1e3, 4), "pcb_mw": round(p_crowbar * 1e3, 4),
            "guard_rise_ps": round(rising * 1e12, 1), "guard_fall_ps": round(falling * 1e12, 1),
            "de": round(equations.drain_efficiency(p_out, ron, r_load, p_drain, p_driver, p_crowbar), 4)}


def predictions(kit, record, tables, split_share=None):
    """{point name: predicted figures} at every evaluation point of the limits file: power figures where the pa
    rows are judged, the split and supply current where the off rows are, and the recovery at the split corners."""
    rows = points.rows(kit.limits)
    found = {}
    for row in rows:
        for point in row.points:
            table = tables[point.name]
            entry = found.setdefault(point.name, {})
            if row.name in POWER_ROWS and "de" not in entry:
                entry |= power(kit, record, table, point)
            if row.name in OFF_ROWS and "leak_na" not in entry:
                split, current = off_state(record, table)
                entry["split_n"] = round(split, 4)
                entry["leak_na"] = round(current * 1e9, 2)
            if split_share is not None and row.name in SPLIT_ROWS and not point.seed and "recover_us" not in entry:
                params = dict(point.params)
                c_series = 1 / (2 * math.pi * params["fc"] * params["q_load"] * params["r_unit"])
                try:
                    entry["recover_us"] = round(recovery(kit, record, table, c_series, split_share) * 1e6, 3)
                except equations.StopsShort:
                    # a keeper held by --set can park OUT outside the share: the split never recovers
                    entry["recover_us"] = math.inf
    return found
