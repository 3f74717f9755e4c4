"""Device tables from operating-point, sweep and short transient runs at every evaluation point."""

import hashlib
import json
import math
from pathlib import Path

from . import equations, points, record, runner

KEEPER_SHAPES = ((0.5, 0.5), (1.0, 0.5), (0.5, 1.0), (1.0, 1.0), (2.0, 0.5), (2.0, 1.0))
WEAK_LENGTHS = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0)
LEAK_LENGTHS = (0.13, 0.18, 0.25, 0.5)
FINGER_WIDTHS = (0.15, 0.3, 0.6, 1.2, 2.5, 5.0)
SWEEP_STEPS = 40
WIDTH = 10.0
FINGERS = 2
RAMP = 50e-12
# the chain stage whose short-circuit charge and delay are fitted, and the pair slice of the crowbar table
STAGE_UM = 1.0
GUARDS_PS = (-40, -20, -10, 0, 10, 20, 40, 80)
OPEN_GUARD_PS = 150
SETTLE = 4
LEAKERS = tuple((length, finger) for length in LEAK_LENGTHS for finger in FINGER_WIDTHS)


def _length(kit, value):
    return max(value, kit.lmin)


def _tag(length, finger):
    return f"{round(length * 1000)}w{round(finger * 100)}"


def _guard_tag(guard_ps):
    return f"m{-guard_ps}" if guard_ps < 0 else f"{guard_ps}"


