#!/usr/bin/env python3
import argparse
import dataclasses
import math
import operator
import re
import subprocess
import sys
import time
from pathlib import Path

from waveform import WaveformError, positive, read_raw, setting

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sicdsize import kits  # noqa: E402

# the models limit all six pairs alike
PAIRS = {"vds": ("d", "s"), "vgs": ("g", "s"), "vgd": ("g", "d"), "vgb": ("g", "b"), "vdb": ("d", "b"), "vsb": ("s", "b")}
# the same pairs of a device drawn with drain and source the other way round
SWAPPED = {"vds": "vds", "vgs": "vgd", "vgd": "vgs", "vgb": "vgb", "vdb": "vsb", "vsb": "vdb"}
# name, bench deck and the deck's parameters; EN falls at four phases of the carrier in the disable stimulus
STIMULI = {"pa": ("pa", {}), "wake": ("wake", {}), "disable": ("disable", {}),
           "disable_q1": ("disable", {"en_shift": 0.25}), "disable_q2": ("disable", {"en_shift": 0.5}),
           "disable_q3": ("disable", {"en_shift": 0.75}), "burst": ("burst", {})}
POWER = ("MP", "MN")
RMS_PERIODS = 4


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Device:
    name: str
    kind: str
    nodes: dict

    def canonical(self):
        """Nets by the names that schematic and extracted netlists share: the path joined with underscores, without
        the piece suffix that extraction adds."""
        return {terminal: "_".join(path).split("__")[0].lower() for terminal, path in self.nodes.items()}


def statements(text):
    found = []
    for line in text.splitlines():
        line = re.split(r"\s;|\s\$\s", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise NetlistError("the netlist starts with a continuation line")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def subcircuits(text):
    cells = {}
    current = None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif keyword in (".include", ".inc", ".lib"):
            raise NetlistError(f"the netlist reads another file ({line}), whose devices would go unmeasured")
        elif current is not None and not keyword.startswith("."):
            cells[current][1].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return cells


def devices(text, top, models):
    """Every transistor under the top cell, its terminals as paths of instance names and a net. models maps the
    kit's device names to nmos or pmos."""
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise NetlistError(f"the netlist has no subcircuit {top}")
    found = []

    def walk(cell, path, ports):
        _, elements = cells[cell]

        def node(net):
            return ports[net.lower()] if net.lower() in ports else path + (net,)

        for words in elements:
            name, letter = words[0], words[0][0].lower()
            if letter in "rc":
                continue
            if letter != "x":
                raise NetlistError(f"{cell}: element {name} is of a kind that the bench does not measure")
            nets = [word for word in words[1:] if "=" not in word]
            callee, nets = nets[-1].lower(), nets[:-1]
            if callee in cells:
                inner = cells[callee][0]
                if len(inner) != len(nets):
                    raise NetlistError(f"{cell}: {name} gives {len(nets)} nets to {callee}, which has {len(inner)} ports")
                walk(callee, path + (name,), {port.lower(): node(net) for port, net in zip(inner, nets)})
            elif callee in models:
                if len(nets) != 4:
                    raise NetlistError(f"{cell}: {name} gives {len(nets)} nets to {callee}, not drain, gate, source and body")
                found.append(Device("/".join(path + (name,)), models[callee], dict(zip("dgsb", map(node, nets)))))
            else:
                raise NetlistError(f"{cell}: {name} calls {callee}, which is neither a subcircuit of the netlist nor "
                                   f"a transistor of the kit ({', '.join(sorted(models))})")

    top_ports = cells[top.lower()][0]
    walk(top.lower(), (), {port.lower(): (port,) for port in top_ports})
    if not found:
        raise NetlistError(f"{top} holds no transistor")
    return found


def reference_names(found, reference):
    """Each device's name in the reference netlist, matched by its kind and the nets on its terminals, and whether
    its drain is the reference's source. A device that matches none keeps its own name."""
    table = {}
    for device in reference:
        nets = device.canonical()
        key = (device.kind, nets["g"], frozenset((nets["d"], nets["s"])), nets["b"])
        label = re.sub(r"^x(?=[A-Z])", "", device.name.split("/")[-1])
        table.setdefault(key, []).append((label, nets["d"]))
    names = []
    for device in found:
        nets = device.canonical()
        matches = table.get((device.kind, nets["g"], frozenset((nets["d"], nets["s"])), nets["b"]), [])
        if matches:
            names.append(("/".join(label for label, _ in matches), nets["d"] != matches[0][1]))
        else:
            names.append((device.name, False))
    return names


def vector(path, bench_nets, instance):
    """ngspice's name for a node of the cell; a port is the bench's net on it, and ground is None."""
    if len(path) == 1 and path[0].lower() in bench_nets:
        net = bench_nets[path[0].lower()]
        return None if net in ("0", "gnd") else f"v({net})"
    return f"v({instance}.{'.'.join(path).lower()})"


def dut_line(deck, cell):
    for line in statements(deck):
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        if words[0].lower().startswith("x") and nets and nets[-1].lower() == cell.lower():
            return words[0].lower(), [net.lower() for net in nets[:-1]]
    raise NetlistError(f"the deck instantiates no {cell}")


def compose(deck, header, netlist, vectors, raw, title, params=None):
    """The bench's deck with the models and the cell and its own parameters changed, writing the vectors to a raw
    file after its last analysis."""
    for name, value in (params or {}).items():
        deck, count = re.subn(rf"(?m)^\.param {name}=.*$", f".param {name}={value}", deck)
        if count != 1:
            raise NetlistError(f"the deck has no single .param {name} to change")
    lines = deck.splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    write = ["set filetype=binary", f"write {raw} " + " ".join(vectors)]
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(ends) > 1:
        raise NetlistError("the deck has more than one control block")
    if ends:
        body[ends[0]:ends[0]] = write
    else:
        # a batch run would run the deck's own analysis a second time after the control block
        body += [".control", "run"] + write + ["quit", ".endc"]
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body + [".end", ""])


