import numpy as np
import pytest

import measure
from measure import MeasureError

PERIOD = 7.1428e-9
EDGE = 60e-12
VDD = 1.2
STEP = 5e-12


def trapezoid(time, rise_at, fall_at, edge=EDGE, high=VDD):
    """A pulse whose 50% points are exactly at rise_at and fall_at."""
    up = np.clip((time - rise_at) / edge + 0.5, 0, 1)
    down = np.clip((time - fall_at) / edge + 0.5, 0, 1)
    return high * (up - down)


def pulse_train(duties, delay=0.8e-9, periods_each=10):
    count = len(duties) * periods_each + 1
    time = np.arange(0, count * PERIOD, STEP)
    clk = np.zeros_like(time)
    pwm = np.zeros_like(time)
    env = np.zeros_like(time)
    for period in range(count):
        start = period * PERIOD
        clk += trapezoid(time, start + 0.1e-9, start + 0.1e-9 + PERIOD / 2, edge=50e-12)
        duty = duties[min(period // periods_each, len(duties) - 1)]
        pwm += trapezoid(time, start + 0.1e-9 + delay, start + 0.1e-9 + delay + duty * PERIOD)
        env[(time >= start) & (time < start + PERIOD)] = 0.1 + 0.2 * duty
    return {"time": time, "v(clk)": clk, "v(pwm)": pwm, "v(env)": env, "v(vdd)": np.full_like(time, VDD)}


# DUTY

def test_known_duty_is_measured():
    wave = pulse_train([0.3])
    evaluated, bad = measure.duty_sweep(wave, after=0)
    duties = [duty for _, _, duty, _ in evaluated]
    assert bad == 0
    assert np.allclose(duties, 0.3, atol=2e-4)
    assert measure.worst_error(evaluated) < 2e-4


def test_duty_offset_is_the_error():
    wave = pulse_train([0.5])
    wave["v(env)"] = wave["v(env)"] + 0.004   # ideal 52%, measured 50%
    evaluated, _ = measure.duty_sweep(wave, after=0)
    assert measure.worst_error(evaluated) == pytest.approx(0.02, abs=3e-4)
    _, _, duty, ideal = evaluated[0]
    assert duty < ideal


def test_inverted_pulse_reads_as_the_complement():
    wave = pulse_train([0.3])
    wave["v(pwm)"] = VDD - wave["v(pwm)"]
    evaluated, _ = measure.duty_sweep(wave, after=0)
    assert measure.worst_error(evaluated) == pytest.approx(0.4, abs=1e-3)


def test_worst_error_in_both_orders():
    small = (0.0, 0.2, 0.51, 0.5)
    large = (1.0, 0.2, 0.47, 0.5)
    assert measure.worst_error([small, large]) == pytest.approx(0.03)
    assert measure.worst_error([large, small]) == pytest.approx(0.03)


def test_missing_pulse_counts_as_full_error():
    assert measure.worst_error([(0.0, 0.2, None, 0.5)]) == 1.0


def test_levels_are_separated():
    wave = pulse_train([0.15, 0.85])
    evaluated, bad = measure.duty_sweep(wave, after=0)
    groups = measure.levels(evaluated)
    assert bad == 0
    assert sorted(groups) == [0.15, 0.85]
    assert np.allclose(groups[0.85], 0.85, atol=2e-4)


# PULSES

def test_runt_after_the_fall_is_bad():
    wave = pulse_train([0.5])
    fall = 3 * PERIOD + 0.1e-9 + 0.8e-9 + 0.5 * PERIOD
    wave["v(pwm)"] = wave["v(pwm)"] + trapezoid(wave["time"], fall + 0.3e-9, fall + 0.4e-9, high=0.4 * VDD)
    _, bad = measure.duty_sweep(wave, after=0)
    assert bad == 1


def test_dip_in_the_high_time_is_bad():
    wave = pulse_train([0.5])
    middle = 4 * PERIOD + 2e-9
    wave["v(pwm)"] = wave["v(pwm)"] - trapezoid(wave["time"], middle, middle + 0.1e-9, high=0.3 * VDD)
    _, bad = measure.duty_sweep(wave, after=0)
    assert bad == 1


def test_pulse_across_the_clock_edge_is_good():
    wave = pulse_train([0.85], delay=1.2e-9)
    evaluated, bad = measure.duty_sweep(wave, after=0)
    assert bad == 0
    assert measure.worst_error(evaluated) < 2e-4


def test_extra_pulse_is_bad():
    wave = pulse_train([0.3])
    middle = 4 * PERIOD + 5e-9
    wave["v(pwm)"] = wave["v(pwm)"] + trapezoid(wave["time"], middle, middle + 0.3e-9)
    _, bad = measure.duty_sweep(wave, after=0)
    assert bad == 2


def test_missing_pulse_is_bad():
    wave = pulse_train([0.5])
    period = (wave["time"] > 5 * PERIOD) & (wave["time"] < 6 * PERIOD)
    wave["v(pwm)"][period] = 0.0
    evaluated, bad = measure.duty_sweep(wave, after=0)
    assert bad == 1
    assert measure.worst_error(evaluated) == 1.0


def test_good_shapes():
    for shape in ["MHMLM", "HL", "HMLM", "MHL"]:
        assert measure.is_good_pulse(shape)
    for shape in ["L", "MHMLMLM", "MHMHMLM", "MLM", "MLMHML", "HMH", "MHMHM"]:
        assert not measure.is_good_pulse(shape)


# RISE AFTER THE CLOCK EDGE

@pytest.mark.parametrize("delay", [0.8e-9, 1.5e-9])
def test_rise_after_edge_of_a_known_delay(delay):
    wave = pulse_train([0.3], delay=delay)
    evaluated, _ = measure.duty_sweep(wave, after=0)
    assert measure.rise_after_edge(wave, evaluated) == pytest.approx(delay, abs=2e-12)


def test_rise_after_edge_averages_unequal_delays_in_both_orders():
    early = pulse_train([0.3], delay=1.0e-9)
    late = pulse_train([0.3], delay=1.2e-9)
    for first, second in ((early, late), (late, early)):
        wave = dict(first)
        half = first["time"] >= first["time"][-1] / 2
        wave["v(pwm)"] = np.where(half, second["v(pwm)"], first["v(pwm)"])
        evaluated, _ = measure.duty_sweep(wave, after=0)
        assert 1.0e-9 < measure.rise_after_edge(wave, evaluated) < 1.2e-9


def test_rise_after_edge_without_clock_fails():
    wave = pulse_train([0.3])
    evaluated, _ = measure.duty_sweep(wave, after=0)
    wave["v(clk)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        measure.rise_after_edge(wave, evaluated)


def test_rise_after_edge_without_periods_fails():
    wave = pulse_train([0.3])
    with pytest.raises(MeasureError):
        measure.rise_after_edge(wave, [])


# EDGES AND RAMP

def test_edge_time_of_a_known_ramp():
    time = np.arange(0, 2e-9, 1e-12)
    rise = trapezoid(time, 0.5e-9, 1.5e-9, edge=100e-12)
    assert measure.edge_time(time, rise, np.full_like(time, VDD), 0, +1) == pytest.approx(80e-12, abs=2e-12)
    assert measure.edge_time(time, rise, np.full_like(time, VDD), 1e-9, -1) == pytest.approx(80e-12, abs=2e-12)


def test_crossing_direction():
    time = np.linspace(0.1, 0.9, 81)
    signal = np.sin(2 * np.pi * time)
    assert measure.crossings(time, signal, -1) == pytest.approx([0.5], abs=1e-3)
    assert measure.crossings(time, signal, +1).size == 0


@pytest.mark.parametrize("step", [+1e-3, -1e-3])
def test_start_step_sign(step):
    time = np.arange(0, 7e-9, 5e-12)
    vbot = np.full_like(time, 0.1)
    ramp = 0.1 + step + 28e6 * np.clip(time - 1e-9, 0, None)
    value, slope = measure.start_step(time, ramp, vbot, 1e-9, 0.5e-9, 3e-9)
    assert value == pytest.approx(step, abs=2e-5)
    assert slope == pytest.approx(28e6, rel=1e-3)


# INPUT

def write(path, text):
    path.write_text(text)
    return str(path)


def test_reads_columns(tmp_path):
    rows = "\n".join(f"{t:e} {0.1 * t:e}" for t in range(1, 20))
    wave = measure.read_wrdata(write(tmp_path / "a.dat", "time v(pwm)\n" + rows), ["v(pwm)"])
    assert wave["v(pwm)"][1] == pytest.approx(0.2)


@pytest.mark.parametrize("text", [
    "",
    "v(pwm) time\n" + "1 2\n" * 20,
    "time v(pwm)\n" + "\n".join(f"{t} 0.1" for t in range(1, 20)) + "\n20 abc\n",
    "time v(pwm)\n" + "\n".join(f"{t} nan" for t in range(1, 20)),
    "time v(pwm)\n" + "\n".join(f"{t % 7} 0.1" for t in range(1, 20)),
    "time v(pwm)\n" + "\n".join(f"{t} 0.1 0.2" for t in range(1, 20)),
    "time v(pwm)\n1 0.1\n2 0.1\n",
])
def test_garbled_input_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path / "b.dat", text), ["v(pwm)"])


def test_missing_column_fails(tmp_path):
    rows = "\n".join(f"{t} 0.1" for t in range(1, 20))
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path / "c.dat", "time v(pwm)\n" + rows), ["v(pwm)", "v(done)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(tmp_path / "none.dat"), ["v(pwm)"])


def test_no_clock_fails():
    wave = pulse_train([0.5])
    wave["v(clk)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        measure.duty_sweep(wave, after=0)


def test_repeated_breakpoint_is_merged(tmp_path):
    rows = "\n".join(f"{t} {0.1 * t}" for t in [1, 2, 3, 3, 4, 5, 6, 7, 8, 9, 10, 11])
    wave = measure.read_wrdata(write(tmp_path / "d.dat", "time v(pwm)\n" + rows), ["v(pwm)"])
    assert list(wave["time"]) == list(range(1, 12))
