import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mode_logic  # noqa: E402


def test_bench_pass_and_fail():
    assert mode_logic.bench_figures("case a ok\nfailures = 0\nBENCH PASS\n", {}) == (0, [])
    assert mode_logic.bench_figures("missed b\nmissed c d\nfailures = 2\nBENCH FAIL\n", {}) == (2, [])


def test_listed_misses():
    listed = mode_logic.listed_misses("# note\nc d  the case no longer builds its scenario\n")
    text = "missed b\nmissed c d\nfailures = 2\nBENCH FAIL\n"
    assert mode_logic.bench_figures(text, listed) == (1, ["c d"])
    with pytest.raises(mode_logic.LogicError):
        mode_logic.bench_figures("failures = 0\nBENCH PASS\n", listed)
    with pytest.raises(mode_logic.LogicError):
        mode_logic.listed_misses("c d  short\n")
    with pytest.raises(mode_logic.LogicError):
        mode_logic.bench_figures("missed b\nfailures = 2\nBENCH FAIL\n", {})


@pytest.mark.parametrize("text", ["failures = 0\n", "failures = 1\nBENCH PASS\n", "failures = 0\nBENCH FAIL\n",
                                  "failures = x\nBENCH PASS\n", "", "failures = 0\nfailures = 0\nBENCH PASS\n"])
def test_bench_garbled(text):
    with pytest.raises(mode_logic.LogicError):
        mode_logic.bench_figures(text, {})


def test_reset():
    assert mode_logic.reset_figures("reset_unknown_bits = 0\nRESET PASS\n") == 0
    assert mode_logic.reset_figures("reset_unknown_bits = 5\nRESET FAIL\n") == 5
    with pytest.raises(mode_logic.LogicError):
        mode_logic.reset_figures("reset_unknown_bits = 5\nRESET PASS\n")
    with pytest.raises(mode_logic.LogicError):
        mode_logic.reset_figures("RESET PASS\n")


def test_reset_with_finish_note():
    text = "reset_unknown_bits = 0\nRESET PASS\n/x/reset_tb.sv:90: $finish called at 164500 (1ps)\n"
    assert mode_logic.reset_figures(text) == 0
    with pytest.raises(mode_logic.LogicError):
        mode_logic.reset_figures("reset_unknown_bits = 0\nRESET PASS\nRESET FAIL\n")


def test_request():
    text = "error at 5: x\ncode_words = 12\ncode_load_errors = 1\nCODE_LOAD FAIL\n"
    assert mode_logic.request_figures(text) == (12, 1)
    assert mode_logic.request_figures("code_words = 7\ncode_load_errors = 0\nCODE_LOAD PASS\n") == (7, 0)


@pytest.mark.parametrize("text", ["code_words = 0\ncode_load_errors = 0\nCODE_LOAD FAIL\n",
                                  "code_words = 3\ncode_load_errors = 2\nCODE_LOAD PASS\n",
                                  "code_words = 3\nCODE_LOAD PASS\n", "code_words = 3\ncode_load_errors = 0\n", ""])
def test_request_garbled(text):
    with pytest.raises(mode_logic.LogicError):
        mode_logic.request_figures(text)
