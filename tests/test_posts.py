import numpy as np
import pytest

import supply_step_post
from measure import MeasureError
from test_measure import PERIOD, VDD, pulse_train, trapezoid


def with_supply_steps(duties, supplies):
    wave = pulse_train(duties, periods_each=14)
    time = wave["time"]
    vdd = np.full_like(time, VDD)
    for index, supply in enumerate(supplies):
        vdd[time >= 14 * index * PERIOD] = supply
    wave["v(vdd)"] = vdd
    wave["v(pwm)"] = wave["v(pwm)"] * vdd / VDD
    wave["v(clk)"] = wave["v(clk)"] * vdd / VDD
    wave["v(env)"] = np.full_like(time, 0.20)
    return wave


def test_duty_shift_of_known_segments():
    wave = with_supply_steps([0.50, 0.52, 0.47], [1.2, 1.08, 1.32])
    segments = supply_step_post.segment_duties(wave, start=0)
    assert [round(s, 2) for s, _ in segments] == [1.2, 1.08, 1.32]
    assert [d for _, d in segments] == pytest.approx([0.50, 0.52, 0.47], abs=3e-4)
    assert supply_step_post.duty_shift(segments) == pytest.approx(0.03, abs=3e-4)


def test_duty_shift_takes_the_larger_move_in_either_order():
    for duties, shift in (([0.50, 0.49, 0.53], 0.03), ([0.50, 0.53, 0.49], 0.03), ([0.50, 0.52, 0.47], 0.03)):
        segments = [(1.2, duties[0]), (1.08, duties[1]), (1.32, duties[2])]
        assert supply_step_post.duty_shift(segments) == pytest.approx(shift)


def test_only_the_half_envelope_counts():
    wave = with_supply_steps([0.50, 0.52], [1.2, 1.08])
    time = wave["time"]
    early = time < 5 * PERIOD
    wave["v(env)"][early] = 0.26
    wave["v(pwm)"][early] = sum(trapezoid(time, k * PERIOD + 0.9e-9, k * PERIOD + 0.9e-9 + 0.8 * PERIOD)
                                for k in range(5))[early]
    segments = supply_step_post.segment_duties(wave, start=0)
    assert [round(s, 2) for s, _ in segments] == [1.2, 1.08]
    assert segments[0][1] == pytest.approx(0.50, abs=3e-4)


def test_warm_up_periods_are_left_out():
    wave = with_supply_steps([0.40, 0.50, 0.52], [1.2, 1.2, 1.08])
    segments = supply_step_post.segment_duties(wave, start=14 * PERIOD)
    assert segments[0][1] == pytest.approx(0.50, abs=3e-4)


def test_one_segment_fails():
    wave = with_supply_steps([0.5, 0.5], [1.2, 1.2])
    with pytest.raises(MeasureError):
        supply_step_post.segment_duties(wave, start=0)


def test_start_after_the_run_fails():
    wave = with_supply_steps([0.5, 0.5], [1.2, 1.08])
    with pytest.raises(MeasureError):
        supply_step_post.segment_duties(wave, start=1.0)


# EDGES

import edges_post
from test_measure import STEP


def edges_wave(t_rise, t_fall, periods=3, env=0.2, slope=28e6, step=0.0):
    time = np.arange(0, periods * PERIOD, STEP)
    wave = {name: np.zeros_like(time) for name in ["v(clk)", "v(rst)", "v(blank)", "v(ramp)", "v(pwm)"]}
    wave.update({"time": time, "v(vdd)": np.full_like(time, VDD), "v(vbot)": np.full_like(time, 0.1),
                 "v(env)": np.full_like(time, env)})
    for period in range(periods):
        start = period * PERIOD + 0.1e-9
        rst_end = start + 0.3e-9
        cross = rst_end + (env - 0.1 - step) / slope
        wave["v(clk)"] += trapezoid(time, start, start + PERIOD / 2, edge=50e-12)
        wave["v(rst)"] += trapezoid(time, start + 0.02e-9, rst_end)
        wave["v(blank)"] += trapezoid(time, start, rst_end + 0.4e-9)
        wave["v(pwm)"] += trapezoid(time, rst_end + t_rise, cross + t_fall, edge=100e-12)
        inside = (time >= rst_end) & (time < start + PERIOD)
        wave["v(ramp)"][inside] = 0.1 + step + slope * (time[inside] - rst_end)
        wave["v(ramp)"][(time >= start) & (time < rst_end)] = 0.1
    wave["v(ramp)"][time < 0.1e-9] = 0.1
    return wave


def test_edge_figures_of_a_known_period():
    wave = edges_wave(t_rise=0.6e-9, t_fall=0.7e-9)
    figures = edges_post.period_figures(wave, 0.1e-9, PERIOD + 0.1e-9)
    assert figures["t_rise"] == pytest.approx(0.6e-9, abs=3e-12)
    assert figures["t_fall"] == pytest.approx(0.7e-9, abs=3e-12)
    assert figures["edge"] == pytest.approx(80e-12, abs=3e-12)
    assert figures["step"] == pytest.approx(0.0, abs=1e-4)
    assert figures["slope"] == pytest.approx(28e6, rel=1e-3)
    assert not figures["cut"]
    assert figures["constant"] == pytest.approx(0.1e-9 / PERIOD, abs=1e-4)


