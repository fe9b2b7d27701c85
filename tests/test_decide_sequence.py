# ============================================================================
# test_decide_sequence.py  Decide bench logic against an ideal column
# ============================================================================

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KS = range(4, 13)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("sequence") / "sequence.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "decide_sequence_tb", "-o", str(image),
                    str(ROOT / "tests" / "logic" / "decide_sequence_tb.sv"),
                    str(ROOT / "benches" / "tb_decide.sv"), str(ROOT / "rtl" / "algaro_ctrl.sv")],
                   check=True, capture_output=True)
    return image


def run(bench, *args):
    result = subprocess.run(["vvp", "-n", str(bench), *args], capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("result ")]
    if result.returncode != 0 or len(lines) != 1:
        raise RuntimeError(result.stdout + result.stderr)
    return {name: int(value) for name, value in (word.split("=") for word in lines[0].split()[1:])}


@pytest.mark.parametrize("k", KS)
def test_searches_and_decisions(bench, k):
    # trip 0.5 count below K with the calibrated trim, 0.8 at mid-scale
    found = run(bench, f"+k={k}", "+codes=85", "+error=0", "+untrimmed=0.3")
    assert found["failures"] == 0
    assert (found["trimmed"], found["untrimmed"], found["decide"]) == (7, 7, 8)
    assert (found["read_k"], found["read_k1"], found["zeros"]) == (1, 1, 1)
    # one cycle more at K = 4 for the writes, which keep off the read at K+1
    assert found["cycles"] == 25 + (k == 4)
    assert (found["trimmed_low"], found["trimmed_high"]) == (-43, -42)
    # the untrimmed search ends with two codes, as the old searches did
    assert (found["untrimmed_low"], found["untrimmed_high"]) == (-69, -67)


@pytest.mark.parametrize("k", KS)
def test_decisions_only(bench, k):
    found = run(bench, f"+k={k}", "+decisions_only")
    assert found["failures"] == 0
    assert (found["trimmed"], found["untrimmed"], found["decide"]) == (0, 0, 8)
    assert (found["read_k"], found["read_k1"], found["zeros"]) == (1, 1, 1)
    assert found["cycles"] == 11 + max(0, 12 - k)


@pytest.mark.parametrize("codes, error, below", [(85, -0.45, True), (160, 0.4, False)])
def test_trip_outside_the_trimmed_window_is_never_bracketed(bench, codes, error, below):
    # 0.05 count of 85 codes (4 codes) and 0.9 count of 160 (144) below K lie
    # outside -136 to -8
    found = run(bench, "+k=8", f"+codes={codes}", f"+error={error}")
    assert found["failures"] == 0
    if below:
        assert found["trimmed_high"] == 1000 and found["trimmed_low"] == -9
    else:
        assert found["trimmed_low"] == -1000 and found["trimmed_high"] == -135


@pytest.mark.parametrize("codes, error, untrimmed, trimmed_bracket, untrimmed_bracket", [
    (106, 0.0, 0.7, (-54, -53), (-128, -126)),
    (160, -0.3, -0.45, (-33, -32), (-9, -7)),
    (160, 0.3, 0.45, (-129, -128), (-153, -151)),
])
def test_untrimmed_window_follows_the_trimmed_trip(bench, codes, error, untrimmed,
                                                   trimmed_bracket, untrimmed_bracket):
    # mid-scale errors of either sign; the last window is cut at code -256
    found = run(bench, "+k=8", f"+codes={codes}", f"+error={error}", f"+untrimmed={untrimmed}")
    assert found["failures"] == 0
    assert (found["trimmed_low"], found["trimmed_high"]) == trimmed_bracket
    assert (found["untrimmed_low"], found["untrimmed_high"]) == untrimmed_bracket
