from pathlib import Path

import pytest

from sicdsize import points

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/classd_sg13g2.limits.toml"
AT_ONLY = ROOT / "tests/cases/limits/at_only.toml"


def test_every_corner_at_condition_and_sample():
    found = points.points(LIMITS)
    names = [point.name for point in found]
    assert len(names) == len(set(names)) == 5 + 5 + 5 + 20
    assert {"tt", "slow_hot", "fast_cold", "sf", "fs"} <= set(names)
    assert [point.name for point in found if point.seed] == [f"tt sample {n}" for n in range(1, 21)]


def test_leakage_is_judged_at_ff_high_supply_27c():
    leak = next(row for row in points.rows(LIMITS) if row.name == "leak_off")
    conditions = {(point.process, point.vdd, point.temp) for point in leak.points}
    assert ("ff", 1.65, 27.0) in conditions
    assert ("ff", 1.65, -40.0) not in conditions


def test_worst_under_an_at_condition_is_found():
    rows = {row.name: row for row in points.rows(AT_ONLY)}
    leak = rows["leak_off"]
    values = {point: 50.0 for point in leak.points}
    hot = next(point for point in leak.points if point.name == "fast_cold temp=27")
    values[hot] = 210.0
    value, where = points.worst(leak, values)
    assert (value, where.name) == (210.0, "fast_cold temp=27")
    assert leak.margin(value) < 0


@pytest.mark.parametrize("pair, expected", [((0.38, 0.61), 0.38), ((0.61, 0.38), 0.38), ((0.39, 0.62), 0.62), ((0.62, 0.39), 0.62)])
def test_worst_picks_either_side_in_both_orders(pair, expected):
    row = next(row for row in points.rows(AT_ONLY) if row.name == "split_mn_mc")
    first, second, third = row.points
    values = {first: pair[0], second: pair[1], third: 0.5}
    value, where = points.worst(row, values)
    assert value == expected and where == (first if pair[0] == expected else second)


def test_limits_just_past_each_bar():
    rows = {row.name: row for row in points.rows(AT_ONLY)}
    assert rows["leak_off"].margin(200.1) < 0 <= rows["leak_off"].margin(199.9)
    assert rows["split_mn_mc"].margin(0.399) < 0 <= rows["split_mn_mc"].margin(0.401)
    assert rows["split_mn_mc"].margin(0.601) < 0 <= rows["split_mn_mc"].margin(0.599)


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(points.PointsError):
        points.points(tmp_path / "absent.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text(AT_ONLY.read_text().replace("[[corner]]", "[[corner]", 1))
    with pytest.raises(points.PointsError):
        points.points(bad)
    bare = tmp_path / "bare.toml"
    bare.write_text('kind = "analog"\n')
    with pytest.raises(points.PointsError):
        points.points(bare)
    with pytest.raises(points.PointsError):
        points.worst(points.rows(AT_ONLY)[0], {})
