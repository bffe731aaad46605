import pytest

from run import parse_table, write_report

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias current after release | at least 0.98, at most 1.02 | 0.99324 |  | ss_cold_high_supply | 0.99324 | 1 | met on the schematic |
| supply current asleep | at most 5 | 6.1 | uA | ff_hot_low_supply | 6.1 | 6.1 | missed on the schematic |
"""


def test_rows_keep_their_order_and_values():
    rows = parse_table(TABLE)
    assert [row["Worst"] for row in rows] == ["0.99324", "6.1"]
    assert rows[0]["Status"] == "met on the schematic"
    assert rows[1]["Unit"] == "uA"


def test_a_missed_row_reaches_the_report(tmp_path):
    result = {"bench": "sleep", "corner": "ff_hot_low_supply", "command": "signoff sim x", "status": 0,
              "rows": parse_table(TABLE)[1:], "tail": []}
    report = tmp_path / "crossings.md"
    write_report([result], report)
    text = report.read_text()
    assert "| 6.1 uA | missed on the schematic |" in text


def test_a_bench_that_did_not_run_is_reported_as_failed(tmp_path):
    result = {"bench": "wake", "corner": "ss_cold_high_supply", "command": "signoff sim x", "status": 124,
              "rows": [], "tail": ["timed out"]}
    report = tmp_path / "crossings.md"
    write_report([result], report)
    assert "no result, exit 124" in report.read_text()


@pytest.mark.parametrize("text", ["", "| Row | Limit | Status |\n|---|---|---|\n",
                                  "| Name | Value |\n|---|---|\n| a | b |\n",
                                  TABLE.replace("| 1 | met", "| met")])
def test_garbled_tables_fail(text):
    with pytest.raises(ValueError):
        parse_table(text)


def test_collect_reads_a_finished_run_and_flags_a_missing_one(tmp_path):
    import json

    from run import collect

    done = tmp_path / "bias_startup.ss_cold_high_supply"
    (done / "spec").mkdir(parents=True)
    (done / "spec" / "table.md").write_text(TABLE)
    (done / "status.json").write_text(json.dumps({"command": "signoff sim x", "status": 0, "tail": []}))
    result = collect("bias_startup", "ss_cold_high_supply", tmp_path)
    assert result["status"] == 0 and len(result["rows"]) == 2

    missing = collect("bias_startup", "ff_hot_low_supply", tmp_path)
    assert missing["status"] is None and missing["rows"] == []
    assert any("not run" in line for line in missing["tail"])


def test_an_escaped_bar_stays_inside_its_cell():
    table = TABLE.replace("bias current after release", "worst \\|code - ideal\\| over eight inputs")
    rows = parse_table(table)
    assert rows[0]["Row"] == "worst |code - ideal| over eight inputs"
    assert rows[0]["Worst"] == "0.99324"
