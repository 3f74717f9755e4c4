"""The agreement report: the sizing record's predictions beside ngspice runs of the schematic netlist at every
evaluation point, with every pair further apart than agreement.LIMIT marked as a miss."""

import math
import re
import subprocess
from pathlib import Path

from . import agreement, characterise, kits, offstate, points, predict, record, runner

COMMAND = "python -m sicdsize report --kit {kit}"
QUANTITIES = (
    agreement.Quantity("ron_n_ohm", "On-resistance of MN", "ohm"),
    agreement.Quantity("ron_p_ohm", "On-resistance of MP", "ohm"),
    agreement.Quantity("pdrv_mw", "Driver power", "mW"),
    agreement.Quantity("leak_na", "Off-state supply current", "nA"),
)
# the report's own decks under benches/report/, each with the figures it prints and the quantity of each figure
DECKS = {"ron": ("ron.sp", {"ron_n": "ron_n_ohm", "ron_p": "ron_p_ohm"}), "pdrv": ("pdrv.sp", {"pdrv_mw": "pdrv_mw"})}
# an instance of the Hdl21 netlist: name, ports, model, then its size
INSTANCE = re.compile(r"^x(\w+)\n\+ [^\n]*\n\+ \S+\n\+ w='([^']+)u' l='([^']+)u' ng='(\d+)'", re.M)


class ReportError(RuntimeError):
    pass


def power_points(kit):
    """The points of the rows that judge the pa bench, each once."""
    return list(dict.fromkeys(point for row in points.rows(kit.limits) if row.name in predict.POWER_ROWS for point in row.points))


def off_points(kit):
    """The points of the rows that judge the off bench, mismatch samples included, each once."""
    return list(dict.fromkeys(point for row in points.rows(kit.limits) if row.figure.startswith("off.") for point in row.points))


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(kits.ROOT) if path.is_relative_to(kits.ROOT) else path


def check_netlist(kit, found, netlist):
    """The schematic netlist exists and draws every device of the record at its size."""
    if not netlist.is_file():
        raise ReportError(f"{shown(netlist)} is missing: run make build-{kit.name}")
    drawn = {name: (float(w), float(l), int(ng)) for name, w, l, ng in INSTANCE.findall(netlist.read_text())}
    wanted = {name: (float(entry["w"]), float(entry["l"]), entry["ng"]) for name, entry in found["devices"].items()}
    stale = [name for name in wanted if name not in drawn or not all(map(math.isclose, drawn[name], wanted[name]))]
    stale += [name for name in drawn if name not in wanted]
    if stale:
        build = f"sicdsize build --kit {kit.name} --record {shown(kit.record)} --to {shown(netlist.parent)}" \
            if kit.record_file or kit.views_folder else f"make build-{kit.name}"
        raise ReportError(f"{shown(netlist)} was not built from {shown(kit.record)} ({', '.join(stale[:5])} differ): run {build}")


def revision():
    """(short commit, paths that differ from it) of the project's work tree."""
    found = []
    for command in (["git", "rev-parse", "--short", "HEAD"], ["git", "status", "--porcelain", "--untracked-files=all"]):
        try:
            done = subprocess.run(command, cwd=kits.ROOT, capture_output=True, text=True)
        except FileNotFoundError:
            raise ReportError("git is not on PATH; the report names the commit that made its figures") from None
        if done.returncode:
            raise ReportError(f"{' '.join(command)} failed in {kits.ROOT}: {done.stderr.strip()[-200:]}; "
                              "the report names the commit that made its figures")
        found.append(done.stdout)
    return found[0].strip(), [line[3:] for line in found[1].splitlines() if line.strip()]


def deck(kit, bench, netlist, point, text=None):
    """A bench as signoff would run it at this point: models, temperature, supply, the point's parameters, the cell.
    text stands in for the bench file's own text."""
    if point.seed:
        raise ReportError(f"{point.name} draws a mismatch sample; the report's decks run without mismatch")
    title, body = (Path(bench).read_text() if text is None else text).split("\n", 1)
    lines = [title, *kit.model_lines(point.process), f".temp {point.temp}", f".param vdd={point.vdd}"]
    lines += [f".param {key}={value}" for key, value in point.params] + [f".include {netlist}"]
    return "\n".join(lines) + "\n" + body


