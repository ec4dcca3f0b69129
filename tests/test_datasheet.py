import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from datasheet import corner_figures, figure_table, figures  # noqa: E402


def test_figures_are_read_from_every_log(tmp_path):
    (tmp_path / "run.log").write_text("tp                  =  7.0e-11 targ=  1.1e-09\nf06_mhz_b0 = 410.5\n")
    (tmp_path / "post.log").write_text("vctrl_600_v = 0.5878\nspur_dbc = -63.67\nnote = not a number\n")
    assert figures(tmp_path) == {"f06_mhz_b0": 410.5, "vctrl_600_v": 0.5878, "spur_dbc": -63.67}


def test_a_run_with_no_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures(tmp_path)


def test_a_bench_with_no_corner_folder_fails(tmp_path):
    (tmp_path / "pump" / "xx").mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        corner_figures(tmp_path, "pump")


def test_figures_keep_their_corners(tmp_path):
    for corner, value in (("tt", 1.5), ("ff", 2.5)):
        (tmp_path / "pump" / corner).mkdir(parents=True)
        (tmp_path / "pump" / corner / "post.log").write_text(f"slope_up = {value}\n")
    runs = corner_figures(tmp_path, "pump")
    assert runs == {"tt": {"slope_up": 1.5}, "ff": {"slope_up": 2.5}}
    assert figure_table(runs).splitlines()[2] == "| slope_up | 1.5 | 2.5 |"


def test_the_drawn_block_rows_are_read_and_an_empty_run_fails(tmp_path):
    from datasheet import drawn_section
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                  "extracted_reach_600,tt,0.6742,V,layout\n"
                                                  "extracted_reach_600,ss,0.6156,V,layout\n")
    text = "\n".join(drawn_section(tmp_path))
    assert "| extracted_reach_600 | tt | 0.6742 | V |" in text
    assert "| extracted_reach_600 | ss | 0.6156 | V |" in text
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        drawn_section(tmp_path)
    with pytest.raises(FileNotFoundError):
        drawn_section(tmp_path / "missing")
