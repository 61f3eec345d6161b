# ----------------------------------------------------------------
# test_waveform.py  tables, crossings and settling
# ----------------------------------------------------------------
import math

import pytest

from saddle_watch.waveform import WaveformError, crossings, last_time_outside, read_table, value_at


def test_table_known_values(cases):
    table = read_table(cases / "table_ok.dat")
    assert table.time == [0.0, 1e-3, 2e-3, 3e-3]
    assert table["v(outh)"][1] == 1.0
    assert table["v(outl)"][3] == 2.0


@pytest.mark.parametrize("name", [
    "table_garbled.dat", "table_short_row.dat", "table_no_time.dat", "table_time_back.dat", "absent.dat",
])
def test_table_bad_input_fails(cases, name):
    with pytest.raises(WaveformError):
        read_table(cases / name)


def test_repeated_time_keeps_the_last_row(cases):
    table = read_table(cases / "table_repeated_time.dat")
    assert table.time == [0.0, 1e-3, 2e-3]
    assert table["v(outh)"] == [0.0, 2.0, 3.3]


def test_crossings_of_a_sine():
    times = [i * 1e-3 for i in range(1001)]
    values = [math.sin(2 * math.pi * t) for t in times]
    found = crossings(times, values, 0.5)
    assert [sense for _, sense in found] == [1, -1]
    assert found[0][0] == pytest.approx(1 / 12, abs=1e-4)
    assert found[1][0] == pytest.approx(5 / 12, abs=1e-4)


def test_value_at_interpolates():
    assert value_at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    with pytest.raises(WaveformError):
        value_at([0, 1, 2], [0, 10, 30], 3)


def test_last_time_outside_band():
    times = [0, 1, 2, 3, 4, 5]
    values = [0, 50, 90, 104, 99, 100]
    assert last_time_outside(times, values, 100, 0.05) == 2
    assert last_time_outside(times, values, 100, 0.03) == 3
    with pytest.raises(WaveformError):
        last_time_outside(times, values, 0, 0.05)
