import math

import pytest

import model_drift
import model_run
import model_track
from model_run import LEVELS, PERIODS_EACH, ModelRunError


def level_rows(duties):
    """PERIODS_EACH periods at each level, the first two off by 5%."""
    rows = []
    for level, duty in zip(LEVELS, duties):
        rows += [(level, duty + 0.05)] * 2 + [(level, duty)] * (PERIODS_EACH - 2)
    return rows


# DRIFT

def test_level_means_leave_out_the_settling_periods():
    duties = [0.14, 0.31, 0.50, 0.70, 0.80, 0.85]
    means = model_run.level_means(level_rows(duties))
    assert [means[level] for level in LEVELS] == pytest.approx(duties)


def test_worst_error_is_the_largest_level_error():
    means = model_run.level_means(level_rows([0.14, 0.31, 0.50, 0.70, 0.80, 0.875]))
    level, error = model_drift.worst_error(means)
    assert level == 0.27
    assert error == pytest.approx(0.025)


def test_worst_error_in_both_orders():
    low_first = {0.13: 0.12, 0.27: 0.86}
    high_first = {0.27: 0.86, 0.13: 0.12}
    assert model_drift.worst_error(low_first) == pytest.approx((0.13, 0.03))
    assert model_drift.worst_error(high_first) == pytest.approx((0.13, 0.03))
    assert model_drift.worst_error({0.13: 0.15, 0.27: 0.82})[0] == 0.27


def test_worst_of_two_temperatures_in_both_orders():
    cold, hot = (0.27, 0.021), (0.13, 0.034)
    assert model_drift.worst_of({-40.0: cold, 105.0: hot}) == (105.0, 0.13, 0.034)
    assert model_drift.worst_of({105.0: hot, -40.0: cold}) == (105.0, 0.13, 0.034)


def test_wrong_envelope_in_a_level_fails():
    rows = level_rows([0.15, 0.30, 0.50, 0.70, 0.80, 0.85])
    rows[30] = (0.21, 0.5)
    with pytest.raises(ModelRunError):
        model_run.level_means(rows)


def test_short_run_fails():
    with pytest.raises(ModelRunError):
        model_run.level_means(level_rows([0.15, 0.30, 0.50, 0.70, 0.80, 0.85])[:-1])


def test_duty_file_is_read():
    rows = model_run.read_duties("0.130000 0.14980000\n0.270000 0.85100000\n", 2)
    assert rows == [(0.13, 0.1498), (0.27, 0.851)]


@pytest.mark.parametrize("text", [
    "0.130000 0.1498\n0.27 nan?\n",
    "0.130000 0.1498\n0.270000\n",
    "0.130000 0.1498\n0.270000 1.7\n",
    "0.130000 0.1498\n",
])
def test_garbled_duty_file_fails(text):
    with pytest.raises(ModelRunError):
        model_run.read_duties(text, 2)


def test_calibration_time_is_read():
    assert model_run.read_cal_time("calibrated code 28 after 211 cycles\ncal_time_us = 1.501234\n") == \
        pytest.approx(1.501234)
    with pytest.raises(ModelRunError):
        model_run.read_cal_time("cal_time_us = soon\n")
    with pytest.raises(ModelRunError):
        model_run.read_cal_time("calibrated code 28 after 211 cycles\n")


def test_calibrated_code_is_read():
    assert model_run.read_code("calibrated code 28 after 211 cycles\n") == (28, 211)
    with pytest.raises(ModelRunError):
        model_run.read_code("calibrated code x after 211 cycles\n")
    with pytest.raises(ModelRunError):
        model_run.read_code("no done within 300 cycles\n")


# TRACKING

def test_multitone_spans_15_to_85_percent_for_2_us():
    envelope = model_track.multitone()
    assert min(envelope) == pytest.approx(0.13)
    assert max(envelope) == pytest.approx(0.27)
    assert len(envelope) * model_run.PERIOD >= 2e-6


def test_track_error_of_a_known_offset():
    # duty 1% low at every period of a two-level envelope
    rows = [(0.13, 0.14), (0.27, 0.84)] * 50
    track_db, swing_db = model_track.track_errors(rows)
    signal = (0.15 ** 2 + 0.85 ** 2) / 2
    assert track_db == pytest.approx(10 * math.log10(1e-4 / signal))
    assert swing_db == pytest.approx(10 * math.log10(1e-4 / 0.35 ** 2))


def test_worst_period_in_both_orders():
    rows = [(0.13, 0.16), (0.27, 0.83)]
    assert model_track.worst_period(rows) == pytest.approx((1, 0.27, 0.02))
    assert model_track.worst_period(rows[::-1]) == pytest.approx((0, 0.27, 0.02))


def test_still_envelope_fails():
    with pytest.raises(ModelRunError):
        model_track.track_errors([(0.2, 0.49)] * 10)
