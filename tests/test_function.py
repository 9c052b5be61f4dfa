"""Bit count of the function bench against waveforms with a known answer."""

import pytest

from measure.function import bits_right
from measure.waves import MeasureError
from tests.waveforms import pwl, write

PATTERN = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0]
STEP = 5e-9
TIME = [index * STEP for index in range(int(36e-6 / STEP) + 1)]


def record(path, captured, vdd=1.2):
    """Input pattern from 4 us, 2 us a bit, clock edges mid-bit and Q taking the captured bits after each edge."""
    current = [(0, 0), (4e-6, 0)]
    clock, q = [(0, 0)], [(0, 0)]
    for index, bit in enumerate(PATTERN):
        start = 4e-6 + 2e-6 * index
        current += [(start + 10e-9, 2e-6 if bit else -2e-6), (start + 2e-6, 2e-6 if bit else -2e-6)]
        edge = start + 1e-6
        clock += [(edge - 1e-9, 0), (edge, vdd), (edge + 1e-6 - 1e-9, vdd), (edge + 1e-6, 0)]
        level = vdd if captured[index] else 0
        q += [(edge + 0.1e-9, q[-1][1]), (edge + 0.2e-9, level)]
    write(path, {"time": TIME, "v(clk)": pwl(clock, TIME), "v(q)": pwl(q, TIME), "@iin[current]": pwl(current, TIME)})


def test_every_bit_right(tmp_path):
    record(tmp_path / "function.dat", PATTERN)
    assert bits_right(tmp_path / "function.dat", 16) == {"bits_right": 16}


def test_three_bits_wrong(tmp_path):
    captured = list(PATTERN)
    for index in (0, 7, 15):
        captured[index] ^= 1
    record(tmp_path / "function.dat", captured)
    assert bits_right(tmp_path / "function.dat", 16) == {"bits_right": 13}


def test_inverted_output_scores_nothing(tmp_path):
    record(tmp_path / "function.dat", [1 - bit for bit in PATTERN])
    assert bits_right(tmp_path / "function.dat", 16) == {"bits_right": 0}


def test_wrong_bit_count_fails(tmp_path):
    record(tmp_path / "function.dat", PATTERN)
    with pytest.raises(MeasureError, match="not 8"):
        bits_right(tmp_path / "function.dat", 8)


def test_missing_column_fails(tmp_path):
    write(tmp_path / "function.dat", {"time": TIME[:10], "v(clk)": [0.0] * 10, "v(q)": [0.0] * 10})
    with pytest.raises(MeasureError, match="lacks @iin"):
        bits_right(tmp_path / "function.dat", 16)


def test_garbled_line_fails(tmp_path):
    record(tmp_path / "function.dat", PATTERN)
    text = (tmp_path / "function.dat").read_text().split("\n")
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "function.dat").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="not numeric"):
        bits_right(tmp_path / "function.dat", 16)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        bits_right(tmp_path / "absent.dat", 16)
