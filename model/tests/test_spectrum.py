"""The SNDR and tone measurement against signals whose answer is known: tight enough to catch a
factor of 2, a swapped sign or a shifted bin."""
import math

import numpy as np
import pytest

import model

N = 65536
FS = model.FS
K = model.tone_bin()


def sine(amp, k, phase=0.0):
    return amp * np.sin(2 * math.pi * k / N * np.arange(N) + phase)


def test_band_and_tone_bins():
    _, s = model.sndr(sine(0.25, K) + sine(1e-3, 16300), FS, K)
    assert s["band_bins"] == (16057, 16711)          # 4.9 MHz is bin 16056.3, 5.1 MHz is 16711.7
    assert s["noise_bins"] == 16711 - 16057 + 1 - 3
    assert s["tone_bin"] == K and s["tone_hz"] == pytest.approx(5.04974e6, abs=10)


@pytest.mark.parametrize("ratio_db", [20.0, 46.0, 80.0])
@pytest.mark.parametrize("phase", [0.0, 1.0])
def test_tone_and_one_spur(ratio_db, phase):
    spur = 0.25 * 10 ** (-ratio_db / 20)
    value, s = model.sndr(sine(0.25, K) + sine(spur, 16201, phase), FS, K)
    assert value == pytest.approx(ratio_db, abs=0.01)     # amplitude, not power, and all three bins
    assert s["tone_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.001)
    assert s["worst_bin"] in (16200, 16201, 16202)
    assert s["noise_dbfs"] == pytest.approx(20 * math.log10(spur / 0.5), abs=0.01)


def test_tone_level_is_its_amplitude():
    for amp in (0.25, 0.125, 0.5):
        _, s = model.sndr(sine(amp, K) + sine(1e-4, 16400), FS, K)
        assert s["tone_dbfs"] == pytest.approx(20 * math.log10(amp / 0.5), abs=0.001)


def test_white_noise_in_band():
    sigma = 1e-3
    noise = np.random.Generator(np.random.PCG64(1)).standard_normal(N) * sigma
    value, s = model.sndr(sine(0.25, K) + noise, FS, K)
    # each one-sided bin holds 2 sigma^2 / N of a white noise's power
    want = 10 * math.log10((0.25 ** 2 / 2) / (sigma ** 2 * 2 / N * s["noise_bins"]))
    assert value == pytest.approx(want, abs=0.5)


def test_sign_does_not_matter():
    x = sine(0.25, K) + sine(1e-3, 16500)
    assert model.sndr(-x, FS, K)[0] == pytest.approx(model.sndr(x, FS, K)[0], abs=1e-9)


@pytest.mark.parametrize("shift", [-2, 2, 10])
def test_shifted_bin_is_caught(shift):
    x = sine(0.25, K) + sine(1e-3, 16300)
    assert model.sndr(x, FS, K + shift)[0] < 0.0


def test_out_of_band_is_not_counted():
    x = sine(0.25, K) + sine(1e-5, 16400)
    base = model.sndr(x, FS, K)[0]
    assert model.sndr(x + sine(0.1, 15000), FS, K)[0] == pytest.approx(base, abs=0.01)
    assert model.sndr(x + sine(0.1, 16715), FS, K)[0] == pytest.approx(base, abs=0.01)   # beyond 5.1 MHz
    # the first bin inside the band counts
    assert model.sndr(x + sine(0.025, 16059), FS, K)[0] == pytest.approx(20.0, abs=0.02)


@pytest.mark.parametrize("a, b", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_worst_spur_either_order(a, b):
    _, s = model.sndr(sine(0.25, K) + sine(a, 16201) + sine(b, 16601), FS, K)
    assert s["worst_bin"] == (16601 if b > a else 16201)
    assert s["worst_dbfs"] == pytest.approx(20 * math.log10(max(a, b) / 0.5), abs=0.01)


def test_tone_outside_the_band_is_an_error():
    with pytest.raises(ValueError):
        model.sndr(sine(0.25, 15000), FS, 15000)


@pytest.mark.parametrize("v", [[0.3, -0.7, 0.1], [0.7, -0.3, 0.1], [-0.2, -0.5], [0.5, 0.2]])
def test_peak_either_sign(v):
    assert model.peak(np.array(v)) == max(abs(e) for e in v)


def test_short_record_with_the_tone_at_the_band_edge():
    # 256 points, bin 65 (5.078 MHz) as the modulator bench's record: bin 66 lies outside the band but
    # is still the tone's
    n, k = 256, 65
    x = 0.25 * np.sin(2 * math.pi * k / n * np.arange(n)) + 2.5e-3 * np.sin(2 * math.pi * 63 / n * np.arange(n))
    value, s = model.sndr(x, FS, k)
    assert s["band_bins"] == (63, 65) and s["noise_bins"] == 1
    # the spur's centre bin alone is noise: 40 dB plus Hann's 1.76 dB (its side bins are out of band
    # and in the tone)
    assert value == pytest.approx(40.0 + 10 * math.log10(1.5), abs=0.1)
