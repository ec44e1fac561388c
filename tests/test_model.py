import os

import numpy as np
import pytest

import model_bench
import model_params
from measure import MeasureError

HEADER = """* tt sample 3
.lib /pdk/cornerMOSlv.lib mos_tt_mismatch
.lib /pdk/cornerRES.lib res_typ_mismatch
.option seed=3 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
"""


# DUTY GAP

def duties(values):
    return dict(zip([0.8, 0.15, 0.3, 0.5, 0.7, 0.85], values))


def test_duty_gap_known_answer():
    transistor = duties([0.80, 0.14, 0.29, 0.49, 0.70, 0.85])
    model = duties([0.80, 0.141, 0.292, 0.49, 0.699, 0.85])
    assert model_bench.duty_gap(transistor, model) == pytest.approx(0.002)


def test_duty_gap_picks_the_worst_in_both_orders():
    low = duties([0.80, 0.14, 0.29, 0.49, 0.70, 0.85])
    high = duties([0.80, 0.14, 0.29, 0.49, 0.70, 0.861])
    assert model_bench.duty_gap(low, high) == pytest.approx(0.011)
    assert model_bench.duty_gap(high, low) == pytest.approx(0.011)
    first = duties([0.80, 0.153, 0.29, 0.49, 0.70, 0.85])
    assert model_bench.duty_gap(first, low) == pytest.approx(0.013)


def test_duty_gap_with_a_level_missing_fails():
    model = duties([0.80, 0.14, 0.29, 0.49, 0.70, 0.85])
    del model[0.5]
    with pytest.raises(MeasureError):
        model_bench.duty_gap(duties([0.80, 0.14, 0.29, 0.49, 0.70, 0.85]), model)


# HEADER

def test_header_temperature_and_seed():
    text = model_params.corner_header(HEADER, temp=-40, seed_shift=1000)
    assert ".temp -40" in text and ".temp 27" not in text
    assert "seed=1003 " in text


def test_header_without_temperature_fails():
    with pytest.raises(MeasureError):
        model_params.corner_header(HEADER.replace(".temp 27\n", ""), temp=105)


def test_seed_on_a_nominal_header_fails():
    nominal = HEADER.replace("_mismatch", "")
    assert "seed=1 " not in model_params.corner_header(nominal, seed_shift=1000)
    with pytest.raises(MeasureError):
        model_params.corner_header(nominal, seed=5)


# DECK FIGURES

def test_dac_currents_known_answer():
    sweep = np.arange(0, 6.01, 0.05)
    codes = np.minimum(np.floor(2 ** sweep + 1e-9) - 1, 63)
    current = 27e-6 + 0.3e-6 * codes
    base, weights = model_params.dac_currents({"v(sweep)": sweep, "i(vramp)": current})
    assert base == pytest.approx(27e-6)
    assert weights == pytest.approx([0.3e-6 * 2 ** bit for bit in range(6)])


def test_dac_currents_falling_fails():
    sweep = np.arange(0, 6.01, 0.05)
    with pytest.raises(MeasureError):
        model_params.dac_currents({"v(sweep)": sweep, "i(vramp)": 30e-6 - 1e-7 * sweep})


def test_trip_offset_known_answer():
    pin = np.arange(0.185, 0.2151, 0.0001)
    pwm = 1.2 / (1 + np.exp((pin - 0.1985) / 0.0002))
    wave = {"v(input)": pin, "v(env)": np.full_like(pin, 0.2), "v(pwm)": pwm, "v(vdd)": np.full_like(pin, 1.2)}
    assert model_params.trip_offset(wave) == pytest.approx(-1.5e-3, abs=1e-6)


def test_trip_offset_without_a_trip_fails():
    pin = np.arange(0.185, 0.2151, 0.0001)
    wave = {"v(input)": pin, "v(env)": np.full_like(pin, 0.2), "v(pwm)": np.full_like(pin, 1.2),
            "v(vdd)": np.full_like(pin, 1.2)}
    with pytest.raises(MeasureError):
        model_params.trip_offset(wave)


