import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
CONFIG = os.path.join(CASES, "config.toml")


def table_text():
    with open(os.path.join(CASES, "table.md")) as handle:
        return handle.read()


def body_rows(block):
    return [line for line in block.splitlines() if line.startswith("| ") and not line.startswith("| Row")]


def test_rows_follow_the_included_limits_then_the_own_rows():
    rows = body_rows(datasheet.results_table(CONFIG, table_text(), "a named run"))
    assert [row.split("|")[1].strip() for row in rows] == ["lock_time", "spo", "pump_current", "off_current"]


def test_sources_and_status_come_through():
    block = datasheet.results_table(CONFIG, table_text(), "a named run")
    rows = {row.split("|")[1].strip(): [cell.strip() for cell in row.split("|")] for row in body_rows(block)}
    assert rows["lock_time"][8] == "schematic, extracted core"
    assert rows["spo"][8] == "real-number model"
    assert rows["pump_current"][8] == "schematic"
    assert rows["off_current"][8] == "schematic, extracted core"
    assert rows["pump_current"][9] == "missed" and rows["lock_time"][9] == "met"
    assert rows["lock_time"][7] == "2.05 to 3.82" and rows["spo"][7] == ""
    assert "From a named run." in block


def test_swapped_table_rows_fail():
    lines = table_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    with pytest.raises(datasheet.SheetError):
        datasheet.results_table(CONFIG, "\n".join(lines), "run")


def test_missing_row_fails():
    lines = table_text().splitlines()
    with pytest.raises(datasheet.SheetError):
        datasheet.results_table(CONFIG, "\n".join(lines[:-1]), "run")


def test_garbled_line_fails():
    with pytest.raises(datasheet.SheetError):
        datasheet.results_table(CONFIG, table_text().replace("| 370 | nA", "| 370 nA"), "run")


def test_block_is_replaced_in_place(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"# Sheet\n\nbefore\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nafter\n")
    table = tmp_path / "table.md"
    table.write_text(table_text())
    assert datasheet.main([str(table), str(sheet), "--config", CONFIG, "--run", "run 1"]) == 0
    text = sheet.read_text()
    assert "old" not in text and text.startswith("# Sheet\n\nbefore") and text.endswith("after\n")
    assert text.count("| lock_time |") == 1
    assert datasheet.main([str(table), str(sheet), "--config", CONFIG, "--run", "run 2"]) == 0
    assert sheet.read_text().count("| lock_time |") == 1


def test_sheet_without_markers_fails(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text("# Sheet\n")
    table = tmp_path / "table.md"
    table.write_text(table_text())
    assert datasheet.main([str(table), str(sheet), "--config", CONFIG, "--run", "run"]) == 1


def test_tuning_table_is_read_in_volts_and_megahertz():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
    import plot_tuning
    text = ("  .TUNE_UV({32'd0, 32'd250000, 32'd850000}), \\\n"
            "  .TUNE_HZ({32'd20608044, 32'd25938119, 32'd165309581})\n")
    vctrl, frequency = plot_tuning.tuning_table(text)
    assert vctrl == [0.0, 0.25, 0.85]
    assert frequency == pytest.approx([20.608044, 25.938119, 165.309581])
    with pytest.raises(ValueError):
        plot_tuning.tuning_table(text.replace(", 32'd850000", ""))
    with pytest.raises(ValueError):
        plot_tuning.tuning_table(".TUNE_UV({32'd0, 32'd1})")
