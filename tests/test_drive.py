import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import drive  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def test_bits_thermometer_and_binary():
    levels = drive.bits(3, 5)
    assert [levels[f"coarse_t{i}"] for i in range(5)] == [True, True, True, False, False]
    assert sum(levels[name] for name in drive.COARSE) == 3
    assert [levels[f"fine{i}"] for i in range(5)] == [True, False, True, False, False]


def test_word_matches_the_logic_map():
    assert drive.word(0, 31) == 31
    assert drive.word(1, drive.DEFAULT_STEP) == 32
    assert drive.word(2, 0) == 2 * (32 - drive.DEFAULT_STEP)


def test_default_step_is_the_logic_reset_value():
    text = (ROOT / "rtl/adpll_logic.sv").read_text()
    assert int(re.search(r"DEFAULT_STEP\s*=\s*5'd(\d+)", text)[1]) == drive.DEFAULT_STEP


def test_level_points_edges():
    points = drive.level_points([(0.0, False), (1e-9, True), (2e-9, True), (3e-9, False)])
    assert points == [(0.0, "0"), (1e-9, "0"), (1e-9 + 20e-12, "{vdd}"), (3e-9, "{vdd}"), (3e-9 + 20e-12, "0")]
