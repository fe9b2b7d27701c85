# ============================================================================
# test_search.py  Calibration search against trim code tables
# ============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CODES = 2048
CODE_UV = 164                      # one code of the present trim at tt, on average
COUNT_UV = 24000                   # count step at tt
ROW_UV = 390                       # read_current_sigma, 0.016 of a count
NOISE_UV = 990                     # .noise estimate at tt
BOUNDARIES = [c for c in range(32, CODES, 32)]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("search")
    image = folder / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "search_tb", "-o", str(image),
                    str(ROOT / "tests" / "logic" / "search_tb.sv"),
                    str(ROOT / "rtl" / "algaro_ctrl.sv")], check=True)
    return folder, image


def write_ints(path, values):
    path.write_text("\n".join(str(int(round(v))) for v in values) + "\n")
    return path


def run(bench, table, target_uv, k=8, noise_uv=0, seed=1, rows=None):
    folder, image = bench
    args = ["vvp", "-n", str(image), f"+table={table}", f"+target={int(target_uv)}",
            f"+k={k}", f"+noise={noise_uv}", f"+seed={seed}"]
    if rows is not None:
        args.append(f"+rows={rows}")
    result = subprocess.run(args, capture_output=True, text=True, cwd=folder)
    lines = [line for line in result.stdout.splitlines() if line.startswith("result ")]
    if result.returncode != 0 or len(lines) != 1 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(result.stdout + result.stderr)
    fields = dict(word.split("=") for word in lines[0].split()[1:])
    return {name: int(value) for name, value in fields.items()}


def segmented_table(coverage):
    """Offset against code for the three-segment trim: bits 0 to 4, 5 to 7 and
    8 to 10, each lower segment spanning `coverage` steps of the bit above."""
    weights = np.zeros(11)
    weights[8:] = CODE_UV * 256 * np.array([1, 2, 4])
    unit_mid = weights[8] * coverage / 8
    weights[5:8] = unit_mid * np.array([1, 2, 4])
    unit_fine = weights[5] * coverage / 32
    weights[0:5] = unit_fine * np.array([1, 2, 4, 8, 16])
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(11)) & 1
    table = bits @ weights
    return table - table[1024]


def draw_errors(bench, tmp_path, table, k, draws, count):
    """Errors over `count` draws of row offsets and targets in the middle half
    of the range, with the readout noise at tt."""
    path = write_ints(tmp_path / "table.txt", table)
    errors = []
    for seed in range(count):
        rows = write_ints(tmp_path / "rows.txt", draws.normal(0, ROW_UV, 16))
        target = draws.uniform(table[512], table[1536])
        errors.append(run(bench, path, target, k=k, noise_uv=NOISE_UV, seed=seed + 1, rows=rows)["error_uv"])
    return errors


def worst_error(bench, table_path, table, targets, **kwargs):
    errors = []
    for target in targets:
        result = run(bench, table_path, target, **kwargs)
        errors.append(result["error_uv"])
    return max(abs(e) for e in errors), errors


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_linear_table_lands_within_two_codes(bench, tmp_path):
    # Without the trim's overlap the top two codes of a fine segment are out
    # of reach, because the coarse trials sit at fine value 2.
    table = (np.arange(CODES) - 1024) * CODE_UV
    path = write_ints(tmp_path / "linear.txt", table)
    targets = [table[c] + offset for c in BOUNDARIES[::4] for offset in (-0.3 * CODE_UV, 0.4 * CODE_UV)]
    worst, _ = worst_error(bench, path, table, targets)
    assert worst <= 2 * CODE_UV


def test_linear_table_inside_a_segment_within_one_code(bench, tmp_path):
    table = (np.arange(CODES) - 1024) * CODE_UV
    path = write_ints(tmp_path / "linear.txt", table)
    targets = [table[c + 16] + offset for c in BOUNDARIES[::4] for offset in (-0.3 * CODE_UV, 0.4 * CODE_UV)]
    worst, _ = worst_error(bench, path, table, targets)
    assert worst <= CODE_UV


def test_far_target_moves_the_code_the_right_way(bench, tmp_path):
    table = (np.arange(CODES) - 1024) * CODE_UV
    path = write_ints(tmp_path / "linear.txt", table)
    assert run(bench, path, 100 * CODE_UV)["code"] == pytest.approx(1124, abs=1)
    assert run(bench, path, -300 * CODE_UV)["code"] == pytest.approx(724, abs=1)


def test_done_within_the_cycle_budget(bench, tmp_path):
    path = write_ints(tmp_path / "linear.txt", (np.arange(CODES) - 1024) * CODE_UV)
    cycles = run(bench, path, 0)["done_cycles"]
    assert cycles <= 100


# ----------------------------------------------------------------------------
# Segment boundaries
# ----------------------------------------------------------------------------

def test_overlapping_segments_every_boundary(bench, tmp_path):
    table = segmented_table(1.15)
    path = write_ints(tmp_path / "overlap.txt", table)
    steps = np.abs(np.diff(table))
    targets = [table[c] - 0.5 * steps[c - 1] for c in BOUNDARIES]
    worst, _ = worst_error(bench, path, table, targets)
    assert worst <= 1.2 * steps.max()