def test_constant_term_takes_the_start_step_off():
    wave = edges_wave(t_rise=0.6e-9, t_fall=0.7e-9, step=4e-3)
    figures = edges_post.period_figures(wave, 0.1e-9, PERIOD + 0.1e-9)
    assert figures["step"] == pytest.approx(4e-3, abs=1e-4)
    assert figures["constant"] == pytest.approx((0.1e-9 - 4e-3 / 28e6) / PERIOD, abs=1e-4)
    assert figures["constant"] < 0


def test_constant_term_needs_a_rising_ramp():
    with pytest.raises(MeasureError):
        edges_post.constant_term(0.7e-9, 0.6e-9, 1e-3, 0.0, PERIOD)


def test_fall_after_the_next_blank_is_cut():
    wave = edges_wave(t_rise=0.6e-9, t_fall=0.7e-9, env=0.29)
    figures = edges_post.period_figures(wave, 0.1e-9, PERIOD + 0.1e-9)
    assert figures["cut"]


def test_no_crossing_fails():
    wave = edges_wave(t_rise=0.6e-9, t_fall=0.7e-9)
    wave["v(env)"][:] = 0.5
    with pytest.raises(MeasureError):
        edges_post.period_figures(wave, 0.1e-9, PERIOD + 0.1e-9)


def test_env_kick_and_its_settling():
    wave = edges_wave(t_rise=0.6e-9, t_fall=0.7e-9)
    time = wave["time"]
    start, rst_end = PERIOD + 0.1e-9, PERIOD + 0.4e-9
    dip = np.clip(1 - np.abs(time - rst_end) / 0.3e-9, 0, 1)
    wave["v(env)"] = wave["v(env)"] - 12e-3 * dip
    figures = edges_post.period_figures(wave, start, start + PERIOD)
    assert figures["env_kick"] == pytest.approx(-12e-3, abs=0.2e-3)
    assert figures["env_settled"] == pytest.approx(0.3e-9 * 11 / 12, abs=10e-12)


def test_env_kick_upward_keeps_its_sign():
    wave = edges_wave(t_rise=0.6e-9, t_fall=0.7e-9)
    time = wave["time"]
    start, rst_end = PERIOD + 0.1e-9, PERIOD + 0.4e-9
    wave["v(env)"] = wave["v(env)"] + 5e-3 * np.clip(1 - np.abs(time - rst_end) / 0.2e-9, 0, 1)
    figures = edges_post.period_figures(wave, start, start + PERIOD)
    assert figures["env_kick"] == pytest.approx(5e-3, abs=0.1e-3)
    assert figures["env_settled"] == pytest.approx(0.2e-9 * 4 / 5, abs=10e-12)


def test_quiet_env_settles_before_rst_ends():
    wave = edges_wave(t_rise=0.6e-9, t_fall=0.7e-9)
    figures = edges_post.period_figures(wave, 0.1e-9, PERIOD + 0.1e-9)
    assert figures["env_kick"] == pytest.approx(0.0)
    assert figures["env_settled"] == pytest.approx(-0.3e-9)


def test_env_kick_is_taken_from_the_level_not_the_start():
    wave = edges_wave(t_rise=0.6e-9, t_fall=0.7e-9)
    time = wave["time"]
    start, rst_end = PERIOD + 0.1e-9, PERIOD + 0.4e-9
    wave["v(env)"] = wave["v(env)"] - 1.5e-3 * np.clip(1 - (time - start + 0.1e-9) / 0.2e-9, 0, 1)
    figures = edges_post.period_figures(wave, start, start + PERIOD)
    assert figures["env_kick"] == pytest.approx(-1.5e-3 * 0.5, abs=0.05e-3)
    assert figures["env_settled"] == pytest.approx(-0.3e-9, abs=10e-12)


def test_env_kick_needs_samples():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(MeasureError):
        edges_post.env_kick(time, np.full_like(time, 0.2), 2e-9, 2.3e-9, 3e-9)


def test_summary_picks_the_worst_in_both_orders():
    early = {"t_rise": 0.50e-9, "t_fall": 0.70e-9, "edge": 90e-12, "step": -3e-3, "slope": 28e6, "cut": False,
             "constant": 0.012, "env_kick": -9e-3, "env_settled": 0.4e-9}
    late = {"t_rise": 0.65e-9, "t_fall": 0.60e-9, "edge": 120e-12, "step": 2e-3, "slope": 30e6, "cut": True,
            "constant": -0.021, "env_kick": 6e-3, "env_settled": -0.1e-9}
    for figures in ([early, late], [late, early]):
        worst = edges_post.summary(figures)
        assert worst["delay_max_ps"] == pytest.approx(700)
        assert worst["t_rise_ps"] == pytest.approx(650)
        assert worst["delay_skew_ps"] == pytest.approx(200)
        assert worst["edge_max_ps"] == pytest.approx(120)
        assert worst["start_step_mv"] == pytest.approx(-3)
        assert worst["constant_term_pct"] == pytest.approx(-2.1)
        assert worst["slope_mv_ns"] == pytest.approx(29)
        assert worst["cut_pulses"] == 1
        assert worst["env_kick_mv"] == pytest.approx(-9)
        assert worst["env_settled_ps"] == pytest.approx(400)
