# Measure tests

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from sadrctrim import bits_at, bits_from_text, crossings, decimate, density, edges_outside, read_wrdata, sinc3, sndr_db, variance  # noqa: E402

CASES = ROOT / "tests" / "cases"
FS = 2.56e6
BAND = 20e3


class raises:
    def __init__(self, text=""):
        self.text = text

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        assert kind is ValueError, f"expected ValueError, got {kind}"
        assert self.text in str(error), f"expected {self.text!r} in {error}"
        return True


def near(value, expected, tolerance):
    return abs(value - expected) <= tolerance


def tone_with_noise(amplitude, noise_rms, count=2**15, bin_index=101, seed=5):
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * bin_index * n / count + 0.3) + rng.normal(0, noise_rms, count)


# wrdata reading

def test_read_wrdata_values():
    times, values = read_wrdata(CASES / "wrdata_bits.txt")
    assert times.shape == values.shape == (7,)
    assert near(times[1], 1e-7, 1e-20)
    assert values[3] == 0.0 and near(values[5], 1.2, 1e-12)


def test_read_wrdata_two_vectors():
    times, values = read_wrdata(CASES / "wrdata_two.txt")
    assert values.shape == (3, 2)
    assert near(values[2, 0], 0.62, 1e-12) and near(values[2, 1], 0.48, 1e-12)


def test_read_wrdata_rejects_garbled_line():
    with raises("not a number row"):
        read_wrdata(CASES / "wrdata_garbled.txt")


def test_read_wrdata_rejects_backward_time():
    with raises("goes back"):
        read_wrdata(CASES / "wrdata_backwards.txt")


def test_read_wrdata_keeps_last_of_repeated_time():
    times, values = read_wrdata(CASES / "wrdata_repeated.txt")
    assert times.shape == (3,)
    assert near(values[1], 0.9, 1e-12)


def test_read_wrdata_rejects_missing_file():
    with raises("no such file"):
        read_wrdata(CASES / "no_such_file.txt")


def test_read_wrdata_rejects_empty_and_nan():
    with raises("no data"):
        read_wrdata(CASES / "wrdata_empty.txt")
    with raises("NaN"):
        read_wrdata(CASES / "wrdata_nan.txt")


# bit sampling

def test_bits_at_levels_and_edges():
    times, values = read_wrdata(CASES / "wrdata_bits.txt")
    bits = bits_at(times, values, 1e-7, 1e-7, 6, 1.2)
    assert bits.tolist() == [1, 1, -1, -1, 1, 1]
    assert bits_at(times, -values + 1.2, 1e-7, 1e-7, 6, 1.2).tolist() == [-1, -1, 1, 1, -1, -1]


def test_bits_at_truncated_record():
    times, values = read_wrdata(CASES / "wrdata_bits.txt")
    with raises("before the last sample"):
        bits_at(times, values, 1e-7, 1e-7, 7, 1.2)


def test_bits_at_undecided_level():
    times = np.array([0.0, 1e-7, 2e-7])
    values = np.array([0.0, 1.2, 0.0])
    with raises("undecided"):
        bits_at(times, values, 0.5e-7, 1e-7, 1, 1.2)


# density

def test_density_of_known_pattern():
    pattern = np.tile([1, 1, 1, -1], 48)
    assert near(density(pattern), 0.5, 1e-12)
    assert near(density(-pattern), -0.5, 1e-12)


def test_density_discards_settling():
    bits = np.concatenate([-np.ones(64), np.tile([1, 1, 1, -1], 32)]).astype(int)
    assert near(density(bits), 0.5, 1e-12)


def test_density_window_is_triangular():
    # the middle 64 of the 127 triangular weights hold 3072/4096 of the sum, a boxcar would give 0
    window = -np.ones(128)
    window[32:96] = 1
    bits = np.concatenate([np.ones(64), window]).astype(int)
    assert near(density(bits), 0.5, 1e-12)


def test_density_rejects():
    with raises("need 192"):
        density(np.ones(191))
    bits = np.ones(192)
    bits[100] = 0
    with raises("+1 or -1"):
        density(bits)


# SNDR

def test_sndr_of_known_tone():
    count = 2**15
    amplitude, noise_rms = 0.5, 1e-3
    samples = tone_with_noise(amplitude, noise_rms, count)
    in_band = noise_rms**2 * (BAND - 4 * FS / count) / (FS / 2)
    expected = 10 * math.log10((amplitude**2 / 2) / in_band)
    assert near(sndr_db(samples, FS, BAND, 101 * FS / count), expected, 0.5)


def test_sndr_counts_only_the_band():
    count = 2**15
    samples = tone_with_noise(0.5, 1e-3, count)
    half = sndr_db(samples, FS, BAND / 2, 101 * FS / count)
    assert near(sndr_db(samples, FS, BAND, 101 * FS / count), half - 3.0, 0.5)


