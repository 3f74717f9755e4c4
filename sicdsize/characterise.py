"""Device tables from operating-point, sweep and short transient runs at every evaluation point."""

import hashlib
import json
import math
import os
from pathlib import Path

from . import points, runner

KEEPER_SHAPES = ((0.5, 0.5), (1.0, 0.5), (0.5, 1.0), (1.0, 1.0), (2.0, 0.5))
WEAK_LENGTHS = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0)
LEAK_LENGTHS = (0.13, 0.18, 0.25, 0.5)
SWEEP_STEPS = 40
WIDTH = 10.0
FINGERS = 2
RAMP = 50e-12


def _length(kit, value):
    return max(value, kit.lmin)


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

    # drain leakage against drain-source voltage, one ammeter each
    lines += ["vsweep sw 0 0"]
    for length in LEAK_LENGTHS:
        tag = f"{round(length * 1000)}"
        lines += [f"vlkn{tag} sw lkn{tag} 0", f"xlkn{tag} lkn{tag} 0 0 0 {n} w={w}u l={length}u ng={FINGERS}",
                  f"elkp{tag} lkps{tag} 0 vdd sw 1", f"vlkp{tag} lkp{tag} lkps{tag} 0",
                  f"xlkp{tag} lkp{tag} vdd vdd vdd {p} w={w}u l={length}u ng={FINGERS}"]

    # keeper diode: diode-connected pmos, body on source, current against its voltage
    for index, (width, length) in enumerate(KEEPER_SHAPES):
        lines += [f"vkd{index} sw ka{index} 0", f"xkd{index} 0 0 ka{index} ka{index} {p} w={width}u l={length}u ng=1"]

    # weak pull-up of the late disable, saturated at half supply
    for length in WEAK_LENGTHS:
        tag = f"{round(length * 1000)}"
        lines += [f"vwk{tag} wk{tag} 0 {{vdd/2}}", f"xwk{tag} wk{tag} 0 vdd vdd {p} w={kit.wmin}u l={_length(kit, length)}u ng=1"]

    # switched charge: gate rises while the drain falls, so the Miller charge is counted
    lines += [f"vqng qng 0 pwl(0 0 {RAMP} {{vdd}})", f"vqnd qnd 0 pwl(0 {{vdd}} {RAMP} 0)",
              f"xqn qnd qng 0 0 {n} w={w}u l={kit.lmin}u ng={FINGERS}",
              f"vqpg qpg 0 pwl(0 {{vdd}} {RAMP} 0)", f"vqpd qpd 0 pwl(0 0 {RAMP} {{vdd}})",
              f"xqp qpd qpg vdd vdd {p} w={w}u l={kit.lmin}u ng={FINGERS}",
              f"vqdn qdn 0 pwl(0 0 {RAMP} {{vdd}})", f"xqdn qdn 0 0 0 {n} w={w}u l={kit.lmin}u ng={FINGERS}",
              f"vqdp qdp 0 pwl(0 {{vdd}} {RAMP} 0)", f"xqdp qdp vdd vdd vdd {p} w={w}u l={kit.lmin}u ng={FINGERS}"]

    currents = " ".join([f"i(vlkn{round(length * 1000)}) i(vlkp{round(length * 1000)})" for length in LEAK_LENGTHS] +
                        [f"i(vkd{index})" for index in range(len(KEEPER_SHAPES))])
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
        f"tran {RAMP / 100} {2 * RAMP}",
        f"meas tran qg_n integ i(vqng) from=0 to={2 * RAMP}",
        f"meas tran qd_n integ i(vqdn) from=0 to={2 * RAMP}",
        f"meas tran qg_p integ i(vqpg) from=0 to={2 * RAMP}",
        f"meas tran qd_p integ i(vqdp) from=0 to={2 * RAMP}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _tables(kit, point, run):
    rows = run.tables["sweep.txt"]
    expected = 2 * (2 * len(LEAK_LENGTHS) + len(KEEPER_SHAPES))
    if len(rows[0]) != expected:
        raise runner.RunError(f"{run.name}: sweep.txt has {len(rows[0])} columns, not {expected}; see {run.log}")
    volts = [row[0] for row in rows]
    columns = [[row[2 * index + 1] for row in rows] for index in range(len(rows[0]) // 2)]
    leak = {}
    for index, length in enumerate(LEAK_LENGTHS):
        leak[f"n_{length:g}"] = [abs(value) / WIDTH for value in columns[2 * index]]
        leak[f"p_{length:g}"] = [abs(value) / WIDTH for value in columns[2 * index + 1]]
    keeper = {f"{width:g}x{length:g}": [abs(value) for value in columns[2 * len(LEAK_LENGTHS) + index]]
              for index, (width, length) in enumerate(KEEPER_SHAPES)}
    values = run.values
    return {
        "point": point.name, "vdd": point.vdd, "volts": volts,
        "ron_n": values["ron_n"], "ron_p": values["ron_p"],
        "ig_n": values["ig_n"], "ig_p": values["ig_p"],
        "qg_n": abs(values["qg_n"]) / WIDTH, "qd_n": abs(values["qd_n"]) / WIDTH,
        "qg_p": abs(values["qg_p"]) / WIDTH, "qd_p": abs(values["qd_p"]) / WIDTH,
        "weak": {f"{length:g}": values[f"iweak_{round(length * 1000)}"] for length in WEAK_LENGTHS},
        "leak": leak, "keeper": keeper,
    }


FIGURES = ("ron_n", "ron_p", "ig_n", "ig_p", *(f"iweak_{round(length * 1000)}" for length in WEAK_LENGTHS),
           "qg_n", "qd_n", "qg_p", "qd_p")


def digest(kit):
    """Key of the cached tables: this code, the limits, the kit, the PDK's path and every model file the decks load."""
    key = hashlib.sha256()
    for name in ("characterise.py", "kits.py", "points.py", "runner.py"):
        key.update(Path(__file__).parent.joinpath(name).read_bytes())
    key.update(kit.limits.read_bytes())
    key.update(repr(kit).encode())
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
    """Written beside the cache and renamed over it, so an interrupted write leaves the old file or none."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps({"digest": key, "points": found}, indent=1))
    os.replace(partial, path)


def characterise(kit, say=print):
    """{point name: tables}, from the cache when neither the kit, its models nor this code has changed."""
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
        for key_name in ("ron_n", "ron_p", "qg_n", "qg_p"):
            if not (math.isfinite(table[key_name]) and table[key_name] > 0):
                raise runner.RunError(f"characterisation at {name} gave {key_name} = {table[key_name]}")
    store(cache, key, found)
    return found
