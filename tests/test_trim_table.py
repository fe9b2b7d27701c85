# ============================================================================
# test_trim_table.py  Known answers and bad inputs of trim_table
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import trim_table  # noqa: E402


def read_rows(path):
    rows = {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        code, value, source = line.split()
        rows[int(code)] = (float(value), source)
    return rows


@pytest.fixture()
def known(tmp_path):
    output = tmp_path / "table.txt"
    assert trim_table.main([str(CASES / "trim_log_known.txt"), str(output), "--name", "known"]) == 0
    return output


def test_every_code_and_measured_values(known):
    rows = read_rows(known)
    assert sorted(rows) == list(range(2048))
    assert rows[0] == (pytest.approx(-250.0), "measured")
    assert rows[1024] == (pytest.approx(70.0), "measured")
    assert rows[1025] == (pytest.approx(70.3), "measured")
    assert rows[2047] == (pytest.approx(386.5), "measured")


def test_summed_codes_on_both_sides_of_mid_scale(known):
    rows = read_rows(known)
    # fine, mid and coarse parts all set, below and above mid-scale
    assert rows[3] == (pytest.approx(-249.1), "segments")
    assert rows[256 + 64 + 5][0] == pytest.approx(-250 + 80 + 19.2 + 1.5)
    assert rows[1536 + 128 + 17][0] == pytest.approx(70 + 160 + 38.4 + 5.1)
    assert rows[1000][0] < rows[1001][0] < rows[1024][0] < rows[1100][0]


def test_header_names_run_count_and_check(known):
    header = [line for line in known.read_text().splitlines() if line.startswith("#")]
    assert "known" in header[0]
    assert any("count step 25.500 mV" in line for line in header)
    assert any("2047 measured minus summed from its segments: +0.0000 mV" in line for line in header)


def test_check_code_reports_misfit(tmp_path):
    text = (CASES / "trim_log_known.txt").read_text().replace(
        "code 2047 flip_mv 386.5", "code 2047 flip_mv 388.5")
    log = tmp_path / "log.txt"
    log.write_text(text)
    output = tmp_path / "table.txt"
    assert trim_table.main([str(log), str(output)]) == 0
    assert "+2.0000 mV" in output.read_text()


@pytest.mark.parametrize("case", ["trim_log_missing.txt", "trim_log_garbled.txt", "no_such_log.txt"])
def test_bad_input_fails(case, tmp_path):
    output = tmp_path / "table.txt"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "trim_table.py"),
                             str(CASES / case), str(output)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "trim_table:" in result.stderr
    assert not output.exists()
