"""The command that signoff runs after each deck."""

from measure.__main__ import main
from tests.test_function import PATTERN, record


def test_prints_figures(tmp_path, capsys):
    record(tmp_path / "function.dat", PATTERN)
    assert main(["function", "bits=16", "--file", str(tmp_path / "function.dat")]) == 0
    assert "bits_right = 16" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert main(["function", "bits=16", "--file", str(tmp_path / "absent.dat")]) == 1
    out = capsys.readouterr().out
    assert out.startswith("error:") and "bits_right" not in out


def test_unknown_bench_fails(capsys):
    assert main(["nobench"]) == 2


def test_bad_option_fails(tmp_path, capsys):
    record(tmp_path / "function.dat", PATTERN)
    assert main(["function", "bits=many", "--file", str(tmp_path / "function.dat")]) == 1
