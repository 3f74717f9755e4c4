import pytest

from sicdsize import runner


def test_parse_reads_prints_and_measures_only():
    text = "ron_n = 5.17e+02\nidd                 =  -6.6e-03 from=  6.6e-09 to=  8.3e-09\nStack = 0 bytes.\nNote: x = 3 things\n"
    assert runner.parse(text) == {"ron_n": 517.0, "idd": -6.6e-3}


def test_failed_measure_fails():
    with pytest.raises(runner.RunError):
        runner.parse("qg_n = failed\n")


@pytest.mark.parametrize("text", ["", "0 1 2\n0 1\n", "0 1\n0 x\n", "0 1\n0 nan\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(runner.RunError):
        runner.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(runner.RunError):
        runner.read_table(tmp_path / "absent.txt")
