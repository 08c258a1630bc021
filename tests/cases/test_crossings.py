"""Crossing corner runs"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import crossings  # noqa: E402

OUTPUT = """running divider_early in build/crossings/divider-ss_cold/spec/divider/ss_cold
divider ss_cold: count_errors=0, p_late_ns=4.3875, window_open_ns=-5.5575, cpu_minutes=2.016
row divider_counts, met on the schematic: 0 (at most 0) at ss_cold
row divider_p_window, missed on the schematic: 2.9 ns (at least 3) at ss_cold
row preset_drift, not measured: the bench printed no vctrl_drift_mv
Not a sign-off. Schematic of div23_tspc, div23_cmos; runs in build/crossings/divider-ss_cold/spec
"""


def test_parse_reads_figures_and_rows():
    figures, rows = crossings.parse(OUTPUT, "divider", "ss_cold")
    print(figures, rows)
    assert figures == {"count_errors": 0.0, "p_late_ns": 4.3875, "window_open_ns": -5.5575, "cpu_minutes": 2.016}
    assert rows["divider_counts"] == {"status": "met on the schematic", "value": "0", "limit": "at most 0"}
    assert rows["divider_p_window"] == {"status": "missed on the schematic", "value": "2.9 ns", "limit": "at least 3"}
    assert rows["preset_drift"]["status"] == "not measured"


@pytest.mark.parametrize("garble", ["no figures", "other corner", "other bench", "twice", "row corner", "verdict"])
def test_parse_refuses_garbled_output(garble):
    text = OUTPUT
    if garble == "no figures":
        text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("divider ss_cold:"))
    elif garble == "other corner":
        text = OUTPUT.replace("divider ss_cold:", "divider ff_hot:")
    elif garble == "other bench":
        text = OUTPUT.replace("divider ss_cold:", "preset ss_cold:")
    elif garble == "twice":
        text = OUTPUT + "divider ss_cold: count_errors=1\n"
    elif garble == "row corner":
        text = OUTPUT.replace("(at most 0) at ss_cold", "(at most 0) at tt")
    else:
        text = OUTPUT.replace("0 (at most 0) at ss_cold", "0 at ss_cold")
    with pytest.raises(ValueError):
        crossings.parse(text, "divider", "ss_cold")


SHORTENED = OUTPUT.replace("window_open_ns=-5.5575, cpu_minutes=2.016", "window_open_ns=-5.5575 and 1 more")
BENCH_LOG = """running divider_early
count_errors = 0
p_late_ns = 4.38751
window_open_ns = -5.55748
cpu_minutes = 2.016
"""


def test_parse_reads_a_shortened_summary_from_the_bench_log():
    print("reading a summary that signoff sim shortened")
    figures, _ = crossings.parse(SHORTENED, "divider", "ss_cold", BENCH_LOG)
    assert figures == {"count_errors": 0.0, "p_late_ns": 4.38751, "window_open_ns": -5.55748, "cpu_minutes": 2.016}


@pytest.mark.parametrize("bench_log", [None, BENCH_LOG.replace("p_late_ns = 4.38751", "p_late_ns = 8.77502"),
                                       BENCH_LOG.replace("cpu_minutes = 2.016\n", ""),
                                       BENCH_LOG + "extra = 1\n"])
def test_parse_refuses_a_shortened_summary_without_a_matching_log(bench_log):
    with pytest.raises(ValueError):
        crossings.parse(SHORTENED, "divider", "ss_cold", bench_log)


def test_judge_reads_the_kept_bench_log(tmp_path):
    log_path = tmp_path / "spec" / "divider" / "ss_cold" / "command.log"
    log_path.parent.mkdir(parents=True)
    log_path.write_text(BENCH_LOG)
    record = crossings.judge({"bench": "divider", "corner": "ss_cold", "exit": 1}, SHORTENED, set(), tmp_path)
    assert "failure" not in record and record["figures"]["cpu_minutes"] == 2.016


def test_table_puts_each_corner_in_its_column():
    records = [
        {"bench": "divider", "corner": "ff_hot", "figures": {"count_errors": 1.0},
         "rows": {"divider_counts": {"status": "missed on the schematic", "value": "1", "limit": "at most 0"}}},
        {"bench": "divider", "corner": "ss_cold", "figures": {"count_errors": 0.0},
         "rows": {"divider_counts": {"status": "met on the schematic", "value": "0", "limit": "at most 0"}}},
        {"bench": "preset", "corner": "ss_cold", "failure": "signoff sim exited with 1"},
    ]
    text = crossings.table(records, ["ss_cold", "ff_hot"])
    print(text)
    lines = text.splitlines()
    assert lines[0] == "| Bench | Row or figure | ss_cold | ff_hot |"
    assert "| divider | row divider_counts, at most 0 | 0 (met on the schematic) | 1 (missed on the schematic) |" in lines
    assert "| divider | count_errors | 0 | 1 |" in lines
    assert "| preset | run | signoff sim exited with 1 | not run |" in lines


@pytest.mark.parametrize("case", ["missed row", "stretch only", "no reason", "clean"])
def test_judge_tells_a_missed_row_from_a_failed_run(case):
    text = OUTPUT.replace("row preset_drift, not measured: the bench printed no vctrl_drift_mv\n", "")
    exit_code = 1
    stretch = set()
    if case == "stretch only":
        stretch, exit_code = {"divider_p_window"}, 0
    elif case == "no reason":
        text = text.replace("missed on the schematic: 2.9 ns", "met on the schematic: 3.9 ns")
    elif case == "clean":
        text, exit_code = text.replace("missed on the schematic: 2.9 ns", "met on the schematic: 3.9 ns"), 0
    record = crossings.judge({"bench": "divider", "corner": "ss_cold", "exit": exit_code}, text, stretch)
    print(case, record.get("failure"), crossings.missed_rows(record))
    assert ("failure" in record) == (case == "no reason")
    assert crossings.missed_rows(record) == (["divider_p_window"] if case == "missed row" else [])


def test_judge_fails_a_run_without_figures():
    record = crossings.judge({"bench": "vco", "corner": "ss_cold", "exit": 1}, OUTPUT, set())
    assert record["failure"] == "vco at ss_cold: no figures printed"


def test_stretch_rows_come_from_the_configuration():
    names = crossings.stretch_rows()
    print(sorted(names))
    assert {"peak_reduction_stretch", "rms_jitter_stretch"} <= names
    assert "rms_jitter" not in names