def test_flip_offset_known_answer():
    inputs = np.concatenate((np.arange(-10, 10), np.arange(10, -10, -1))) * 1e-3
    decisions = inputs > 0.4e-3
    decisions[20:] = inputs[20:] > -0.6e-3
    assert model_params.flip_offset(inputs, decisions) == pytest.approx(0.0, abs=1e-9)


def test_flip_offset_with_chatter_fails():
    inputs = np.arange(-10, 10) * 1e-3
    decisions = np.zeros(inputs.size, dtype=bool)
    decisions[5] = decisions[12] = True
    with pytest.raises(MeasureError):
        model_params.flip_offset(inputs, decisions)


def test_filter_fit_recovers_known_sections():
    r1_c1, r2_c1, r2_c2 = 28e-9, 220e-9, 30e-9
    step = 10e-12
    time = np.arange(0, 200e-9, step)
    pwm = np.where((time % 7.142857e-9) < (0.2 + 0.6 * (time > 100e-9)) * 7.142857e-9, 1.2, 0.0)
    filt1, filt2 = np.zeros_like(time), np.zeros_like(time)
    for k in range(1, time.size):
        v1, v2 = filt1[k - 1], filt2[k - 1]
        filt1[k] = v1 + step * ((pwm[k - 1] - v1) / r1_c1 - (v1 - v2) / r2_c1)
        filt2[k] = v2 + step * (v1 - v2) / r2_c2
    fitted = model_params.filter_fit(time, pwm, filt1, filt2, 1e-9)
    assert fitted == pytest.approx((r1_c1, r2_c1, r2_c2), rel=0.02)


def test_plusargs_of_a_partial_set_fails():
    params = {name: 1.0 for name in model_params.NAMES}
    assert model_params.plusargs(params)[0] == "+vdd=1"
    del params["t_cut"]
    with pytest.raises(MeasureError):
        model_params.plusargs(params)


def test_sweep_file_known_answer_and_garbled(tmp_path):
    path = tmp_path / "param_dc_trip.dat"
    rows = "\n".join(f" {0.19 + 1e-3 * k:.4e}  {0.19 + 1e-3 * k:.4e}  {1.2 * (k < 5):.4e}" for k in range(12))
    path.write_text(" v-sweep  v(input)  v(pwm)\n" + rows + "\n")
    columns = model_params.read_sweep(str(path), ["v(input)", "v(pwm)"])
    assert columns["v(input)"][3] == pytest.approx(0.193)
    path.write_text(" v-sweep  v(input)  v(pwm)\n" + rows.replace("1.2000e+00", "1.2e+0x", 1) + "\n")
    with pytest.raises(MeasureError):
        model_params.read_sweep(str(path), ["v(input)", "v(pwm)"])


def test_digest_reads_included_files_and_skips_comments(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench model\n.subckt a x\nr1 x 0 1k\n.ends\n")
    deck = f"title\n* a comment\n.include {cells}\nv1 x 0 1\n"
    first = model_params.deck_digest(deck)
    cells.write_text("* The cells of bench model_track\n.subckt a x\nr1 x 0 1k\n.ends\n")
    assert model_params.deck_digest(deck.replace("* a comment", "* another")) == first
    cells.write_text("* The cells of bench model\n.subckt a x\nr1 x 0 2k\n.ends\n")
    assert model_params.deck_digest(deck) != first


def test_kept_run_is_copied_not_simulated(tmp_path, monkeypatch):
    monkeypatch.setattr(model_params, "KEPT_RUNS", str(tmp_path / "kept"))
    runs = []

    def fake_run(name, text, folder):
        runs.append(folder)
        for output in [f"{name}.log", "out.dat"]:
            with open(os.path.join(folder, output), "w") as handle:
                handle.write("1 2\n")

    monkeypatch.setattr(model_params, "run_deck", fake_run)
    for folder in ["a", "b"]:
        (tmp_path / folder).mkdir()
        model_params.run_deck_kept("deck", "title\nwrdata out.dat v(x)\n", str(tmp_path / folder))
    # the second folder's files come from the kept run, not from a simulation
    assert runs == [str(tmp_path / "a")]
    assert (tmp_path / "b" / "out.dat").read_text() == "1 2\n"
    assert (tmp_path / "b" / "deck.kept").exists()


def test_digest_without_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasureError):
        model_params.deck_digest("title\nv1 x 0 1\n")
