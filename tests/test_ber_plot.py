"""BER plot of the model's records"""

import importlib.util
import os

import pytest

CASES = os.path.join(os.path.dirname(__file__), "cases", "records")
SCRIPT = os.path.join(os.path.dirname(os.path.dirname(__file__)), "doc", "plots", "ber.py")

spec = importlib.util.spec_from_file_location("ber", SCRIPT)
ber = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ber)


def case(name):
    return os.path.join(CASES, name)


def test_reads_a_record():
    corner, points = ber.read_record(case("record_good.txt"))
    assert corner == "tt"
    assert [point[0] for point in points] == [1.02, 1.1, 2.0]
    assert points[0][1] == pytest.approx(0.5, rel=1e-9) and not points[0][2]
    assert points[1][1] == pytest.approx(4e-3, rel=1e-9) and not points[1][2]
    assert points[2][1] == pytest.approx(3e-3, rel=1e-9) and points[2][2]


@pytest.mark.parametrize("name", ["record_garbled.txt", "record_wrong_ber.txt", "record_bound_with_errors.txt",
                                  "record_truncated.txt", "record_failed.txt", "record_no_table.txt", "absent.txt"])
def test_rejects_bad_records(name):
    with pytest.raises(ber.RecordError):
        ber.read_record(case(name))


def test_draws_a_small_png(tmp_path):
    output = tmp_path / "ber.png"
    assert ber.main([str(output), case("record_good.txt")]) == 0
    with open(output, "rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 150_000


def test_fails_on_a_bad_record_and_draws_nothing(tmp_path):
    output = tmp_path / "ber.png"
    assert ber.main([str(output), case("record_good.txt"), case("record_garbled.txt")]) == 1
    assert not output.exists()


def test_fails_with_no_record(tmp_path):
    assert ber.main([str(tmp_path / "ber.png")]) == 2
