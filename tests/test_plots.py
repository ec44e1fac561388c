import numpy as np
import pytest

import plot_datasheet
from measure import MeasureError


def code_wave(codes, vdd=1.2):
    wave = {"time": np.arange(len(codes)) * 1e-9, "v(vdd)": np.full(len(codes), vdd)}
    for bit in range(6):
        wave[f"v(trim{bit})"] = np.array([vdd if (code >> bit) & 1 else 0.0 for code in codes])
    return wave


# CALIBRATION CODE

def test_trim_code_reads_each_bit_with_its_weight():
    codes = [32, 48, 40, 44, 46, 45, 1, 63, 0]
    assert plot_datasheet.trim_code(code_wave(codes)).tolist() == codes


def test_trim_code_thresholds_at_half_of_the_supply():
    wave = code_wave([32, 32])
    wave["v(trim5)"] = np.array([0.59, 0.61])
    assert plot_datasheet.trim_code(wave).tolist() == [0, 32]


# OFFSET OVER SEEDS

def write_sample(folder, seed, text):
    path = folder / f"tt_sample_{seed}"
    path.mkdir()
    (path / "run.log").write_text(text)


def test_offsets_come_in_seed_order(tmp_path):
    for seed, value in [(10, -1.5), (2, 0.25), (1, 1.0)]:
        write_sample(tmp_path, seed, f"offset_mv = {value}\ntrip_spread_mv = 0.7\n")
    assert plot_datasheet.offset_values(tmp_path).tolist() == [1.0, 0.25, -1.5]


def test_a_sample_without_offset_fails(tmp_path):
    write_sample(tmp_path, 1, "offset_mv = 1.0\n")
    write_sample(tmp_path, 2, "offset_mv = garbled\n")
    with pytest.raises(MeasureError):
        plot_datasheet.offset_values(tmp_path)


def test_a_single_sample_fails(tmp_path):
    write_sample(tmp_path, 1, "offset_mv = 1.0\n")
    with pytest.raises(MeasureError):
        plot_datasheet.offset_values(tmp_path)
