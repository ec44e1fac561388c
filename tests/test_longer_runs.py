import os

import numpy as np
import pytest

import figures
import held_code_post
from measure import MeasureError
from test_measure import PERIOD, VDD, pulse_train, trapezoid

SWEEP = [0.8, 0.15, 0.3, 0.5, 0.7, 0.85]


def held_wave(duties=SWEEP, code=46, blank_from=0.05e-9, fall_delay=0.7e-9):
    wave = pulse_train(duties)
    wave["v(env_source)"] = wave["v(env)"].copy()
    time = wave["time"]
    # each period's ramp crosses env fall_delay ahead of the pwm fall, which pulse_train puts at 0.9 ns + D*T
    start = np.floor(time / PERIOD) * PERIOD
    wave["v(xdut.ramp)"] = 0.1 + (0.2 / PERIOD) * (time - start - 0.9e-9 + fall_delay)
    wave["v(xdut.blank)"] = sum(trapezoid(time, k * PERIOD + blank_from, k * PERIOD + blank_from + 0.6e-9)
                                for k in range(1, round(time[-1] / PERIOD) + 1))
    for bit in range(6):
        level = VDD if (code >> bit) & 1 else 0.0
        wave[f"v(trim{bit})"] = np.full_like(wave["time"], level)
    return wave


# HELD-CODE RUN

def test_held_code_reads_msb_first():
    assert held_code_post.held_code(held_wave(code=46)) == 46
    assert held_code_post.held_code(held_wave(code=29)) == 29


def test_held_code_between_levels_fails():
    wave = held_wave()
    wave["v(trim3)"][-1] = 0.5 * VDD
    with pytest.raises(MeasureError):
        held_code_post.held_code(wave)


def test_exact_sweep_has_no_error():
    evaluated, bad, groups = held_code_post.held_sweep(held_wave())
    assert bad == 0
    assert sorted(groups) == [0.15, 0.3, 0.5, 0.7, 0.8, 0.85]
    assert held_code_post.worst_error(evaluated) < 2e-4


def test_error_at_one_level_is_the_worst():
    wave = held_wave()
    wave["v(env)"][wave["v(env)"] > 0.269] += 0.005   # 85% level reads 2.5% high
    evaluated, _, _ = held_code_post.held_sweep(wave)
    assert held_code_post.worst_error(evaluated) == pytest.approx(0.025, abs=3e-4)


def test_warm_up_before_the_sweep_is_not_judged():
    wave = held_wave()
    time = wave["time"]
    early = time < 4 * PERIOD
    wave["v(pwm)"][early] *= 0.7   # bias still settling: pulses short of the rail
    evaluated, bad, _ = held_code_post.held_sweep(wave)
    assert bad == 0
    assert min(start for start, _, _, _ in evaluated) > 4 * PERIOD
    _, bad_from_zero = held_code_post.duty_sweep(wave, after=0)
    assert bad_from_zero >= 3


def test_last_calibration_periods_are_judged():
    wave = held_wave()
    time = wave["time"]
    late = (time > 8 * PERIOD) & (time < 10 * PERIOD)
    wave["v(pwm)"][late] = sum(trapezoid(time, k * PERIOD + 0.9e-9, k * PERIOD + 0.9e-9 + 0.77 * PERIOD)
                               for k in (8, 9))[late]
    evaluated, _, _ = held_code_post.held_sweep(wave)
    assert held_code_post.worst_error(evaluated) == pytest.approx(0.03, abs=3e-4)


def test_falls_ahead_of_blank_read_negative():
    wave = held_wave()   # 85% falls 0.17 ns before the clock edge, blank 0.05 ns after it
    evaluated, _, _ = held_code_post.held_sweep(wave)
    late = held_code_post.fall_after_blank(wave, evaluated, PERIOD)
    assert late == pytest.approx(-0.22e-9, abs=5e-12)


def test_latest_fall_after_an_early_blank_in_both_orders():
    for duties in (SWEEP, [0.8, 0.15, 0.85, 0.3, 0.5, 0.7]):
        wave = held_wave(duties=duties, blank_from=-0.5e-9)
        evaluated, _, _ = held_code_post.held_sweep(wave)
        late = held_code_post.fall_after_blank(wave, evaluated, PERIOD)
        assert late == pytest.approx(0.33e-9, abs=5e-12)


