import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import figures  # noqa: E402

RUN = Path(__file__).resolve().parent / "cases" / "results_run"


def test_fill_takes_each_named_figure_of_its_corner():
    assert figures.fill(RUN, "loop", "tt", "{count_errors}, {wrong_moves}, {correction_ps}, {period_pp_ps}") == \
        "0, 0, 76.38, 3.34"
    assert figures.fill(RUN, "dco", "ss", "{capture_coarse_slack_band31_ps} {capture_fine_slack_band31_ps}") == \
        "26.08 17.01"


def test_a_missing_figure_or_log_is_not_measured():
    table = figures.block_table(RUN, "run X")
    row = table.split("Settling run")[1].split("   * -")[0]
    assert row.split("\n")[1:4] == ["     - 128.03", "     - not measured", "     - not measured"]
    assert figures.fill(RUN, "loop", "tt", "{lock_ns} {no_such_figure}") is None
    assert figures.fill(RUN, "spine", "ss", "{skew_ps}") is None


def test_cpu_table_names_the_run_and_each_bench():
    table = figures.cpu_table(RUN, "run X", 181.5, 27.7, 8)
    assert "181.5 CPU-minutes (user and system time) and 27.7 minutes on 8 cores" in table
    loop = table.split("``loop``")[1].split("   * -")[0]
    assert loop.split("\n")[1:4] == ["     - 30.51", "     -", "     -"]


def test_a_folder_without_a_run_or_a_garbled_argument_fails(tmp_path):
    assert figures.main(["figures.py", str(tmp_path), "run X", "1", "2", "8"]) == 1
    assert figures.main(["figures.py", str(RUN), "run X", "many", "2", "8"]) == 2
    assert figures.main(["figures.py", str(RUN), "run X"]) == 2
