# ============================================================================
# test_decide_measure.py  Known answers and bad inputs of decide_measure
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import decide_measure  # noqa: E402


@pytest.fixture(scope="module")
def known():
    return decide_measure.measure(decide_measure.read_waves(CASES / "decide_known.txt"))


def run_script(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "decide_measure.py"), *args],
                          capture_output=True, text=True)


def test_threshold_error_sign_and_size(known):
    assert known["threshold_error_counts"] == pytest.approx(-0.2, abs=0.01)
    assert known["untrimmed_error_counts"] == pytest.approx(0.3, abs=0.01)


def test_count_step_and_levels(known):
    assert known["count_step_mv"] == pytest.approx(25.0, abs=0.1)
    assert known["bitline_k_v"] == pytest.approx(0.900, abs=1e-4)


def test_trim_code_found(known):
    assert known["trim_code"] == 1100
    assert known["trim_offset_codes"] == 76


def test_decisions_energy_and_done(known):
    # two wrong of eleven: one on mixed rows, the one with every row enabled
    assert known["correct_pct"] == pytest.approx(100.0 * 9 / 11)
    assert known["energy_pj"] == pytest.approx(0.48, rel=0.02)
    assert known["done_cycles"] == 19


def test_decisions_only():
    figures = decide_measure.measure(decide_measure.read_waves(CASES / "decide_decisions_only.txt"),
                                     searches=False)
    assert figures["correct_pct"] == pytest.approx(100.0 * 9 / 11)
    assert figures["count_step_mv"] == pytest.approx(25.0, abs=0.1)
    assert "threshold_error_counts" not in figures


@pytest.mark.parametrize("name, args", [
    ("decide_known.txt", ["--decisions-only"]),
    ("decide_decisions_only.txt", []),
])
def test_searches_present_or_absent_as_asked(name, args):
    result = run_script(str(CASES / name), *args)
    assert result.returncode != 0
    assert "correct_pct" not in result.stdout


def test_trimmed_trip_outside_its_search_fails():
    result = run_script(str(CASES / "decide_trimmed_outside.txt"))
    assert result.returncode != 0
    assert "threshold_error_counts" not in result.stdout
    assert "trip above them" in result.stderr


def test_untrimmed_trip_outside_its_search_is_reported():
    result = run_script(str(CASES / "decide_untrimmed_outside.txt"))
    assert result.returncode == 0
    assert "untrimmed_error_counts" not in result.stdout
    assert "threshold_error_counts = -0.2" in result.stdout
    assert "note: the untrimmed search never brackets" in result.stdout


@pytest.mark.parametrize("points", [
    [(0.880, 1), (0.885, 0), (0.870, 1), (0.890, 0)],
    [(0.890, 0), (0.870, 1), (0.885, 0), (0.880, 1)],
])
def test_trip_bracket_in_either_order(points):
    assert decide_measure.bracket_trip(points) == pytest.approx(0.8825)


def test_bitlines_read_before_the_kickback():
    # strobe ramps 0 to 1.2 V over 1 ns from t = 1 ns: 10 % is at 1.1 ns
    time = np.linspace(0.0, 3e-9, 301)
    strobe = np.clip((time - 1e-9) / 1e-9, 0.0, 1.0) * 1.2
    times = decide_measure.strobe_times(time, strobe, 1.2)
    assert times == pytest.approx([1.1e-9], abs=1e-12)
    falling = decide_measure.strobe_times(time, strobe[::-1], 1.2)
    assert len(falling) == 0


def test_trip_bracket_needs_both_decisions():
    assert decide_measure.bracket_trip([(0.88, 1), (0.87, 1)]) is None


@pytest.mark.parametrize("name", ["decide_garbled.txt", "decide_no_strobe.txt", "absent.txt"])
def test_bad_input_fails(name):
    result = run_script(str(CASES / name))
    assert result.returncode != 0
    assert "threshold_error_counts" not in result.stdout


def test_missing_vector_fails(tmp_path):
    lines = (CASES / "decide_known.txt").read_text().splitlines()
    header = lines[0].split()
    keep = [i for i, name in enumerate(header) if name != "i(vdd_a)"]
    trimmed = [" ".join(line.split()[i] for i in keep) for line in lines]
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(trimmed) + "\n")
    with pytest.raises(decide_measure.MeasureError):
        decide_measure.read_waves(path)