def test_fall_delay_by_level():
    wave = held_wave()
    evaluated, _, _ = held_code_post.held_sweep(wave)
    delays = held_code_post.fall_delays(wave, evaluated, PERIOD)
    assert sorted(delays) == [0.15, 0.3, 0.5, 0.7, 0.8, 0.85]
    assert all(delay == pytest.approx(0.7e-9, abs=5e-12) for delay in delays.values())


def test_a_cut_level_reads_a_shorter_delay():
    wave = held_wave()
    late = wave["v(env)"] > 0.269   # 85% crossings 0.1 ns later with the falls kept, as under a cut
    wave["v(xdut.ramp)"][late] -= 0.1e-9 * 0.2 / PERIOD
    evaluated, _, _ = held_code_post.held_sweep(wave)
    delays = held_code_post.fall_delays(wave, evaluated, PERIOD)
    assert delays[0.85] == pytest.approx(0.6e-9, abs=5e-12)
    assert delays[0.7] == pytest.approx(0.7e-9, abs=5e-12)


def test_no_ramp_crossing_fails():
    wave = held_wave()
    wave["v(xdut.ramp)"][:] = 0.05
    evaluated, _, _ = held_code_post.held_sweep(wave)
    with pytest.raises(MeasureError):
        held_code_post.fall_delays(wave, evaluated, PERIOD)


def test_no_blank_fails():
    wave = held_wave()
    wave["v(xdut.blank)"][:] = 0.0
    evaluated, _, _ = held_code_post.held_sweep(wave)
    with pytest.raises(MeasureError):
        held_code_post.fall_after_blank(wave, evaluated, PERIOD)


def test_envelope_that_never_leaves_80_percent_fails():
    wave = held_wave(duties=[0.8])
    with pytest.raises(MeasureError):
        held_code_post.held_sweep(wave)


def test_short_sweep_fails():
    wave = held_wave(duties=[0.8, 0.15, 0.3])
    with pytest.raises(MeasureError):
        held_code_post.held_sweep(wave)


# FIGURES FROM RUN LOGS

