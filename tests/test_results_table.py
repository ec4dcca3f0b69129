import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402

CONFIGURATION = '''include = "x"

[[spec]]
name = "reach_600"
figure = "vco.vctrl_600_v"
min = 0.3
max = 0.9
unit = "V"

[[bench]]
name = "loop"

[[spec]]
name = "lock"
figure = "loop.locked_cycles"
min = 50

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 12
unit = "ps"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 9
stretch = true
'''


def write_run(folder, verdicts, values):
    (folder / "spec").mkdir(parents=True)
    items = [{"name": name, "status": status, "text": ""} for name, status in verdicts.items()]
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    lines = ["row,where,value,unit"] + [f"{row},{where},{value}," for row, where, value in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_rows_keep_their_limits_and_order():
    rows = results_table.rows([CONFIGURATION])
    assert [row["name"] for row in rows] == ["reach_600", "lock", "jitter", "jitter_stretch"]
    assert [results_table.limit(row) for row in rows] == ["0.3 to 0.9 V", "at least 50", "at most 12 ps", "at most 9"]
    assert [results_table.source(row) for row in rows] == ["extraction", "settling run", "model", "model"]


def test_status_follows_the_verdict_and_the_pending_list():
    rows = {row["name"]: row for row in results_table.rows([CONFIGURATION])}
    pending = "tapro:spec:jitter   the reason\ntapro:spec:lock_typical   another\n"
    verdicts = {"reach_600": "pass", "lock": "fail", "jitter": "fail", "jitter_stretch": "fail"}
    assert results_table.status(rows["reach_600"], verdicts, pending) == "met"
    assert results_table.status(rows["lock"], verdicts, pending) == "missed"
    assert results_table.status(rows["jitter"], verdicts, pending) == "missed, listed"
    assert results_table.status(rows["jitter_stretch"], verdicts, pending, ["8.5", "9.5"]) == "stretch, missed"
    assert results_table.status(rows["jitter_stretch"], verdicts, pending, ["9.5", "8.5"]) == "stretch, missed"
    assert results_table.status(rows["jitter_stretch"], verdicts, pending, ["8.5"]) == "stretch, met"
    assert results_table.status(rows["jitter_stretch"], verdicts, pending) == "stretch, not measured"
    assert results_table.status(rows["lock"], {}, pending) == "not run"


def test_table_of_a_run(tmp_path, capsys):
    write_run(tmp_path / "run", {"reach_600": "pass", "lock": "pass", "jitter": "fail", "jitter_stretch": "fail"},
              [("reach_600", "tt", "0.61"), ("reach_600", "ff", "0.55"), ("lock", "ss", "75")])
    (tmp_path / "pending").write_text("tapro:spec:jitter   the reason\n")
    (tmp_path / "config.toml").write_text(CONFIGURATION)
    results_table.main(tmp_path / "run", tmp_path / "pending", tmp_path / "config.toml")
    lines = capsys.readouterr().out.splitlines()
    assert lines[2] == "| reach_600 | 0.3 to 0.9 V | 0.61 |  | 0.55 | extraction | met |"
    assert lines[3] == "| lock | at least 50 |  | 75 |  | settling run | met |"
    assert lines[4] == "| jitter | at most 12 ps |  |  |  | model | missed, listed |"


def test_a_run_without_its_report_or_a_row_without_a_figure_fails(tmp_path):
    (tmp_path / "pending").write_text("")
    (tmp_path / "config.toml").write_text(CONFIGURATION)
    with pytest.raises(FileNotFoundError):
        results_table.main(tmp_path / "absent", tmp_path / "pending", tmp_path / "config.toml")
    with pytest.raises(ValueError):
        results_table.rows(['[[spec]]\nname = "orphan"\nmax = 1\n'])