def test_sndr_counts_distortion():
    count = 2**15
    samples = tone_with_noise(0.5, 1e-5, count)
    n = np.arange(count)
    samples = samples + 0.5e-3 * np.sin(2 * np.pi * 202 * n / count)
    assert near(sndr_db(samples, FS, BAND, 101 * FS / count), 60.0, 0.5)


def test_sndr_rejects():
    with raises("too short"):
        sndr_db(np.ones(512), FS, BAND, 1e3)
    samples = tone_with_noise(0.5, 1e-3)
    samples[7] = np.nan
    with raises("NaN"):
        sndr_db(samples, FS, BAND, 101 * FS / samples.size)


# calibration measure

def test_sinc3_gain_and_rate():
    bits = np.tile([1, 1, 1, -1], 64)
    output = sinc3(bits, 16)
    assert output.size == 16
    assert np.allclose(output[2:], 0.5)
    assert not np.isclose(output[0], 0.5)


def test_variance_of_known_record():
    record = np.concatenate([np.full(4, 9.0), np.tile([1.0, 3.0], 50)])
    assert near(variance(record, 4), 1.0, 1e-12)
    assert near(variance(record + 5, 4), 1.0, 1e-12)
    assert near(variance(2 * record, 4), 4.0, 1e-12)


def test_variance_rejects():
    with raises("need more than"):
        variance(np.ones(5), 4)
    with raises("NaN"):
        variance(np.array([0.0, 1.0, np.nan, 2.0, 3.0, 4.0, 5.0]), 2)


def test_decimated_variance_of_white_bits():
    # white bits have unit power, so the sinc3 output variance is the sum of its squared weights
    rng = np.random.default_rng(3)
    bits = np.where(rng.random((2**17, 4)) < 0.5, 1, -1)
    boxcar = np.ones(16) / 16
    weights = np.convolve(np.convolve(boxcar, boxcar), boxcar)
    record = decimate(bits, [1.0], 16, 1)
    assert near(variance(record, 4).mean(), np.sum(weights**2), 0.02 * np.sum(weights**2))
    assert np.allclose(decimate(np.ones((4096, 1)), [0.25, 0.25, 0.25, 0.25], 16, 4)[2:], 1.0)


# bit edges outside the decision window

PERIOD = 390.625e-9


def bit_wave(edge_times, vdd=1.2, stop=10 * PERIOD, rise=0.2e-9):
    """A bit that toggles at each edge time with a linear ramp, starting low."""
    times, values, level = [0.0], [0.0], 0.0
    for edge in edge_times:
        times += [edge - rise / 2, edge + rise / 2]
        values += [level, vdd - level]
        level = vdd - level
    times.append(stop)
    values.append(level)
    return np.array(times), np.array(values)


def test_edges_inside_window_count_zero():
    first = 196e-9
    edges = [first + k * PERIOD + 12e-9 for k in (1, 2, 4, 7)]
    times, values = bit_wave(edges)
    assert edges_outside(times, values, first, PERIOD, 30e-9, 1.2) == 0


def test_edges_outside_window_counted():
    first = 196e-9
    edges = [first + PERIOD + 12e-9, first + 2 * PERIOD + 35e-9, first + 3 * PERIOD + 5e-9, first + 4 * PERIOD - 3e-9]
    times, values = bit_wave(edges)

    # one late edge and one early edge, both outside
    assert edges_outside(times, values, first, PERIOD, 30e-9, 1.2) == 2


def test_edges_before_first_instant_ignored():
    first = 3 * 196e-9
    edges = [100e-9, first + PERIOD + 200e-9]
    times, values = bit_wave(edges)
    assert edges_outside(times, values, first, PERIOD, 30e-9, 1.2) == 1


def test_edges_both_directions_counted():
    first = 196e-9
    late = [first + k * PERIOD + 100e-9 for k in (1, 2, 3)]
    times, values = bit_wave(late)

    # rising, falling, rising
    assert edges_outside(times, values, first, PERIOD, 30e-9, 1.2) == 3
    assert edges_outside(times, 1.2 - values, first, PERIOD, 30e-9, 1.2) == 3


def test_edges_need_a_record():
    with raises("at least two"):
        edges_outside(np.array([0.0]), np.array([0.0]), 0.0, PERIOD, 30e-9, 1.2)
    times, values = bit_wave([])
    with raises("before the first sampling instant"):
        edges_outside(times, values, 20 * PERIOD, PERIOD, 30e-9, 1.2)
    with raises("window"):
        edges_outside(times, values, 0.0, PERIOD, PERIOD, 1.2)