def write(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


def test_figures_from_both_logs(tmp_path):
    folder = str(tmp_path / "run")
    write(folder, "run.log", "Note: ok\nresidual_pct = 2.09\nmargin_mv = -5.8\nlength(time) = 3\n")
    write(folder, "post.log", "cal_code = 49\nduty_error_pct = 1.510\n")
    values = figures.read_figures(folder)
    assert values == {"residual_pct": 2.09, "margin_mv": -5.8, "cal_code": 49, "duty_error_pct": 1.51}


def test_last_value_of_a_repeated_figure(tmp_path):
    folder = str(tmp_path / "run")
    write(folder, "run.log", "level = 0.2\nlevel = 1.05e-1\n")
    assert figures.read_figures(folder)["level"] == pytest.approx(0.105)


def test_garbled_figure_is_missing(tmp_path):
    folder = str(tmp_path / "run")
    write(folder, "run.log", "ripple_mv = nan\ndecision_errors = 1 2\n")
    values = figures.read_figures(folder)
    with pytest.raises(MeasureError):
        figures.pick(values, ["ripple_mv"], folder)
    with pytest.raises(MeasureError):
        figures.pick(values, ["decision_errors"], folder)


def test_run_without_logs_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures.read_figures(str(tmp_path))


def test_levels_from_post_log(tmp_path):
    folder = str(tmp_path / "run")
    write(folder, "post.log", "level  15.0%: mean duty  13.50% over 8 periods\n"
                              "level  85.0%: mean duty  85.40% over 8 periods\n")
    assert figures.read_levels(folder) == pytest.approx({0.15: 0.135, 0.85: 0.854})


def test_bench_table_in_natural_order(tmp_path):
    for sample, code in [(10, 51), (2, 47), (1, 49)]:
        write(str(tmp_path / "spec" / "pwm" / f"ss_hot_sample_{sample}"), "post.log", f"cal_code = {code}\n")
    lines = figures.bench_table(str(tmp_path), "pwm", ["cal_code"]).splitlines()
    assert lines[2:] == ["| ss_hot_sample_1 | 49 |", "| ss_hot_sample_2 | 47 |", "| ss_hot_sample_10 | 51 |"]


def test_bench_table_with_a_missing_figure_fails(tmp_path):
    write(str(tmp_path / "spec" / "pwm" / "tt"), "post.log", "cal_code = 29\n")
    write(str(tmp_path / "spec" / "pwm" / "ss_hot"), "run.log", "ngspice stopped\n")
    with pytest.raises(MeasureError):
        figures.bench_table(str(tmp_path), "pwm", ["cal_code"])


# START-UP CASES

import startup


def start_up_folder(tmp_path, codes):
    for name, code in codes.items():
        write(str(tmp_path / "spec" / "pwm" / name), "post.log",
              f"cal_time_us = 1.5071\ncal_code = {code}\nduty_error_pct = 1.020\n")
    return str(tmp_path)


def test_start_up_difference_in_both_directions(tmp_path):
    out = start_up_folder(tmp_path, {"tt": 29, "tt_late_clock": 31, "tt_early_release": 27})
    rows = {row[0]: row for row in startup.start_up_rows(out)}
    assert rows["tt_late_clock"][3] == 2
    assert rows["tt_early_release"][3] == -2
    assert rows["tt"][3] == 0


def test_start_up_case_missing_fails(tmp_path):
    out = start_up_folder(tmp_path, {"tt": 29, "tt_late_clock": 29})
    with pytest.raises(MeasureError):
        startup.start_up_rows(out)


# DRIFT

import drift

LEVEL_LOG = "".join(f"level {100 * level:5.1f}%: mean duty {100 * level + 0.5:6.2f}% over 7 periods\n"
                    for level in drift.LEVELS)


def drift_folder(tmp_path, errors):
    calibration = tmp_path / "calibration"
    write(str(calibration / "spec" / "pwm" / "ss_cold"), "post.log",
          LEVEL_LOG + f"cal_code = 46\nduty_error_pct = {errors[0]}\nbad_pulses = 0\n")
    write(str(calibration / "spec" / "pwm" / "ss_hot"), "post.log",
          LEVEL_LOG + f"cal_code = 49\nduty_error_pct = {errors[1]}\nbad_pulses = 0\n")
    held = {"ss_cold": str(tmp_path / "held_ss_hot"), "ss_hot": str(tmp_path / "held_ss_cold")}
    write(os.path.join(held["ss_cold"], "spec", "held_code", "ss_hot_code_46.0"), "post.log",
          LEVEL_LOG + f"held_code = 46\nduty_error_pct = {errors[2]}\nbad_pulses = 0\n")
    write(os.path.join(held["ss_hot"], "spec", "held_code", "ss_cold_code_49.0"), "post.log",
          LEVEL_LOG + f"held_code = 49\nduty_error_pct = {errors[3]}\nbad_pulses = 1\n")
    return str(calibration), held


def test_drift_pairs_each_code_with_the_other_end(tmp_path):
    calibration, held = drift_folder(tmp_path, [1.86, 1.51, 2.41, 1.20])
    codes = drift.calibrated_codes(calibration)
    assert codes == {"ss_cold": 46, "ss_hot": 49}
    rows = drift.result_rows(calibration, held, codes)
    assert [(row[0], row[1], row[2], row[4], row[5]) for row in rows] == [
        ("ss_cold", 46, "ss_cold", 1.86, 0), ("ss_cold", 46, "ss_hot", 2.41, 0),
        ("ss_hot", 49, "ss_hot", 1.51, 0), ("ss_hot", 49, "ss_cold", 1.20, 1)]
    assert rows[1][6][-1] == pytest.approx(0.855)


def test_drift_without_a_held_run_fails(tmp_path):
    calibration, held = drift_folder(tmp_path, [1.86, 1.51, 2.41, 1.20])
    held["ss_hot"] = str(tmp_path / "nowhere")
    with pytest.raises(MeasureError):
        drift.result_rows(calibration, held, drift.calibrated_codes(calibration))
