"""The agreement report: the comparison of predicted and measured figures, the reading of the runs, the command."""

import math
import os
import re
import shutil
import subprocess

import pytest
from conftest import ROOT, one_line_error

from sicdsize import agreement, characterise, kits, offstate, predict, record, report, runner

CASES = ROOT / "tests/cases/report"
KIT = kits.kit("sg13g2")
NETLIST = KIT.build / "classd_unit.spice"


def pair(predicted, measured, key="leak_na", point="tt"):
    found = agreement.pairs(key, {point: {key: predicted}}, {point: {key: measured}})
    assert len(found) == 1
    return found[0]


# the comparison
@pytest.mark.parametrize("predicted, error", [(125.01, 0.2501), (74.99, -0.2501)])
def test_just_past_the_limit_is_a_miss(predicted, error):
    found = pair(predicted, 100.0)
    assert found.error == pytest.approx(error) and found.miss


@pytest.mark.parametrize("predicted, error", [(124.99, 0.2499), (75.01, -0.2499)])
def test_just_inside_the_limit_is_no_miss(predicted, error):
    found = pair(predicted, 100.0)
    assert found.error == pytest.approx(error) and not found.miss


def test_error_is_taken_against_the_measurement():
    # 80 against 100 is -20%, where against the prediction it would be -25%
    assert pair(80.0, 100.0).error == pytest.approx(-0.2)
    assert pair(100.0, 80.0).error == pytest.approx(0.25) and not pair(100.0, 80.0).miss


@pytest.mark.parametrize("values", [{"a": 110.0, "b": 80.0}, {"a": 120.0, "b": 90.0}])
def test_largest_error_by_magnitude_in_both_orders(values):
    # errors +10% and -20%, then +20% and -10%: the one of larger magnitude wins, whichever comes first
    expected = max(values, key=lambda point: abs(values[point] - 100.0))
    for order in (list(values), list(reversed(values))):
        predicted = {point: {"pdrv_mw": values[point]} for point in order}
        measured = {point: {"pdrv_mw": 100.0} for point in order}
        found = agreement.largest(agreement.pairs("pdrv_mw", predicted, measured))
        assert found.point == expected, order


def test_missing_measurement_fails():
    predicted = {"tt": {"ron_n_ohm": 6.3}, "fs": {"ron_n_ohm": 6.5}}
    with pytest.raises(agreement.AgreementError, match="no measured ron_n_ohm at fs"):
        agreement.pairs("ron_n_ohm", predicted, {"tt": {"ron_n_ohm": 6.2}, "fs": {"ron_p_ohm": 6.4}})


def test_measurement_without_prediction_fails():
    with pytest.raises(agreement.AgreementError, match="at fs, where no ron_n_ohm is predicted"):
        agreement.pairs("ron_n_ohm", {"tt": {"ron_n_ohm": 6.3}}, {"tt": {"ron_n_ohm": 6.2}, "fs": {"ron_n_ohm": 6.4}})


def test_no_prediction_at_all_fails():
    with pytest.raises(agreement.AgreementError, match="no point has a predicted leak_na"):
        agreement.pairs("leak_na", {"tt": {"ron_n_ohm": 6.3}}, {})


@pytest.mark.parametrize("side", ["predicted", "measured"])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, 0.0, -18.0, "18.0", None, True])
def test_non_finite_or_non_positive_value_fails(side, value):
    figures = {"predicted": 20.5, "measured": 18.0} | {side: value}
    with pytest.raises(agreement.AgreementError, match=f"{side} leak_na at tt"):
        pair(figures["predicted"], figures["measured"])


def test_largest_of_nothing_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.largest([])


# reading the runs
def off_runs(tmp_path, change=lambda name, text: text):
    """A folder as signoff sim leaves it: a run of the off bench at every off point, each a copy of one real log."""
    for point in report.off_points(KIT):
        folder = tmp_path / re.sub(r"[^\w.+-]", "_", point.name)
        folder.mkdir()
        (folder / "run.log").write_text(change(point.name, (CASES / "off_run.txt").read_text()))
    return tmp_path


def test_off_points_are_those_of_the_off_rows():
    names = [point.name for point in report.off_points(KIT)]
    assert len(names) == 35 and len(set(names)) == 35
    assert {"tt", "fast_cold temp=27", "fs temp=85", "tt sample 1", "tt sample 20"} <= set(names)
    assert [point.name for point in report.power_points(KIT)] == ["tt", "slow_hot", "fast_cold", "sf", "fs"]


