from pathlib import Path

import pytest

from sicdsize import characterise, kits, points, runner

ROOT = Path(__file__).resolve().parent.parent
KIT = kits.kit("sg13g2")
TT = next(point for point in points.points(KIT.limits) if point.name == "tt")


def run(change=None):
    """A finished characterisation run at tt, from the figures of a real run and a flat sweep table."""
    done = runner.Run("tt", "", characterise.FIGURES, log="run.log")
    done.values = runner.parse((ROOT / "tests/cases/tools/figures_only/figures.txt").read_text())
    width = 2 * (2 * len(characterise.LEAKERS) + len(characterise.KEEPER_SHAPES))
    done.tables = {"sweep.txt": [[step * 0.0375] + [1e-12] * (width - 1) for step in range(41)]}
    if change:
        change(done)
    return done


def test_tables_of_a_clean_run():
    found = characterise._tables(KIT, TT, run())
    assert sorted(found["leak"]["n_0.13"]) == sorted(f"{finger:g}" for finger in characterise.FINGER_WIDTHS)
    assert found["qg_n"] == pytest.approx(abs(run().values["qg_n"]) / characterise.WIDTH)
    assert found["qd_n"] == pytest.approx(abs(run().values["qo_n"]) / characterise.WIDTH)
    assert 0 <= found["short"] < 1 and found["stack_n"] > 1


@pytest.mark.parametrize("terminal", ["g", "d", "o"])
def test_charge_that_has_not_settled_fails(terminal):
    def late(done):
        done.values[f"tail{terminal}_p"] = 0.02 * done.values[f"q{terminal}_p"]
    with pytest.raises(runner.RunError, match="has not settled"):
        characterise._tables(KIT, TT, run(late))


def test_charge_just_inside_the_settling_bound_passes():
    def late(done):
        done.values["tailg_n"] = 0.009 * done.values["qg_n"]
    characterise._tables(KIT, TT, run(late))


def test_sweep_of_the_wrong_width_fails():
    def narrow(done):
        done.tables["sweep.txt"] = [row[:-2] for row in done.tables["sweep.txt"]]
    with pytest.raises(runner.RunError, match="columns"):
        characterise._tables(KIT, TT, run(narrow))


def test_missing_figure_fails():
    def lose(done):
        del done.values["i_stage"]
    with pytest.raises(KeyError):
        characterise._tables(KIT, TT, run(lose))


def test_share_below_the_floor_fails():
    def cheap(done):
        done.values["i_stage"] *= 0.9
    characterise._tables(KIT, TT, run(cheap))

    def cheaper(done):
        done.values["i_stage"] *= 0.8
    with pytest.raises(runner.RunError, match="short-circuit share"):
        characterise._tables(KIT, TT, run(cheaper))


def test_pair_slice_without_crowbar_fails():
    def flat(done):
        for guard in characterise.GUARDS_PS:
            done.values[f"i_cb{characterise._guard_tag(guard)}"] = done.values[f"i_cb{characterise.OPEN_GUARD_PS}"]
    with pytest.raises(runner.RunError, match="no crowbar"):
        characterise._tables(KIT, TT, run(flat))