def measure_power(kit, netlist, chosen, folder, say=None):
    """{point: {quantity: value}} of the report's decks, run at each point in folder."""
    jobs = [(point, name) for point in chosen for name in DECKS]
    runs = [runner.Run(f"{name} {point.name}", deck(kit, kits.ROOT / "benches/report" / DECKS[name][0], netlist, point),
                       tuple(DECKS[name][1])) for point, name in jobs]
    runner.run_all(kit, runs, folder, say=say)
    found = {}
    for (point, name), run in zip(jobs, runs):
        for figure, key in DECKS[name][1].items():
            if figure not in run.values:
                raise runner.RunError(f"{run.name}: ngspice printed no {figure}; see {run.log}")
            found.setdefault(point.name, {})[key] = run.values[figure]
    return found


def measure_off(kit, chosen, folder):
    """{point: {"leak_na": value}} from the off bench's run at each point: the larger of the two input states."""
    moved = offstate.changes(kit)
    return {point.name: {"leak_na": max(offstate.read(folder, point, moved)["leak_na"])} for point in chosen}


def compare(predicted, measured):
    """{quantity key: [pairs]} for every quantity of the report."""
    return {quantity.key: agreement.pairs(quantity.key, predicted, measured) for quantity in QUANTITIES}


def _number(value):
    return f"{value:.4g}"


def _percent(error):
    return f"{100 * error:+.1f}"


def render(kit, found, commit, changed, folders, counts):
    """The Markdown report of the pairs of each quantity, the largest errors and the misses."""
    limit = f"{100 * agreement.LIMIT:g}%"
    lines = [f"# Agreement of predictions and ngspice, {kit.name}", "",
             f"Generated by `{COMMAND.format(kit=kit.name)}`; run it again rather than edit this file.", "",
             f"This report compares what the sizing record `{shown(kit.record)}` predicts with ngspice runs of the schematic "
             f"netlist `{shown(kit.views / 'classd_unit.spice')}`, which `sicdsize build` generates from that record. "
             "The measurements are runs of their own and reuse none of the characterisation runs that the predictions come "
             f"from. The on-resistance of MN and of MP and the driver power are measured by the decks in `benches/report/` at "
             f"the {counts['power']} points of the rows {' and '.join(predict.POWER_ROWS)}: R_on with EN high, IN static and 1 mA fed "
             "into or drawn from OUT, and the driver power in the condition of the pa bench with `classd_driver` on a supply "
             f"of its own. The off-state supply current is the off bench `benches/off.sp`, run through `signoff sim` on the "
             f"schematic at the {counts['off']} points of the off rows (split, leak_off, leak_hot and the mismatch samples); "
             "it is the larger of the two input states. At a mismatch sample the prediction comes from the characterisation "
             "of that sample, whose mismatch falls on the characterisation's own test devices and not on the cell's, so the "
             "two figures of a sample do not see the same draw. The schematic netlist has no wiring, so the predictions are those "
             "of the kit with its wiring allowance set to zero (`predict.bare`), not the figures stored in the record, "
             f"which carry the allowance. The error is (predicted - measured) / measured, and a pair whose error is larger "
             f"than {limit} in magnitude is a miss.", ""]
    made = f"The figures were made at commit {commit}"
    if changed:
        shown_paths = ", ".join(f"`{path}`" for path in changed[:10]) + (f" and {len(changed) - 10} more" if len(changed) > 10 else "")
        made += f", with uncommitted changes in the work tree ({shown_paths})"
    lines += [made + ". Their runs, each with its deck and log:", ""]
    lines += [f"- {what}: `{shown(folder)}/`" for what, folder in folders] + [""]

    for quantity in QUANTITIES:
        unit = quantity.unit
        lines += [f"## {quantity.title} ({quantity.key})", "",
                  f"| Point | Predicted ({unit}) | Measured ({unit}) | Error (%) | Miss |", "|---|---:|---:|---:|---|"]
        lines += [f"| {pair.point} | {_number(pair.predicted)} | {_number(pair.measured)} | {_percent(pair.error)} | "
                  f"{'miss' if pair.miss else ''} |" for pair in found[quantity.key]]
        lines.append("")

    lines += ["## Largest errors", ""]
    for quantity in QUANTITIES:
        pair = agreement.largest(found[quantity.key])
        lines.append(f"- {quantity.title}: {_percent(pair.error)}% at {pair.point} (predicted {_number(pair.predicted)} "
                     f"{quantity.unit}, measured {_number(pair.measured)} {quantity.unit})")
    lines += ["", "## Misses", ""]
    missed = [(quantity, pair) for quantity in QUANTITIES for pair in agreement.misses(found[quantity.key])]
    if missed:
        lines += [f"- {quantity.title} at {pair.point}: {_percent(pair.error)}% (predicted {_number(pair.predicted)} "
                  f"{quantity.unit}, measured {_number(pair.measured)} {quantity.unit})" for quantity, pair in missed]
    else:
        total = sum(len(pairs) for pairs in found.values())
        lines.append(f"None: each of the {total} pairs is within {limit}.")
    return "\n".join(lines) + "\n"


