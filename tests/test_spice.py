import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402


def context(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return spice.Context(header, netlist, tmp_path / "runs", "tt", 0.7, 25.0, 1, {})


def test_a_run_keeps_its_log_and_cpu_time(tmp_path):
    ctx = context(tmp_path)
    log = spice.run(ctx, "divider", "v1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc")
    assert "v(b) = 7.500000e-01" in log
    assert (ctx.dir / "divider" / "run.log").read_text() == log
    seconds = float((ctx.dir / "divider" / "cpu_s.txt").read_text())
    assert 0 <= seconds < 60


def test_a_deck_with_an_error_fails(tmp_path):
    ctx = context(tmp_path)
    with pytest.raises(spice.SimError):
        spice.run(ctx, "broken", "v1 a 0 1\nr1 a b 1k\n.include missing.spice\n.control\nop\n.endc")


def test_the_log_keeps_standard_output_whole_before_the_messages(tmp_path):
    ctx = context(tmp_path)
    body = ("v1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho first line of the listing\n"
            "echo second line\n.endc")
    log = spice.run(ctx, "streams", body)
    assert "first line of the listing\nsecond line\n" in log
    assert sorted(path.name for path in (ctx.dir / "streams").iterdir()) == ["cpu_s.txt", "deck.sp", "run.log"]