def swing(times, first, second, start=-math.inf):
    """Largest |first - second| at or after start, and when."""
    values = list(map(operator.sub, first, second)) if second is not None else list(first)
    begin = next((index for index, moment in enumerate(times) if moment >= start), len(times))
    if begin == len(times):
        raise WaveformError(f"no sample after {start * 1e9:.4g} ns")
    high, low = max(values[begin:]), min(values[begin:])
    worst = high if high >= -low else low
    return abs(worst), times[begin + values[begin:].index(worst)]


def rms(times, first, second, start):
    """Time-weighted RMS of first - second from start to the end, by trapezoids."""
    values = list(map(operator.sub, first, second)) if second is not None else list(first)
    total = area = 0.0
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        low = max(times[index - 1], start)
        span = times[index] - low
        if span <= 0:
            continue
        weight = (low - times[index - 1]) / (times[index] - times[index - 1])
        before = values[index - 1] + (values[index] - values[index - 1]) * weight
        area += span * (before * before + before * values[index] + values[index] * values[index]) / 3
        total += span
    if total <= 0:
        raise WaveformError(f"no samples after {start * 1e9:.4g} ns for an RMS")
    return math.sqrt(area / total)


@dataclasses.dataclass
class Worst:
    value: float = -math.inf
    pair: str = ""
    stimulus: str = ""
    moment: float = math.nan

    def take(self, value, pair, stimulus, moment):
        if value > self.value:
            self.value, self.pair, self.stimulus, self.moment = value, pair, stimulus, moment


def measure(found, names, stimulus, times, waves, bench_nets, instance, groups):
    """Folds one stimulus into groups: name -> {pair: Worst}, and returns the stimulus's own worst."""
    worst = Worst()
    for device, (name, swapped) in zip(found, names):
        nodes = {terminal: vector(path, bench_nets, instance) for terminal, path in device.nodes.items()}
        table = groups.setdefault(name, {"kind": device.kind, "fingers": set(), "pairs": {pair: Worst() for pair in PAIRS}})
        table["fingers"].add(device.name)
        for pair, (first, second) in PAIRS.items():
            a, b = nodes[first], nodes[second]
            if a is None and b is None:
                value, moment = 0.0, times[0]
            elif a is None:
                value, moment = swing(times, waves[b], None)
            else:
                value, moment = swing(times, waves[a], waves[b] if b is not None else None)
            label = SWAPPED[pair] if swapped else pair
            table["pairs"][label].take(value, label, stimulus, moment)
            worst.take(value, f"{name} {label}", stimulus, moment)
    return worst


def power_pair(found, names, times, waves, bench_nets, instance, fc):
    """Peak and RMS of Vds of MP and MN over the last periods of the pa stimulus, each the largest of its fingers."""
    figures = {}
    start = times[-1] - RMS_PERIODS / fc
    for wanted in POWER:
        fingers = [device for device, (name, _) in zip(found, names) if name == wanted]
        if not fingers:
            raise NetlistError(f"no device of the netlist is {wanted}")
        peak = level = 0.0
        for device in fingers:
            a, b = (vector(device.nodes[terminal], bench_nets, instance) for terminal in "ds")
            first = waves[a] if a is not None else [0.0] * len(times)
            second = waves[b] if b is not None else None
            peak = max(peak, swing(times, first, second)[0])
            level = max(level, rms(times, first, second, start))
        figures[f"{wanted.lower()}_vds_peak"] = peak
        figures[f"{wanted.lower()}_vds_rms"] = level
    return figures


