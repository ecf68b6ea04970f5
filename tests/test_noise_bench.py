"""Known answers for the noise bench's tables and figures in model/noise_bench.py."""

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import ModelError  # noqa: E402
from model import noise, noise_bench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def known():
    return noise_bench.read_table(os.path.join(CASES, "noise_known.txt"), "onoise_spectrum")


# tables

def test_read_table_known():
    frequency, density = known()
    assert list(frequency) == [1, 10, 1e3, 1e6, 1e7, 1e8, 1e9]
    assert density[0] == pytest.approx(5e-12)
    assert density[4] == pytest.approx(1e-12)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_negative.txt", "noise_nan.txt",
                                  "noise_short_row.txt", "noise_no_such_table.txt"])
def test_read_table_rejects_bad_input(name):
    with pytest.raises(ModelError):
        noise_bench.read_table(os.path.join(CASES, name), "onoise_spectrum")


def test_read_table_rejects_header_only(tmp_path):
    path = tmp_path / "output_noise.txt"
    path.write_text(" frequency         onoise_spectrum\n")
    with pytest.raises(ModelError):
        noise_bench.read_table(path, "onoise_spectrum")


def test_read_table_rejects_empty_file(tmp_path):
    path = tmp_path / "output_noise.txt"
    path.write_text("")
    with pytest.raises(ModelError):
        noise_bench.read_table(path, "onoise_spectrum")


def test_read_table_rejects_other_vector():
    with pytest.raises(ModelError):
        noise_bench.read_table(os.path.join(CASES, "noise_known.txt"), "inoise_spectrum")


def test_read_table_rejects_falling_frequency(tmp_path):
    path = tmp_path / "output_noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1.0e+01 1.0e-12\n 1.0e+00 1.0e-12\n")
    with pytest.raises(ModelError):
        noise_bench.read_table(path, "onoise_spectrum")


# figures

def test_rms_known_answer():
    # density^2 runs as a power of f between table points, so each span
    # integrates to P1 f1 ((f2/f1)^(k+1) - 1) / (k+1), with k its slope on log axes
    frequency, density = known()
    total = 0.0
    for (f1, d1), (f2, d2) in zip([(10, 4), (1e3, 3), (1e6, 2), (1e7, 1)], [(1e3, 3), (1e6, 2), (1e7, 1), (1e8, 3)]):
        slope = 2 * math.log(d2 / d1) / math.log(f2 / f1)
        total += d1 ** 2 * f1 * ((f2 / f1) ** (slope + 1) - 1) / (slope + 1)
    assert noise.rms(frequency, density) == pytest.approx(1e-12 * math.sqrt(total), rel=1e-3)


def test_rms_flat_band_between_points():
    frequency, density = [1.0, 1e9], [2e-12, 2e-12]
    assert noise.rms(frequency, density, 10, 1e6) == pytest.approx(2e-12 * math.sqrt(1e6 - 10), rel=1e-6)


def test_rms_rejects_short_sweep():
    frequency, density = known()
    with pytest.raises(ModelError):
        noise.rms(frequency[2:], density[2:])


# resistor check

def test_thermal_ratio_of_ideal_resistor():
    kelvin = 300.15
    density = math.sqrt(4 * 1.380649e-23 * kelvin * 15e3)
    assert noise_bench.thermal_ratio(density, 15e3, 27.0) == pytest.approx(1.0)


@pytest.mark.parametrize("ratio", [0.0, 0.89, 1.11, 2.0, float("nan")])
def test_noiseless_or_odd_resistor_fails(ratio):
    with pytest.raises(ModelError):
        noise_bench.require_noisy_resistor(ratio)


@pytest.mark.parametrize("ratio", [0.9, 1.0, 1.1])
def test_noisy_resistor_passes(ratio):
    noise_bench.require_noisy_resistor(ratio)


# outside signoff

def test_benches_need_signoff_environment(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ModelError):
        noise_bench.output_noise(tmp_path)
    with pytest.raises(ModelError):
        noise_bench.resistor_noise(tmp_path)