def test_gapped_segments_show_the_gap(bench, tmp_path):
    # lower segments that cover 0.85 of the bit above leave a gap at 1024
    table = segmented_table(0.85)
    path = write_ints(tmp_path / "gap.txt", table)
    gap = table[1024] - table[1023]
    assert gap > 10 * CODE_UV
    result = run(bench, path, table[1023] + 0.5 * gap)
    assert abs(result["error_uv"]) >= 0.4 * gap


def measured_table(path):
    codes, flips = [], []
    for line in path.read_text().splitlines():
        if line.startswith("# count step"):
            count_mv = float(line.split()[3])
        if line.startswith("#") or not line.strip():
            continue
        code, flip_mv = line.split()[:2]
        codes.append(int(code))
        flips.append(float(flip_mv))
    assert codes == list(range(CODES))
    return 1000 * np.array(flips), 1000 * count_mv


def test_measured_table_every_boundary(bench, tmp_path):
    # the comparator_table bench's code table at tt; every segment boundary
    # below code 2016, where the table is summed from measured segments
    table, _ = measured_table(CASES / "trim_table_tt.txt")
    path = write_ints(tmp_path / "measured.txt", table)
    steps = np.abs(np.diff(table))
    targets = [table[c] - 0.5 * steps[c - 1] for c in BOUNDARIES if c < 2016]
    worst, errors = worst_error(bench, path, table, targets)
    assert worst <= 1000


@pytest.mark.parametrize("k", [4, 8, 12])
def test_measured_table_with_rows_and_noise(bench, tmp_path, k):
    table, count_uv = measured_table(CASES / "trim_table_tt.txt")
    errors = draw_errors(bench, tmp_path, table, k, np.random.default_rng(200 + k), 15)
    # 0.06 count of the step that the table's run measured
    assert max(abs(e) for e in errors) <= 0.06 * count_uv


# ----------------------------------------------------------------------------
# Noise and rows
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("k", [4, 7, 8, 12])
def test_noise_is_averaged(bench, tmp_path, k):
    table = (np.arange(CODES) - 1024) * CODE_UV
    path = write_ints(tmp_path / "linear.txt", table)
    errors = [run(bench, path, 5000, k=k, noise_uv=NOISE_UV, seed=seed)["error_uv"]
              for seed in range(1, 13)]
    assert max(abs(e) for e in errors) <= 0.05 * COUNT_UV
    assert abs(np.mean(errors)) <= 0.02 * COUNT_UV


@pytest.mark.parametrize("k", [4, 7, 8, 12])
def test_gradient_rows_weigh_equally(bench, tmp_path, k):
    table = (np.arange(CODES) - 1024) * CODE_UV
    path = write_ints(tmp_path / "linear.txt", table)
    # a gradient down the column: any one row set is off by up to 3 codes
    rows = write_ints(tmp_path / "rows.txt", [(r - 7.5) * 80 for r in range(16)])
    result = run(bench, path, 3000, k=k, rows=rows)
    assert abs(result["error_uv"]) <= 1.5 * CODE_UV


@pytest.mark.parametrize("k", [4, 7, 8, 12])
def test_random_rows_weigh_equally(bench, tmp_path, k):
    table = (np.arange(CODES) - 1024) * CODE_UV
    path = write_ints(tmp_path / "linear.txt", table)
    errors = []
    for seed in range(6):
        offsets = np.random.default_rng(seed).normal(0, ROW_UV, 16)
        rows = write_ints(tmp_path / "rows.txt", offsets)
        errors.append(run(bench, path, -2000, k=k, rows=rows)["error_uv"])
    assert max(abs(e) for e in errors) <= 0.03 * COUNT_UV


# Listed miss: with the present trim's 0.16 mV code the worst of 20 draws
# lands 0.073 count off at K = 4.
NOISY_DRAW_MISS = pytest.mark.xfail(strict=True, reason="worst draw beyond 0.06 count")


@pytest.mark.parametrize("k", [pytest.param(4, marks=NOISY_DRAW_MISS), 8, 12])
def test_overlapping_trim_with_rows_and_noise(bench, tmp_path, k):
    # 1.15 overlap
    errors = draw_errors(bench, tmp_path, segmented_table(1.15), k, np.random.default_rng(100 + k), 20)
    assert max(abs(e) for e in errors) <= 0.06 * COUNT_UV


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_missing_table_fails(bench, tmp_path):
    with pytest.raises(RuntimeError):
        run(bench, tmp_path / "absent.txt", 0)


def test_short_table_fails(bench, tmp_path):
    path = write_ints(tmp_path / "short.txt", range(100))
    with pytest.raises(RuntimeError):
        run(bench, path, 0)


def test_garbled_table_fails(bench, tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("12\n-4\nabc\n" + "0\n" * CODES)
    with pytest.raises(RuntimeError):
        run(bench, path, 0)
