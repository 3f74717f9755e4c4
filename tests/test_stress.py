import array
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402
from waveform import WaveformError, read_raw  # noqa: E402

from sicdsize import kits, topology  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stress"
TOOLS = ROOT / "tests" / "cases" / "tools" / "stress"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
LIMIT = kits.kit("sg13g2").vmax


def write_raw(path, times, vectors, flags="real"):
    head = (f"Title: * test\nDate: today\nPlotname: Transient Analysis\nFlags: {flags}\n"
            f"No. Variables: {len(vectors) + 1}\nNo. Points: {len(times)}\nVariables:\n\t0\ttime\ttime\n"
            + "".join(f"\t{place}\t{name}\tvoltage\n" for place, name in enumerate(vectors, 1)) + "Binary:\n")
    values = array.array("d", [value for row in zip(times, *vectors.values()) for value in row])
    path.write_bytes(head.encode() + values.tobytes())


def cell(name):
    return stress.devices((CASES / name).read_text(), "classd_unit", MODELS)


# netlists

def test_committed_netlist_gives_every_device_of_the_record():
    found = stress.devices((ROOT / "views/sg13g2/classd_unit.spice").read_text(), "classd_unit", MODELS)
    record = topology.load(ROOT / "designs/sg13g2/classd_unit.toml")
    names = [name for name, _ in stress.reference_names(found, found)]
    assert sorted(names) == sorted(device.name for device in topology.devices(record))

    # the nets of the final p stage, through the driver's instance
    nets = found[names.index("XFP_N")].canonical()
    assert nets == {"d": "gp", "g": "xxdrv_c", "s": "xxdrv_fp", "b": "vss"}


def test_extracted_devices_take_the_schematic_names():
    found = cell("extracted.spice")
    names = stress.reference_names(found, cell("reference.spice"))
    assert names == [("XP", False), ("XN", True), ("XS", False), ("MP", False), ("MP", True), ("MN", False), ("X6", False)]


@pytest.mark.parametrize("line, says", [
    ("D1 OUT VSS diode", "kind that the bench does not measure"),
    ("X9 OUT G VSS VSS sg13_hv_nmos w=1u l=0.45u", "neither a subcircuit"),
    ("X9 OUT G VSS sg13_lv_nmos w=1u l=0.13u", "not drain, gate, source and body"),
    (".include other.spice", "reads another file"),
])
def test_netlist_that_the_bench_cannot_measure(line, says):
    text = (CASES / "extracted.spice").read_text().replace(".ends classd_unit", f"{line}\n.ends classd_unit")
    with pytest.raises(stress.NetlistError, match=says):
        stress.devices(text, "classd_unit", MODELS)


def test_netlist_without_the_cell():
    with pytest.raises(stress.NetlistError, match="no subcircuit classd_unit"):
        stress.devices((CASES / "reference.spice").read_text().replace("classd_unit", "other"), "classd_unit", MODELS)


# waveform arithmetic

@pytest.mark.parametrize("first, worst, moment", [
    ([0.0, 1.7, -1.65, 0.0], 1.7, 1.0),
    ([0.0, 1.65, -1.7, 0.0], 1.7, 2.0),
])
def test_swing_takes_the_larger_size_in_both_orders(first, worst, moment):
    assert stress.swing([0.0, 1.0, 2.0, 3.0], first, None) == (pytest.approx(worst), moment)


def test_rms_of_a_square_wave_and_a_triangle():
    # 0 and 1.5 V for equal times, with edges of 1% of the period: close to 1.5/sqrt(2)
    times = [0.0, 0.49, 0.5, 0.99, 1.0, 1.49, 1.5, 1.99, 2.0]
    square = [0.0, 0.0, 1.5, 1.5, 0.0, 0.0, 1.5, 1.5, 0.0]
    assert stress.rms(times, square, None, 0.0) == pytest.approx(1.5 / math.sqrt(2), rel=0.01)

    # a ramp from 0 to 1 has the RMS 1/sqrt(3); the window starts half way through the first sample
    assert stress.rms([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], None, 0.0) == pytest.approx(1 / math.sqrt(3))
    assert stress.rms([0.0, 2.0], [0.0, 2.0], [0.0, 0.0], 1.0) == pytest.approx(math.sqrt(7 / 3))