def test_off_runs_are_read_at_every_point(tmp_path):
    found = report.measure_off(KIT, report.off_points(KIT), off_runs(tmp_path))
    assert len(found) == 35 and found["fast_cold temp=27"] == {"leak_na": pytest.approx(18.013866569)}


def test_larger_of_two_printed_supply_currents(tmp_path):
    twice = lambda name, text: text.replace("leak_na = 1.8013866569e+01", "leak_na = 1.2e+01\nleak_na = 1.9e+01")
    found = report.measure_off(KIT, report.off_points(KIT), off_runs(tmp_path, twice))
    assert found["tt"]["leak_na"] == 19.0


def test_missing_off_run_fails(tmp_path):
    folder = off_runs(tmp_path)
    (folder / "tt_sample_7" / "run.log").unlink()
    with pytest.raises(offstate.TableError, match="tt sample 7"):
        report.measure_off(KIT, report.off_points(KIT), folder)


@pytest.mark.parametrize("garble", [lambda text: text.replace("leak_na = 1.8013866569e+01", "leak_na = 1.8O1e+01"),
                                    lambda text: text.replace("leak_na", "leak_nA"),
                                    lambda text: text[:len(text) // 2], lambda text: ""])
def test_garbled_off_run_log_fails(tmp_path, garble):
    folder = off_runs(tmp_path, lambda name, text: garble(text) if name == "fs temp=85" else text)
    with pytest.raises(offstate.TableError, match="fs_temp_85"):
        report.measure_off(KIT, report.off_points(KIT), folder)


@pytest.mark.parametrize("word", ["nan", "-inf"])
def test_off_run_with_a_non_finite_current_fails(tmp_path, word):
    folder = off_runs(tmp_path, lambda name, text: text.replace("1.8013866569e+01", word) if name == "sf temp=27" else text)
    with pytest.raises(offstate.TableError, match=f"sf_temp_27/run.log: leak_na = {word} is not a finite number"):
        report.measure_off(KIT, report.off_points(KIT), folder)


@pytest.mark.parametrize("word", ["-1.8013866569e+01", "0"])
def test_off_run_with_a_non_positive_current_fails(tmp_path, word):
    folder = off_runs(tmp_path, lambda name, text: text.replace("1.8013866569e+01", word) if name == "sf temp=27" else text)
    measured = report.measure_off(KIT, report.off_points(KIT), folder)
    predicted = {name: {"leak_na": 20.0} for name in measured}
    with pytest.raises(agreement.AgreementError, match="measured leak_na at sf temp=27"):
        agreement.pairs("leak_na", predicted, measured)


def test_garbled_ngspice_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{CASES / 'garbled'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(runner.RunError, match="printed no ron_p"):
        report.measure_power(KIT, tmp_path / "cell.spice", report.power_points(KIT)[:1], tmp_path / "runs", say=lambda text: None)


def test_decks_load_the_point_and_the_cell(tmp_path):
    point = report.power_points(KIT)[1]
    text = report.deck(KIT, ROOT / "benches/report/pdrv.sp", tmp_path / "cell.spice", point)
    assert text.startswith("* driver power")
    for line in (".temp 85.0", ".param vdd=1.35", ".param fc=2400000000.0", f".include {tmp_path / 'cell.spice'}", "mos_ss"):
        assert line in text, line


# the report itself, from stand-in pairs
def stand_in(leak_measured=18.0):
    names = [point.name for point in report.power_points(KIT)]
    predicted = {name: {"ron_n_ohm": 6.3, "ron_p_ohm": 6.0, "pdrv_mw": 6.0, "leak_na": 20.0} for name in names}
    measured = {name: {"ron_n_ohm": 6.2, "ron_p_ohm": 5.9, "pdrv_mw": 5.9, "leak_na": 18.0} for name in names}
    measured["fs"]["leak_na"] = leak_measured
    return report.compare(predicted, measured)


def render(found, changed=()):
    folders = [("runs", KIT.build / "report/runs")]
    return report.render(KIT, found, "abc1234", list(changed), folders, {"power": 5, "off": 5})


def test_report_marks_and_lists_a_miss():
    text = render(stand_in(leak_measured=15.0))
    assert "| fs | 20 | 15 | +33.3 | miss |" in text
    assert "| tt | 20 | 18 | +11.1 |  |" in text
    assert "- Off-state supply current: +33.3% at fs" in text
    assert text.split("## Misses")[1].strip() == "- Off-state supply current at fs: +33.3% (predicted 20 nA, measured 15 nA)"


def test_report_without_a_miss_says_so():
    text = render(stand_in())
    assert "## Misses\n\nNone: each of the 20 pairs is within 25%." in text
    assert "| miss |" not in text


def test_report_names_its_run():
    text = render(stand_in())
    assert "Generated by `python -m sicdsize report --kit sg13g2`" in text
    assert "at commit abc1234." in text and "`build/sg13g2/report/runs/`" in text
    assert "wiring allowance set to zero" in text
    assert "uncommitted changes in the work tree (`sicdsize/report.py`)" in render(stand_in(), ["sicdsize/report.py"])


def test_summary_gives_the_three_largest_errors():
    lines = report.summary(stand_in(leak_measured=15.0))
    assert lines[1].startswith("  leak_na at fs: +33.3%") and len(lines) == 5
    assert lines[-1] == "1 of 20 pairs are misses (error beyond 25%)"


# the command
def test_missing_netlist(project):
    done = project.sicdsize("report", "--kit", "sg13g2")
    assert one_line_error(done), done.stderr
    assert "build/sg13g2/classd_unit.spice is missing: run make build-sg13g2" in done.stderr


def test_missing_record(project):
    (project.root / "designs/sg13g2/classd_unit.toml").unlink()
    done = project.sicdsize("report", "--kit", "sg13g2")
    assert one_line_error(done), done.stderr
    assert "no sizing record" in done.stderr


def built(project):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: make build first")
    (project.root / "build/sg13g2").mkdir(parents=True)
    shutil.copy(NETLIST, project.root / "build/sg13g2/classd_unit.spice")
    return project.root / "build/sg13g2/classd_unit.spice"


def test_netlist_of_another_record(project):
    netlist = built(project)
    text, count = re.subn(r"(?m)^(xMN\n\+ [^\n]*\n\+ \S+\n\+ w=')[^']*", r"\g<1>70.5u", netlist.read_text())
    assert count == 1
    netlist.write_text(text)
    done = project.sicdsize("report", "--kit", "sg13g2")
    assert one_line_error(done), done.stderr
    assert "was not built from designs/sg13g2/classd_unit.toml (MN differ): run make build-sg13g2" in done.stderr


def test_run_that_prints_no_figure(project):
    built(project)
    # the device tables of this work tree, under the same key in the copy, so that only the report's runs meet the stand-in
    characterise.characterise(KIT, say=lambda text: None)
    shutil.copytree(KIT.build / "characterise", project.root / "build/sg13g2/characterise", ignore=shutil.ignore_patterns("runs"))
    git = ["git", "-c", "user.name=sicdsize tests", "-c", "user.email=tests@sicdsize.invalid", "-c", "commit.gpgsign=false"]
    for words in (["init", "-q"], ["add", "-A"], ["commit", "-q", "-m", "copy"]):
        subprocess.run(git + words, cwd=project.root, check=True, capture_output=True)
    done = project.sicdsize("report", "--kit", "sg13g2", tools="silent")
    assert one_line_error(done), done.stdout + done.stderr
    assert "printed no" in done.stderr and "R_on and driver power: 10 ngspice runs" in done.stdout
    assert not (project.root / "doc/agreement_sg13g2.md").exists()


def test_make_report_builds_and_writes_under_build(project):
    done = project.make("-n", "report")
    assert done.returncode == 0, done.stderr
    command = "sicdsize report --kit sg13g2 --output build/sg13g2/agreement_sg13g2.md"
    assert 0 <= done.stdout.find("sicdsize build --kit sg13g2") < done.stdout.find(command) < done.stdout.find("cat build/sg13g2/agreement_sg13g2.md")


def test_make_test_reports_between_unit_and_signoff():
    assert re.search(r"for step in setup build unit report range signoff;", (ROOT / "Makefile").read_text())


def test_readme_says_how_and_where():
    text = (ROOT / "README.md").read_text()
    assert ".venvs/tool/bin/python -m sicdsize report --kit sg13g2" in text and "make report" in text
    assert "doc/agreement_sg13g2.md" in text and "build/sg13g2/agreement_sg13g2.md" in text


# the real decks at tt
def test_real_decks_agree_at_tt(tmp_path):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: make build first")
    tt = report.power_points(KIT)[0]
    assert tt.name == "tt"
    measured = report.measure_power(KIT, NETLIST, [tt], tmp_path, say=lambda text: None)
    tables = characterise.characterise(KIT, say=lambda text: None)
    predicted = predict.predictions(predict.bare(KIT), record.load(KIT.record), tables)
    for key in ("ron_n_ohm", "ron_p_ohm", "pdrv_mw"):
        found = agreement.pairs(key, {"tt": {key: predicted["tt"][key]}}, measured)
        assert not found[0].miss, f"{key}: predicted {found[0].predicted}, measured {found[0].measured}"
