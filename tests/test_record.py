import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import record  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_figures_and_rows_are_read():
    with open(os.path.join(CASES, "record_bias.log")) as handle:
        figures, rows = record.parse_log(handle.read())
    assert ("bias_startup", "slow_bcs", "t90_ns", "2000") in figures
    assert ("bias_startup", "fast_wcs", "vdd_release_v", "0.6989") in figures
    assert len(figures) == 7
    assert rows == ["row bias_startup, missed on the schematic: 2000 ns (at most 300) at slow_bcs; "
                    "2 values from 0 to 2000, 1 outside"]


def test_record_keeps_a_miss(tmp_path):
    output = tmp_path / "out.md"
    assert record.main(["--title", "Crossings", "--command", "make crossings", CASES, str(output),
                        "record_bias"]) == 0
    text = output.read_text()
    assert "| slow_bcs | t90_ns | 2000 |" in text
    assert "missed on the schematic" in text


def test_bench_with_no_figure_keeps_its_log_tail(tmp_path):
    (tmp_path / "broken.log").write_text("loading\nbroken: ngspice exited with 1\n")
    output = tmp_path / "out.md"
    assert record.main(["--title", "T", "--command", "c", str(tmp_path), str(output), "broken"]) == 0
    assert "printed no figure" in output.read_text()
    assert "ngspice exited with 1" in output.read_text()


def test_missing_log_fails(tmp_path, capsys):
    output = tmp_path / "out.md"
    assert record.main(["--title", "T", "--command", "c", str(tmp_path), str(output), "absent"]) == 1
    assert "no log" in capsys.readouterr().err
    assert not output.exists()