def test_rms_and_peak_against_ngspice(tmp_path):
    # ngspice's own measures of the same waveform are the second calculation
    (tmp_path / "run.sp").write_text(
        "* rms check\nv1 a 0 pulse(0 1.5 0.1n 30p 30p 0.37n 0.833n)\nr1 a b 1k\nc1 b 0 50f\n.control\n"
        "tran 1p 5n\nmeas tran level rms v(b) from=1.667n to=5n\nmeas tran top max v(b) from=0 to=5n\n"
        "set filetype=binary\nwrite run.raw v(b)\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    measured = {line.split()[0]: float(line.split()[2]) for line in done.stdout.splitlines()
                if line.split()[:1] in (["level"], ["top"]) and len(line.split()) >= 3}
    times, waves = read_raw(tmp_path / "run.raw", ["v(b)"])
    assert stress.rms(times, waves["v(b)"], None, 1.667e-9) == pytest.approx(measured["level"], rel=2e-3)
    assert stress.swing(times, waves["v(b)"], None)[0] == pytest.approx(measured["top"], rel=1e-6)


def measured(values, other=None):
    """The stress table of the extracted case, with node mid at values, the drain of X6 at other and G at 1.5 V."""
    found = cell("extracted.spice")
    names = stress.reference_names(found, cell("reference.spice"))
    times = [float(index) for index in range(len(values))]
    bench = {"in": "in", "en": "en", "out": "out", "vdd": "vdd", "vss": "0"}
    waves = {stress.vector(path, bench, "xdut"): [0.0] * len(times) for device in found for path in device.nodes.values()}
    waves.pop(None)
    waves["v(vdd)"] = [1.5] * len(times)
    waves["v(xdut.g)"] = [1.5] * len(times)
    waves["v(xdut.xxdrv_mid)"] = list(values)
    waves["v(xdut.a_30_40)"] = list(other or [0.0] * len(times))
    groups = {}
    worst = stress.measure(found, names, "pa", times, waves, bench, "xdut", groups)
    return worst, stress.table(groups, LIMIT, "tt", 1.5, "extracted.spice", ["pa"])


@pytest.mark.parametrize("dip, over", [(-0.0999, False), (-0.1001, True)])
def test_just_under_and_just_over_the_limit(dip, over):
    worst, (lines, names) = measured([0.0, dip, 0.0])
    assert worst.value == pytest.approx(1.5 - dip)
    assert worst.pair == "XN vds"
    assert ("XN" in names) is over
    assert lines[2].startswith("XN ") and lines[2].endswith(" over") is over


def test_worst_of_two_devices_in_both_orders():
    # XN holds G - mid across drain and source, X6 holds its drain
    worst, _ = measured([0.0, -0.12, 0.0, 0.0], [0.0, 0.0, 1.7, 0.0])
    assert (worst.pair, worst.value, worst.moment) == ("X6 vds", pytest.approx(1.7), 2.0)
    worst, _ = measured([0.0, 0.0, -0.25, 0.0], [0.0, 1.7, 0.0, 0.0])
    assert (worst.pair, worst.value, worst.moment) == ("XN vds", pytest.approx(1.75), 2.0)


# raw files

def test_raw_round_trip(tmp_path):
    write_raw(tmp_path / "run.raw", [0.0, 1e-9, 2e-9], {"v(a)": [0.0, 1.5, 0.0], "v(b)": [1.5, 0.0, -0.1]})
    times, waves = read_raw(tmp_path / "run.raw", ["v(b)", "V(A)"])
    assert times == [0.0, 1e-9, 2e-9]
    assert waves == {"v(b)": [1.5, 0.0, -0.1], "V(A)": [0.0, 1.5, 0.0]}


@pytest.mark.parametrize("damage, says", [
    ("missing", "is missing"),
    ("truncated", "bytes of samples"),
    ("complex", "not a real one"),
    ("nan", "not finite"),
    ("backwards", "back in time"),
    ("vector", "no vector v\\(c\\)"),
    ("text", "not an ngspice binary raw file"),
])
def test_damaged_raw_file_fails(tmp_path, damage, says):
    path = tmp_path / "run.raw"
    times, values = [0.0, 1e-9, 2e-9], [0.0, 1.5, 0.0]
    if damage == "nan":
        values = [0.0, math.nan, 0.0]
    if damage == "backwards":
        times = [0.0, 2e-9, 1e-9]
    if damage != "missing":
        write_raw(path, times, {"v(a)": values}, flags="complex" if damage == "complex" else "real")
    if damage == "truncated":
        path.write_bytes(path.read_bytes()[:-3])
    if damage == "text":
        path.write_text("Title: * test\nValues:\n0 0 0\n")
    with pytest.raises(WaveformError, match=says):
        read_raw(path, ["v(c)" if damage == "vector" else "v(a)"])


# the command, with a stand-in ngspice that writes the waveforms of a case

