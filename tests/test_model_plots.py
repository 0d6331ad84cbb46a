# Model plot tests

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_plots", ROOT / "model" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

FS = 2.56e6
COUNT = 2**17


def tone(amplitude, bin_index, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * bin_index * np.arange(COUNT) / COUNT)


def test_spectrum_known_tone():
    # a full-scale sine on bin 51 reads 0 dBFS there, half of it -6.02 dBFS, whatever the DC
    for amplitude, expected in ((1.0, 0.0), (0.5, -6.02)):
        print(f"  sine of {amplitude} FS")
        frequency, level = plots.spectrum_dbfs(tone(amplitude, 51, offset=0.1), FS)
        peak = int(np.argmax(level))
        assert frequency[peak] == pytest.approx(51 * FS / COUNT)
        assert level[peak] == pytest.approx(expected, abs=0.01)
        assert frequency[0] == pytest.approx(FS / COUNT)
        assert frequency[-1] == pytest.approx(FS / 2)


def test_spectrum_refuses_bad_records():
    with pytest.raises(ValueError):
        plots.spectrum_dbfs(np.ones(100), FS)
    record = tone(0.5, 51)
    record[7] = np.nan
    with pytest.raises(ValueError):
        plots.spectrum_dbfs(record, FS)


def test_costs_follow_the_schedule():
    # the schedule runs from code 15 down, two records each
    schedule = plots.bench.search_schedule()
    costs = [10.0 * code + index % 2 for index, (code, _, _) in enumerate(schedule)]
    table = plots.costs_by_code(costs)
    assert table[0].tolist() == [0.0, 1.0]
    assert table[15].tolist() == [150.0, 151.0]
    assert table[4].tolist() == [40.0, 41.0]
    with pytest.raises(RuntimeError):
        plots.costs_by_code(costs[:-1])


def test_tone_code_in_both_orders():
    assert plots.tone_code([4, 5, 4]) == 4
    assert plots.tone_code([5, 4, 5]) == 4
    assert plots.tone_code([9]) == 9
    with pytest.raises(RuntimeError):
        plots.tone_code([])


def test_logged_codes():
    text = "model: typical\nsearch: codes [4, 5, 4] over seeds [0, 1, 2]\nmodel: typical done\n"
    assert plots.logged_codes(text) == [4, 5, 4]
    assert plots.logged_codes("model: 6 block decks at typical\n") is None
    with pytest.raises(RuntimeError):
        plots.logged_codes("search: codes [4, x] over seeds [0, 1]\n")
    with pytest.raises(RuntimeError):
        plots.logged_codes("search: codes [4, 16] over seeds [0, 1]\n")


def test_run_folder(tmp_path):
    folder = tmp_path / "spec" / "model" / "typical"
    with pytest.raises(RuntimeError, match="no such run folder"):
        plots.run_folder(folder)
    folder.mkdir(parents=True)
    with pytest.raises(RuntimeError, match="no model.params"):
        plots.run_folder(folder)
    (folder / "model.params").write_text("period 3.90625e-07\n")
    assert plots.run_folder(folder) == ("typical", (folder / "model.params").resolve())
    other = tmp_path / "unknown"
    other.mkdir()
    (other / "model.params").write_text("period 3.90625e-07\n")
    with pytest.raises(RuntimeError, match="no corner"):
        plots.run_folder(other)


def test_script_fails_on_a_missing_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "plots.py"), "--work", str(tmp_path / "work"),
                             "--out", str(tmp_path), str(tmp_path / "spec" / "model" / "typical")],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 1
    assert "no such run folder" in result.stdout
    assert not list(tmp_path.glob("*.png"))