def summary(found):
    """Lines for the terminal: the three largest errors over every quantity and the count of misses."""
    units = {quantity.key: quantity.unit for quantity in QUANTITIES}
    every = [pair for pairs in found.values() for pair in pairs]
    lines = ["largest errors:"]
    for pair in sorted(every, key=lambda pair: -abs(pair.error))[:3]:
        lines.append(f"  {pair.key} at {pair.point}: {_percent(pair.error)}% (predicted {_number(pair.predicted)} "
                     f"{units[pair.key]}, measured {_number(pair.measured)} {units[pair.key]})")
    missed = agreement.misses(every)
    lines.append(f"{len(missed)} of {len(every)} pairs are misses (error beyond {100 * agreement.LIMIT:g}%)")
    return lines


def report(kit, output=None, say=print):
    """Runs the measurements, writes the report and returns its path."""
    found_record = record.load(kit.record)
    netlist = kit.views / "classd_unit.spice"
    check_netlist(kit, found_record, netlist)
    offstate.changes(kit)
    commit, changed = revision()
    tables = characterise.characterise(kit, say=say)
    predicted = predict.predictions(predict.bare(kit), found_record, tables)

    power, off = power_points(kit), off_points(kit)
    folder = kit.views / "report" / "runs"
    say(f"R_on and driver power: {len(power) * len(DECKS)} ngspice runs at {len(power)} points in {shown(folder)}/")
    measured = measure_power(kit, netlist, power, folder, say)
    say(f"off-state supply current: signoff sim of the off bench on the schematic at {len(off)} points")
    off_folder = offstate.simulate(kit)
    for name, figures in measure_off(kit, off, off_folder).items():
        measured.setdefault(name, {}).update(figures)

    # the report's quantities, each at the points where it is measured; a point of those without a prediction fails
    where = {point.name: {"ron_n_ohm", "ron_p_ohm", "pdrv_mw"} for point in power}
    for point in off:
        where.setdefault(point.name, set()).add("leak_na")
    chosen = {name: {key: value for key, value in figures.items() if key in where.get(name, ())}
              for name, figures in predicted.items()}
    found = compare(chosen, measured)

    folders = [("R_on and driver power, one folder per deck and point", folder),
               ("off bench, one folder per point", off_folder),
               ("device tables of the predictions", kit.build / "characterise")]
    text = render(kit, found, commit, changed, folders, {"power": len(power), "off": len(off)})
    path = Path(output) if output else kits.ROOT / "doc" / f"agreement_{kit.name}.md"
    record.replace(path, text)
    for line in summary(found):
        say(line)
    return path