def run_command(tmp_path, mode, waves=None):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* models\n")
    shutil.copy(CASES / "extracted.spice", folder / "cells.spice")
    (tmp_path / "waves.json").write_text(json.dumps(waves or {}))
    environment = dict(os.environ, PATH=f"{TOOLS}{os.pathsep}{os.environ['PATH']}", STRESS_MODE=mode,
                       STRESS_WAVES=str(tmp_path / "waves.json"), SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_VDD="1.5", SIGNOFF_FC="1e9")
    done = subprocess.run([sys.executable, str(ROOT / "benches/stress.py"), "--kit", "sg13g2", "--cell", "classd_unit",
                           "--reference", str(CASES / "reference.spice"), "--stimuli", "pa,burst"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done, figures


def test_command_prints_the_worst_device(tmp_path):
    # mid dips to -0.15 V in the second sample, so XN holds 1.65 V from G to mid
    waves = {"times": [0.0, 1e-9, 2e-9, 3e-9, 4e-9], "v(vdd)": 1.5, "v(xdut.g__label1xt0)": 1.5, "v(xdut.g)": 1.5,
             "v(xdut.xxdrv_mid)": [0.0, -0.15, 0.0, 0.0, 0.0], "v(out)": [0.0, 1.5, 0.0, 1.5, 0.0], "v(xdut.out__label0xt1)": [0.0, 1.5, 0.0, 1.5, 0.0]}
    done, figures = run_command(tmp_path, "waves", waves)
    assert done.returncode == 0, done.stderr
    assert figures["vmax"] == pytest.approx(1.65)
    assert figures["vmax_pa"] == figures["vmax_burst"] == figures["vmax"]
    assert "over the model limit of 1.6 V: XN" in done.stdout

    # MP's two fingers hold VDD - OUT, and MN holds OUT, both a triangle from 0 to 1.5 V
    assert figures["mp_vds_peak"] == figures["mn_vds_peak"] == pytest.approx(1.5)
    assert figures["mp_vds_rms"] == figures["mn_vds_rms"] == pytest.approx(1.5 / math.sqrt(3))
    assert (tmp_path / "run" / "stress.txt").read_text().splitlines()[2].startswith("XN ")
    assert not list((tmp_path / "run").glob("*/*.raw"))


@pytest.mark.parametrize("mode, says", [
    ("fail", "ngspice ended with exit 1"),
    ("missing", "is missing"),
    ("garbled", "bytes of samples"),
])
def test_command_fails_without_a_whole_waveform(tmp_path, mode, says):
    done, figures = run_command(tmp_path, mode)
    assert done.returncode == 1
    assert says in done.stderr
    assert figures == {}


# decks

def test_deck_without_a_control_block_runs_its_analysis_once():
    text = stress.compose("* pa\nv1 a 0 1\n.tran 1p 1n\n.end\n", "h.spice", "c.spice", ["v(a)"], "pa.raw", "* stress: pa")
    lines = text.splitlines()
    assert lines[:3] == ["* stress: pa", ".include h.spice", ".include c.spice"]
    assert lines[-7:] == [".control", "run", "set filetype=binary", "write pa.raw v(a)", "quit", ".endc", ".end"]


def test_deck_with_a_control_block_writes_before_its_end():
    text = stress.compose("* wake\n.control\ntran 1p 1n\n.endc\n.end\n", "h", "c", ["v(a)", "v(b)"], "w.raw", "* t")
    assert text.splitlines()[-5:] == ["tran 1p 1n", "set filetype=binary", "write w.raw v(a) v(b)", ".endc", ".end"]
    with pytest.raises(stress.NetlistError, match="more than one control block"):
        stress.compose("* x\n.control\n.endc\n.control\n.endc\n", "h", "c", ["v(a)"], "x.raw", "* t")


def test_deck_parameters_are_changed_or_the_deck_is_refused():
    deck = "* disable\n.param en_shift=0\n.param t_fall=1\n.control\n.endc\n"
    text = stress.compose(deck, "h", "c", ["v(a)"], "d.raw", "* t", {"en_shift": 0.25})
    assert ".param en_shift=0.25" in text.splitlines() and ".param en_shift=0" not in text.splitlines()
    with pytest.raises(stress.NetlistError, match="no single .param burst"):
        stress.compose(deck, "h", "c", ["v(a)"], "d.raw", "* t", {"burst": 3})


def test_every_stimulus_names_a_deck_with_its_parameters():
    for name, (bench, params) in stress.STIMULI.items():
        deck = (ROOT / "benches" / f"{bench}.sp").read_text()
        stress.compose(deck, "h", "c", ["v(a)"], f"{name}.raw", "* t", params)