def test_crossings_by_direction():
    first = 196e-9
    edges = [first + PERIOD + 12e-9, first + 2 * PERIOD + 20e-9, first + 3 * PERIOD + 5e-9]
    times, values = bit_wave(edges)

    # starting low, the wave rises, falls and rises
    assert np.allclose(crossings(times, values, 0.6, rising=True), [edges[0], edges[2]], atol=1e-15)
    assert np.allclose(crossings(times, values, 0.6, rising=False), [edges[1]], atol=1e-15)
    assert np.allclose(crossings(times, values, 0.6), edges, atol=1e-15)


# SNDR and variance: known answers, signs and truncated records

def test_sndr_known_answer_catches_a_factor_of_two():
    count = 2**15
    amplitude, noise_rms = 0.5, 2e-3
    samples = tone_with_noise(amplitude, noise_rms, count, seed=11)
    in_band = noise_rms**2 * (BAND - 4 * FS / count) / (FS / 2)
    expected = 10 * math.log10((amplitude**2 / 2) / in_band)

    # twice the noise power is 3 dB, so 1 dB of tolerance tells them apart
    assert near(sndr_db(samples, FS, BAND, 101 * FS / count), expected, 1.0)
    doubled = tone_with_noise(amplitude, noise_rms * math.sqrt(2), count, seed=11)
    assert near(sndr_db(doubled, FS, BAND, 101 * FS / count), expected - 3.01, 1.0)


def test_sndr_ignores_the_sign_of_the_record():
    samples = tone_with_noise(0.5, 1e-3)
    tone_hz = 101 * FS / samples.size
    assert near(sndr_db(-samples, FS, BAND, tone_hz), sndr_db(samples, FS, BAND, tone_hz), 1e-9)


def test_sndr_is_signal_over_noise():
    # a louder tone over the same noise must read higher, never lower
    quiet = tone_with_noise(0.05, 1e-3, seed=2)
    loud = tone_with_noise(0.5, 1e-3, seed=2)
    tone_hz = 101 * FS / quiet.size
    assert near(sndr_db(loud, FS, BAND, tone_hz) - sndr_db(quiet, FS, BAND, tone_hz), 20.0, 0.5)


def test_sndr_refuses_a_truncated_record():
    samples = tone_with_noise(0.5, 1e-3)
    with raises("truncated"):
        sndr_db(samples[:-1], FS, BAND, 101 * FS / samples.size, count=samples.size)
    with raises("too short"):
        sndr_db(samples[:1000], FS, BAND, 1e3)


def test_variance_sign_of_the_mean_term():
    # mean square minus squared mean: a constant record has none, a swapped sign would give twice its square
    assert near(variance(np.full(20, 3.0), 4), 0.0, 1e-12)
    assert near(variance(-np.tile([1.0, 3.0], 10), 2), 1.0, 1e-12)


def test_variance_refuses_a_truncated_record():
    record = np.tile([1.0, 3.0], 50)
    assert near(variance(record, 4, count=100), 1.0, 1e-12)
    with raises("truncated"):
        variance(record[:-3], 4, count=100)


def test_bit_records_from_text():
    assert bits_from_text("0110\n", 4).tolist() == [-1, 1, 1, -1]
    with raises("truncated"):
        bits_from_text("011", 4)
    with raises("garbled"):
        bits_from_text("01x1", 4)


def test_noise_parts_counts_terms_not_device_entries():
    from sadrctrim import noise_parts, rss

    total, parts = noise_parts((CASES / "noise_parts.txt").read_text())
    assert total == 5.0e-4
    assert set(parts) == {
        "n.xref.xm12.nsg13_lv_pmos_flicker",
        "n.xref.xm12.nsg13_lv_pmos_idid",
        "n.xref.xm1.nsg13_lv_pmos_flicker",
        "n.xref.xm1.nsg13_lv_pmos_idid",
        "n.xref.xr2.nr1_body thermal noise",
        "r5",
    }
    # 3, 2.4, 1.8, 1 and 2 (1e-4) give the square root of 23e-8, and the device entries would give 0.14
    assert near(rss(parts.values()), math.sqrt(23e-8), 1e-9)


def test_noise_parts_refuses_bad_listings():
    from sadrctrim import noise_parts

    text = (CASES / "noise_parts.txt").read_text()
    with raises("no onoise_total line"):
        noise_parts(text.replace("onoise_total = 5.0e-04\n", ""))
    with raises("not a number"):
        noise_parts(text.replace("= 2.4e-04", "= 2.4e-0x"))
    with raises("negative or NaN"):
        noise_parts(text.replace("= 1.8e-04", "= -1.8e-04"))
    with raises("no per-device entries"):
        noise_parts("onoise_total = 1e-4\n")
    with raises("unparsed line"):
        noise_parts(text + "onoise_total_broken 3\n")