def table(groups, limit, corner, vdd, netlist, stimuli):
    lines = [f"# device voltages at {corner} ({vdd:g} V) of {netlist}; the largest over the stimuli {', '.join(stimuli)}",
             f"# {'device':<14} {'kind':<5} {'fingers':>7} {'worst':>7} {'pair':<4} {'stimulus':<10} {'at ns':>9} "
             + " ".join(f"{pair:>6}" for pair in PAIRS)]
    ranked = sorted(groups.items(), key=lambda item: -max(worst.value for worst in item[1]["pairs"].values()))
    for name, entry in ranked:
        worst = max(entry["pairs"].values(), key=lambda worst: worst.value)
        mark = " over" if worst.value > limit else ""
        lines.append(f"{name:<16} {entry['kind']:<5} {len(entry['fingers']):>7} {worst.value:7.4f} {worst.pair:<4} "
                     f"{worst.stimulus:<10} {worst.moment * 1e9:9.3f} "
                     + " ".join(f"{entry['pairs'][pair].value:6.3f}" for pair in PAIRS) + mark)
    return lines, [name for name, entry in ranked if max(worst.value for worst in entry["pairs"].values()) > limit]


def run(stimulus, deck_path, folder, header, netlist, found, ports, cell, spiceinit, params=None):
    deck = deck_path.read_text()
    instance, nets = dut_line(deck, cell)
    if len(nets) != len(ports):
        raise NetlistError(f"{deck_path} gives {cell} {len(nets)} nets, and the cell has {len(ports)} ports")
    bench_nets = dict(zip((port.lower() for port in ports), nets))
    vectors = sorted({vector(path, bench_nets, instance) for device in found for path in device.nodes.values()} - {None})

    place = folder / stimulus
    place.mkdir(parents=True, exist_ok=True)
    (place / ".spiceinit").write_text(spiceinit)
    raw = place / f"{stimulus}.raw"
    raw.unlink(missing_ok=True)
    (place / "run.sp").write_text(compose(deck, header, netlist, vectors, raw.name, f"* stress: {stimulus} stimulus", params))
    with open(place / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise WaveformError(f"ngspice ended with exit {done.returncode} on the {stimulus} stimulus; see {place / 'run.log'}")
    try:
        times, waves = read_raw(raw, vectors)
    finally:
        raw.unlink(missing_ok=True)
    return times, waves, bench_nets, instance


def main():
    parser = argparse.ArgumentParser(description="largest voltage across each terminal pair of every transistor")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--reference", required=True, help="the schematic netlist that names the devices")
    parser.add_argument("--stimuli", default=",".join(STIMULI))
    options = parser.parse_args()

    try:
        kit = kits.kit(options.kit)
        if kit.vmax is None:
            raise kits.KitError(f"the kit {kit.name} gives no voltage limit of its transistor models")
        models = {kit.nmos: "nmos", kit.pmos: "pmos"}
        folder = Path(setting("SIGNOFF_DIR"))
        header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
        vdd, fc = positive("SIGNOFF_VDD"), positive("SIGNOFF_FC")
        corner = setting("SIGNOFF_CORNER")
        stimuli = options.stimuli.split(",")
        if unknown := [name for name in stimuli if name not in STIMULI]:
            raise NetlistError(f"no stimulus {', '.join(unknown)}; the stimuli are {', '.join(STIMULI)}")

        text = Path(netlist).read_text()
        found = devices(text, options.cell, models)
        reference = devices(Path(options.reference).read_text(), options.cell, models)
        names = reference_names(found, reference)
        ports = subcircuits(text)[options.cell.lower()][0]

        groups = {}
        figures = {}
        worst = Worst()
        for stimulus in stimuli:
            started = time.monotonic()
            bench, params = STIMULI[stimulus]
            times, waves, bench_nets, instance = run(stimulus, ROOT / "benches" / f"{bench}.sp", folder, header,
                                                     netlist, found, ports, options.cell, kit.spiceinit(), params)
            here = measure(found, names, stimulus, times, waves, bench_nets, instance, groups)
            figures[f"vmax_{stimulus}"] = here.value
            worst.take(here.value, here.pair, stimulus, here.moment)
            if stimulus == "pa":
                figures.update(power_pair(found, names, times, waves, bench_nets, instance, fc))
            print(f"stress: {stimulus} at {corner}: {here.pair} {here.value:.4f} V at {here.moment * 1e9:.3f} ns, "
                  f"{time.monotonic() - started:.0f} s", file=sys.stderr)
    except (WaveformError, NetlistError, kits.KitError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    lines, over = table(groups, kit.vmax, corner, vdd, netlist, stimuli)
    (folder / "stress.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"over the model limit of {kit.vmax:g} V: {', '.join(over) if over else 'none'}")
    figures["vmax"] = worst.value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
