"""The benches' waveform measurements on signals with known answers, and on missing or garbled inputs."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402

TIMES = [i * 1e-12 for i in range(1001)]            # 0 to 1 ns in 1 ps
RAMP = [t / 1e-9 for t in TIMES]                     # 0 to 1 V
PULSE = [1.0 if 200e-12 <= t <= 600e-12 else 0.0 for t in TIMES]


def write(tmp_path, text, name="w.dat"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_crossing_of_a_ramp_is_exact():
    assert measure.crossing(TIMES, RAMP, 0.25, 0) == pytest.approx(250e-12, abs=1e-15)
    assert measure.crossing(TIMES, RAMP, 0.5, 0) == pytest.approx(500e-12, abs=1e-15)


def test_crossing_direction_and_window():
    rise = measure.crossing(TIMES, PULSE, 0.5, 0, direction=+1)
    fall = measure.crossing(TIMES, PULSE, 0.5, 0, direction=-1)
    assert 199e-12 < rise < 201e-12 and 600e-12 < fall < 602e-12
    assert measure.crossing(TIMES, PULSE, 0.5, 300e-12, direction=+1) is None   # no second rising edge
    assert measure.crossing(TIMES, PULSE, 0.5, 300e-12) == fall                  # either edge: the falling one
    assert measure.crossing(TIMES, PULSE, 0.5, 0, stop=100e-12) is None


def test_value_at_interpolates_and_refuses_outside():
    assert measure.value_at(TIMES, RAMP, 123.5e-12) == pytest.approx(0.1235)
    with pytest.raises(measure.MeasureError):
        measure.value_at(TIMES, RAMP, 2e-9)


def test_extreme_deviation_both_signs():
    up = [0.5 + (0.02 if 300e-12 < t < 310e-12 else 0) for t in TIMES]
    down = [0.5 - (0.03 if 300e-12 < t < 310e-12 else 0) for t in TIMES]
    assert measure.extreme_deviation(TIMES, up, 0, 1e-9, 0.5) == pytest.approx(0.02)
    assert measure.extreme_deviation(TIMES, down, 0, 1e-9, 0.5) == pytest.approx(0.03)
    with pytest.raises(measure.MeasureError):
        measure.extreme_deviation(TIMES, up, 2e-9, 3e-9, 0.5)


def test_read_table(tmp_path):
    table = measure.read_table(write(tmp_path, "time v(a) v(b)\n0 0 1\n1e-9 0.5 1\n2e-9 1 0\n"))
    assert table["v(a)"] == [0, 0.5, 1] and table["time"] == [0, 1e-9, 2e-9]


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 0\n1e-9 x\n2e-9 1\n", "time v(a)\n0 0\n1e-9\n2e-9 1\n",
                                  "time v(a)\n0 0\n0 1\n1e-9 1\n", "time v(a)\n0 0\n1e-9 nan\n2e-9 1\n"])
def test_read_table_fails_on_garbled(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read_table(write(tmp_path, text))


def test_read_table_fails_on_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.dat"))


def test_read_measures(tmp_path):
    log = "Doing analysis\ne_per_0             =  1.234500e-12 from=  1e-9 to= 2e-9\nsx_0_1 = 1.8\n"
    found = measure.read_measures(write(tmp_path, log, "run.log"))
    assert found["e_per_0"] == pytest.approx(1.2345e-12) and found["sx_0_1"] == 1.8


def test_read_measures_fails_on_failed_measure(tmp_path):
    log = "e_per_0 = 1e-12\nError: measure  t50  when(WHEN) : out of interval\n meas tran t50 when v(b)=0.5 rise=1 failed!\n"
    with pytest.raises(measure.MeasureError):
        measure.read_measures(write(tmp_path, log, "run.log"))