def deck(kit, point):
    """One deck that prints the scalar tables and writes the swept ones."""
    n, p, w, vdd = kit.nmos, kit.pmos, WIDTH, point.vdd
    lines = [f"* characterisation of {kit.name} at {point.name}", *kit.model_lines(point.process, bool(point.seed))]
    lines += [f".option seed={point.seed or 1}", f".temp {point.temp}", f".param vdd={vdd}", "vdd vdd 0 {vdd}"]

    # on-resistance, drain at 50 mV
    lines += ["vronng rng 0 {vdd}", "vronnd rnd 0 0.05", f"xronn rnd rng 0 0 {n} w={w}u l={kit.lmin}u ng={FINGERS}",
              "vronpg rpg 0 0", "vronpd rpd 0 {vdd-0.05}", f"xronp rpd rpg vdd vdd {p} w={w}u l={kit.lmin}u ng={FINGERS}"]

    # gate current of an on device, per area
    lines += ["vgon gon 0 {vdd}", f"xgon 0 gon 0 0 {n} w={w}u l={kit.lmin}u ng={FINGERS}",
              "vgop gop 0 0", f"xgop vdd gop vdd vdd {p} w={w}u l={kit.lmin}u ng={FINGERS}"]

    # drain leakage against drain-source voltage at every length and finger width, one ammeter each
    lines += ["vsweep sw 0 0"]
    for length, finger in LEAKERS:
        tag = _tag(length, finger)
        lines += [f"vlkn{tag} sw lkn{tag} 0", f"xlkn{tag} lkn{tag} 0 0 0 {n} w={FINGERS * finger}u l={length}u ng={FINGERS}",
                  f"elkp{tag} lkps{tag} 0 vdd sw 1", f"vlkp{tag} lkp{tag} lkps{tag} 0",
                  f"xlkp{tag} lkp{tag} vdd vdd vdd {p} w={FINGERS * finger}u l={length}u ng={FINGERS}"]

    # keeper diode: diode-connected pmos, body on source, current against its voltage
    for index, (width, length) in enumerate(KEEPER_SHAPES):
        lines += [f"vkd{index} sw ka{index} 0", f"xkd{index} 0 0 ka{index} ka{index} {p} w={width}u l={length}u ng=1"]

    # weak pull-up of the late disable, saturated at half supply
    for length in WEAK_LENGTHS:
        tag = f"{round(length * 1000)}"
        lines += [f"vwk{tag} wk{tag} 0 {{vdd/2}}", f"xwk{tag} wk{tag} 0 vdd vdd {p} w={kit.wmin}u l={_length(kit, length)}u ng=1"]

    # switched charge between two operating points. The gate's runs between the two states of a switching stage,
    # gate and drain at opposite rails, so that it holds the Miller charge. The drain's runs across the swing with
    # the gate held off: in a chain the input has switched before the output moves, so the driving stage pays the
    # Miller charge, and the drain charge with the gate moving as well (qdm) is kept for comparison only. The
    # charges are functions of the terminal voltages, so each is the integral of its terminal current along any
    # path between the points; the paths move a drain only while its device is off and a gate only while the
    # drain sits on the source, so that no channel current adds to them.
    for kind, model, source, gate, drain in (
            ("n", n, "0", f"pwl(0 0 {RAMP} 0 {2 * RAMP} {{vdd}})", f"pwl(0 {{vdd}} {RAMP} 0)"),
            ("p", p, "vdd", f"pwl(0 0 {RAMP} {{vdd}})", f"pwl(0 {{vdd}} {RAMP} {{vdd}} {2 * RAMP} 0)")):
        off = "0" if kind == "n" else "vdd"
        lines += [f"vq{kind}g q{kind}g 0 {gate}", f"vq{kind}d q{kind}d 0 {drain}",
                  f"xq{kind} q{kind}d q{kind}g {source} {source} {model} w={w}u l={kit.lmin}u ng={FINGERS}",
                  f"vq{kind}o q{kind}o 0 pwl(0 0 {RAMP} {{vdd}})",
                  f"xq{kind}o q{kind}o {off} {source} {source} {model} w={w}u l={kit.lmin}u ng={FINGERS}"]

    # short-circuit share of a chain stage: its supply charge, on a supply of its own between stages of the same
    # taper, over the switched charge that the tables give for its node. Two copies of the stage pull through a
    # stack of two devices, on the n side in one and on the p side in the other, for the delay of a stack.
    unit, taper, beta, period = STAGE_UM, kit.taper, kit.beta, 1 / point.param("fc")
    lines += [f"vclk clk 0 pulse(0 {{vdd}} 0 {RAMP} {RAMP} {period / 2 - RAMP} {period})", "vsc vsc 0 {vdd}"]
    for copy in ("", "n", "p"):
        stages = (("clk", f"sa{copy}", "vdd", unit), (f"sa{copy}", f"sb{copy}", "vsc" if not copy else "vdd", unit * taper),
                  (f"sb{copy}", f"sc{copy}", "vdd", unit * taper ** 2), (f"sc{copy}", f"sd{copy}", "vdd", unit * taper ** 3))
        for stage, (gate, y, supply, size) in enumerate(stages):
            if stage == 1 and copy == "n":
                lines += [f"xsn{copy}{stage} {y} {gate} mid{copy} 0 {n} w={size:g}u l={kit.lmin}u ng=1",
                          f"xsh{copy}{stage} mid{copy} vdd 0 0 {n} w={size:g}u l={kit.lmin}u ng=1"]
            else:
                lines += [f"xsn{copy}{stage} {y} {gate} 0 0 {n} w={size:g}u l={kit.lmin}u ng=1"]
            if stage == 1 and copy == "p":
                lines += [f"xsp{copy}{stage} {y} {gate} mid{copy} vdd {p} w={beta * size:g}u l={kit.lmin}u ng=1",
                          f"xsh{copy}{stage} mid{copy} 0 vdd vdd {p} w={beta * size:g}u l={kit.lmin}u ng=1"]
            else:
                lines += [f"xsp{copy}{stage} {y} {gate} {supply} {supply} {p} w={beta * size:g}u l={kit.lmin}u ng=1"]

    # crowbar of the output pair: a slice driven by gate ramps of the target edge, one slice for each guard time
    # between the gate of the device turning off and that of the device turning on, both at half swing
    edge = kit.edge_ps * 1e-12
    quarter, half = period / 4, period / 2
    for guard_ps in GUARDS_PS + (OPEN_GUARD_PS,):
        tag, guard = _guard_tag(guard_ps), guard_ps * 1e-12
        lines += [f"vcb{tag} vcb{tag} 0 {{vdd}}",
                  f"vcbp{tag} cbp{tag} 0 pulse(0 {{vdd}} {quarter - edge / 2} {edge} {edge} {half + guard - edge} {period})",
                  f"vcbn{tag} cbn{tag} 0 pulse(0 {{vdd}} {quarter + guard - edge / 2} {edge} {edge} {half - guard - edge} {period})",
                  f"xcbp{tag} cbo{tag} cbp{tag} vcb{tag} vcb{tag} {p} w={w * kit.pair_ratio:g}u l={kit.lmin}u ng={FINGERS}",
                  f"xcbn{tag} cbo{tag} cbn{tag} 0 0 {n} w={w}u l={kit.lmin}u ng={FINGERS}"]

    currents = " ".join([f"i(vlkn{_tag(*leaker)}) i(vlkp{_tag(*leaker)})" for leaker in LEAKERS] +
                        [f"i(vkd{index})" for index in range(len(KEEPER_SHAPES))])
    start, stop = 2 * period, 4 * period
    lines += [
        ".control",
        "op",
        "let ron_n = 0.05 / abs(vronnd#branch) * " + str(w),
        "let ron_p = 0.05 / abs(vronpd#branch) * " + str(w),
        f"let ig_n = abs(vgon#branch) / {w * kit.lmin}",
        f"let ig_p = abs(vgop#branch) / {w * kit.lmin}",
        "print ron_n ron_p ig_n ig_p",
        *[f"let iweak_{round(length * 1000)} = abs(vwk{round(length * 1000)}#branch)" for length in WEAK_LENGTHS],
        "print " + " ".join(f"iweak_{round(length * 1000)}" for length in WEAK_LENGTHS),
        f"dc vsweep 0 {vdd} {vdd / SWEEP_STEPS}",
        f"wrdata sweep.txt {currents}",
        f"tran {RAMP / 25} {stop}",
        *[f"meas tran q{terminal}_{kind} integ i(vq{kind}{terminal}) from=0 to={SETTLE * RAMP}" for kind in "np" for terminal in "gdo"],
        *[f"meas tran tail{terminal}_{kind} integ i(vq{kind}{terminal}) from={SETTLE * RAMP} to={2 * SETTLE * RAMP}"
          for kind in "np" for terminal in "gdo"],
        f"meas tran i_stage avg i(vsc) from={start} to={stop}",
        f"meas tran t_fall trig v(sa) val={vdd / 2} rise=3 targ v(sb) val={vdd / 2} fall=3",
        f"meas tran t_rise trig v(sa) val={vdd / 2} fall=3 targ v(sb) val={vdd / 2} rise=3",
        f"meas tran t_fall_stack trig v(san) val={vdd / 2} rise=3 targ v(sbn) val={vdd / 2} fall=3",
        f"meas tran t_rise_stack trig v(sap) val={vdd / 2} fall=3 targ v(sbp) val={vdd / 2} rise=3",
        *[f"meas tran i_cb{_guard_tag(guard)} avg i(vcb{_guard_tag(guard)}) from={start} to={stop}" for guard in GUARDS_PS + (OPEN_GUARD_PS,)],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _tables(kit, point, run):
    rows = run.tables["sweep.txt"]
    expected = 2 * (2 * len(LEAKERS) + len(KEEPER_SHAPES))
    if len(rows[0]) != expected:
        raise runner.RunError(f"{run.name}: sweep.txt has {len(rows[0])} columns, not {expected}; see {run.log}")
    volts = [row[0] for row in rows]
    columns = [[row[2 * index + 1] for row in rows] for index in range(len(rows[0]) // 2)]
    leak = {}
    for index, (length, finger) in enumerate(LEAKERS):
        for offset, kind in enumerate("np"):
            leak.setdefault(f"{kind}_{length:g}", {})[f"{finger:g}"] = [abs(value) / (FINGERS * finger) for value in columns[2 * index + offset]]
    keeper = {f"{width:g}x{length:g}": [abs(value) for value in columns[2 * len(LEAKERS) + index]]
              for index, (width, length) in enumerate(KEEPER_SHAPES)}
    values = run.values

    for kind in "np":
        for terminal in "gdo":
            charge, tail = abs(values[f"q{terminal}_{kind}"]), abs(values[f"tail{terminal}_{kind}"])
            if tail > 0.01 * charge:
                raise runner.RunError(f"{run.name}: the {terminal} charge of the {kind}mos has not settled at the second operating "
                                      f"point ({tail:.3g} C after it, {charge:.3g} C before); see {run.log}")

    # short-circuit share and delay of a chain stage, delay over its linear-region time constant
    fc, vdd, taper, beta = point.param("fc"), point.vdd, kit.taper, kit.beta
    node = (STAGE_UM * taper * (abs(values["qo_n"]) + beta * abs(values["qo_p"])) +
            STAGE_UM * taper ** 2 * (abs(values["qg_n"]) + beta * abs(values["qg_p"]))) / WIDTH / vdd
    short = abs(values["i_stage"]) / fc / (node * vdd) - 1
    tau_n = values["ron_n"] / (STAGE_UM * taper) * node
    tau_p = values["ron_p"] / (beta * STAGE_UM * taper) * node
    crowbar = {}
    for guard in GUARDS_PS:
        extra = abs(values[f"i_cb{_guard_tag(guard)}"]) - abs(values[f"i_cb{_guard_tag(OPEN_GUARD_PS)}"])
        crowbar[f"{guard}"] = extra / fc / WIDTH
    if not (math.isfinite(short) and short > -equations.SHORT_FLOOR):
        raise runner.RunError(f"{run.name}: the chain stage drew {short:+.1%} against the charge of its node, so no "
                              f"short-circuit share can be fitted; see {run.log}")
    if not crowbar[f"{GUARDS_PS[0]}"] > max(crowbar.values()) / 2 > 0:
        raise runner.RunError(f"{run.name}: the pair slice shows no crowbar at a guard of {GUARDS_PS[0]} ps; see {run.log}")
    return {
        "point": point.name, "vdd": vdd, "volts": volts,
        "ron_n": values["ron_n"], "ron_p": values["ron_p"],
        "ig_n": values["ig_n"], "ig_p": values["ig_p"],
        "qg_n": abs(values["qg_n"]) / WIDTH, "qd_n": abs(values["qo_n"]) / WIDTH, "qdm_n": abs(values["qd_n"]) / WIDTH,
        "qg_p": abs(values["qg_p"]) / WIDTH, "qd_p": abs(values["qo_p"]) / WIDTH, "qdm_p": abs(values["qd_p"]) / WIDTH,
        "short": short,
        "delay_n": values["t_fall"] / tau_n, "delay_p": values["t_rise"] / tau_p,
        "stack_n": values["t_fall_stack"] / values["t_fall"], "stack_p": values["t_rise_stack"] / values["t_rise"],
        "crowbar": crowbar,
        "weak": {f"{length:g}": values[f"iweak_{round(length * 1000)}"] for length in WEAK_LENGTHS},
        "leak": leak, "keeper": keeper,
    }


FIGURES = ("ron_n", "ron_p", "ig_n", "ig_p", *(f"iweak_{round(length * 1000)}" for length in WEAK_LENGTHS),
           *(f"{name}_{kind}" for name in ("qg", "qd", "qo", "tailg", "taild", "tailo") for kind in "np"),
           "i_stage", "t_fall", "t_rise", "t_fall_stack", "t_rise_stack", *(f"i_cb{_guard_tag(guard)}" for guard in GUARDS_PS + (OPEN_GUARD_PS,)))


def digest(kit):
    """Key of the cached tables: this code, the points of the limits file with what the decks take of them, the kit,
    the PDK's path and every model file the decks load. A limits file that differs only in what the decks do not read,
    such as the load, shares the tables."""
    key = hashlib.sha256()
    for name in ("characterise.py", "kits.py", "points.py", "runner.py"):
        key.update(Path(__file__).parent.joinpath(name).read_bytes())
    key.update(repr([(point.name, point.condition, dict(point.params).get("fc")) for point in points.points(kit.limits)]).encode())
    key.update(repr(kit.unsearched.elsewhere).encode())
    key.update(str(kit.pdk_root().resolve()).encode())
    for path in kit.model_files():
        key.update(str(path).encode() + b"\0" + path.read_bytes())
    return key.hexdigest()[:16]


def cached(path, key, say=print):
    """The tables stored under this key, or None. An unreadable cache is a miss."""
    if not path.exists():
        return None
    try:
        stored = json.loads(path.read_text())
        if stored["digest"] != key:
            return None
        found = stored["points"]
        if not isinstance(found, dict) or not all(isinstance(table, dict) for table in found.values()):
            raise TypeError("points is not a table of tables")
        return found
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        say(f"{path} is unreadable ({type(error).__name__}: {error}); characterising again")
        return None


def store(path, key, found):
    record.replace(path, json.dumps({"digest": key, "points": found}, indent=1))


def characterise(kit, say=print):
    """{point name: tables}, from the cache when neither the kit, its models nor this code has changed."""
    kit = kit.unsearched
    chosen = points.conditions(kit.limits)
    cache = kit.build / "characterise" / "tables.json"
    key = digest(kit)
    if (found := cached(cache, key, say)) is not None:
        return found
    say(f"characterising {kit.name} at {len(chosen)} conditions")
    runs = [runner.Run(point.name, deck(kit, point), FIGURES) for point in chosen]
    runner.run_all(kit, runs, kit.build / "characterise" / "runs", tables=("sweep.txt",), say=say)
    by_condition = {point.condition: _tables(kit, point, run) for point, run in zip(chosen, runs)}
    found = {point.name: by_condition[point.condition] | {"point": point.name} for point in points.points(kit.limits)}
    for name, table in found.items():
        for key_name in ("ron_n", "ron_p", "qg_n", "qg_p", "qd_n", "qd_p", "delay_n", "delay_p", "stack_n", "stack_p"):
            if not (math.isfinite(table[key_name]) and table[key_name] > 0):
                raise runner.RunError(f"characterisation at {name} gave {key_name} = {table[key_name]}")
    store(cache, key, found)
    return found
