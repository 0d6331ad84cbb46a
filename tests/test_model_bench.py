# Model bench tests

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
sys.path.insert(0, str(ROOT / "loop"))
import loop  # noqa: E402


def test_worst_error_in_both_orders():
    assert bench.worst_error([4, 6, 4], 4) == (2, [0, 2, 0])
    assert bench.worst_error([6, 4, 4], 4) == (2, [2, 0, 0])
    assert bench.worst_error([3, 4, 7], 5)[0] == 2
    assert bench.worst_error([7, 4, 3], 5)[0] == 2
    assert bench.worst_error([5], None) == (None, [])


def test_exhaustive_optimum_in_both_orders():
    # least mean P where the limit never acts; a tie within a standard error goes to the lower code
    means = np.array([5.0, 1.0, 1.05, 2.0])
    errors = np.full(4, 0.1)
    assert loop.exhaustive_optimum(means, errors, [True, False, False, False]) == 1
    assert loop.exhaustive_optimum(means[::-1], errors, [False, False, False, True]) == 1
    assert loop.exhaustive_optimum(np.array([1.0, 0.5]), np.full(2, 0.01), [False, True]) == 0
    assert loop.exhaustive_optimum(np.array([1.0, 0.5]), np.full(2, 0.01), [True, True]) is None


def test_search_records_in_order():
    # P falls towards code 6 and rises threefold below it, on both records
    first = np.array([9.0] * 6 + [1.0] * 10)
    code, _ = bench.python_search_costs(first, first.copy())
    assert code == 5 + 1 + loop.BACK_OFF

    # a rise on the first record only is not confirmed, so the search goes on to the least P
    second = first.copy()
    second[5] = 1.0
    first[:5] = 1.0
    code, _ = bench.python_search_costs(first, second)
    assert code == int(np.argmin(first))


def test_schedule_restart():
    schedule = bench.search_schedule(restart_at=8)
    codes = [code for code, _, _ in schedule]
    assert codes[:2] == [15, 15] and codes[16:18] == [15, 15] and codes[-2:] == [0, 0]
    assert all(cal == 1 and periods == bench.RECORD for _, cal, periods in schedule)


# the model itself, in Icarus

def icarus_model(tmp_path):
    executable = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(executable), str(ROOT / "benches" / "model" / "model_tb.sv"),
                    str(ROOT / "model" / "sadrctrim_model.sv")], check=True)
    return executable


def model_bits(executable, tmp_path, periods, *plusargs):
    schedule = tmp_path / "schedule.txt"
    schedule.write_text(f"7 0 {periods}\n")
    bits = tmp_path / "bits.txt"
    result = subprocess.run(["vvp", "-n", str(executable), f"+schedule={schedule}", f"+bits={bits}", *plusargs],
                            capture_output=True, text=True)
    return result, bits


def test_model_dc_density_and_sign(tmp_path):
    executable = icarus_model(tmp_path)
    for dc in (0.25, -0.25):
        print(f"  model at {dc:+.2f} FS")
        result, bits = model_bits(executable, tmp_path, 2048, f"+dc={dc}", "+seed=3")
        assert result.returncode == 0, result.stdout
        record = bench.measure.bits_from_text(bits.read_text().split()[0], 2048)
        assert abs(record[64:].mean() - dc) < 0.01


def test_model_refuses_an_unknown_parameter(tmp_path):
    executable = icarus_model(tmp_path)
    params = tmp_path / "bad.params"
    params.write_text("ota1_gain 3000\nota3_gain 10\n")
    result, _ = model_bits(executable, tmp_path, 16, f"+params={params}")
    assert result.returncode != 0
    assert "unknown parameter ota3_gain" in result.stdout


# DAC-noise spectrum and its fit

def synthetic_spectrum(path, knee, white, frequency=None):
    frequency = 10 ** np.arange(1, 7.001, 0.05) if frequency is None else frequency
    density = np.sqrt(knee / frequency + white**2)
    path.write_text("".join(f" {f:.9e}  {d:.9e}\n" for f, d in zip(frequency, density)))
    return path


def test_fit_returns_flicker_and_white(tmp_path):
    white = 150e-9
    for corner in (2e3, 20e3):
        knee = white**2 * corner
        print(f"  K/f + W^2 with its corner at {corner:.0f} Hz")
        frequency, density = bench.dac_spectrum(synthetic_spectrum(tmp_path / "spectrum", knee, white))
        fitted_white, sections = bench.fit_dac_noise(frequency, density)
        assert abs(fitted_white / white - 1) < 0.03

        # the sections' sum follows K/f within its ripple of one corner per decade
        probes = 10 ** np.arange(2, 4.01, 0.1)
        flicker = np.array([sum(bench.section_density(f, c, rms) for c, rms in sections) for f in probes])
        ratio = flicker * probes / knee
        assert abs(np.mean(ratio) - 1) < 0.03
        assert np.all(np.abs(ratio - 1) < 0.1)

        # and the whole density within a few percent up to half the clock rate
        inside = frequency <= bench.FS_HZ / 2
        error = bench.fitted_density(frequency[inside], fitted_white, sections) / density[inside] - 1
        assert np.all(np.abs(error) < 0.04)


def test_fit_tells_a_doubled_knee(tmp_path):
    white = 150e-9
    knee = white**2 * 20e3
    frequency, density = bench.dac_spectrum(synthetic_spectrum(tmp_path / "spectrum", 2 * knee, white))
    _, sections = bench.fit_dac_noise(frequency, density)
    flicker = sum(bench.section_density(1e3, corner, rms) for corner, rms in sections)
    assert flicker * 1e3 / knee > 1.8


def test_spectrum_reader_refuses_bad_files(tmp_path):
    good = synthetic_spectrum(tmp_path / "good", 1e-10, 150e-9).read_text().splitlines()
    cases = {
        "missing": None,
        "nan": good[:40] + [" 1.0e+03  nan"] + good[41:],
        "truncated": good[:60],
        "cut_line": good[:80] + [good[80].split()[0]],
        "empty": [],
    }
    for name, lines in cases.items():
        print(f"  spectrum {name}")
        path = tmp_path / name
        if lines is not None:
            path.write_text("\n".join(lines) + "\n")
        with pytest.raises(RuntimeError):
            bench.dac_spectrum(path)


def test_rawfile_reader(tmp_path):
    path = tmp_path / "servo.raw"
    path.write_text("Title: t\nPlotname: DC\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tv(v-sweep)\tvoltage\n"
                    "\t1\tv(v1p)\tvoltage\nValues:\n 0\t0.0\n\t0.5\n 1\t1.0\n\t0.6\n")
    names, table = bench.read_raw(path)
    assert names == ["v(v-sweep)", "v(v1p)"] and table.tolist() == [[0.0, 0.5], [1.0, 0.6]]
    path.write_text(path.read_text()[:-6])
    with pytest.raises(RuntimeError):
        bench.read_raw(path)
