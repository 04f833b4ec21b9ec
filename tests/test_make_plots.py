# =====================================================================
# test_make_plots.py : the datasheet plots' record reader
# =====================================================================
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "docs" / "plots"))
import make_plots  # noqa: E402

HEAD = make_plots.TABLE_HEAD


def write_run(root, corners=make_plots.CORNERS, table=None, drop=None):
    for number, corner in enumerate(corners):
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        figures = {"lsb_ps": 20.0 + number, "ring_lsb_ps": 21.0 + number}
        if drop:
            figures.pop(drop)
        record = {"corner": corner, "figures": figures,
                  "model_widths": [30e-12] * 18, "ring_widths": [31e-12] * 18}
        (folder / "model.json").write_text(json.dumps(record))
        lines = table if table is not None else [HEAD] + [
            f"{s:5d}  30.00  +0.0000  31.00  +0.0000  {0.5 + s / 100 + number:18.3f}" for s in range(18)]
        (folder / "run.log").write_text("\n".join(["model at " + corner] + lines + ["lsb_ps = 20"]) + "\n")


def test_worst_by_state_reads_the_column(tmp_path):
    write_run(tmp_path)
    records = make_plots.find_records(tmp_path)
    worst = make_plots.worst_by_state(records["ss"][1])
    assert len(worst) == 18
    assert worst[0] == pytest.approx(1.5)
    assert worst[17] == pytest.approx(1.67)


def test_plots_are_written(tmp_path):
    write_run(tmp_path / "run")
    assert make_plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "out")]) == 0
    for name in ("state-widths.png", "lsb-corner.png", "ts-error-state.png"):
        assert (tmp_path / "out" / name).stat().st_size > 1000


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path / "run", corners=["tt", "ss", "ff", "sf"])
    assert make_plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "out")]) == 1


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path / "run", drop="ring_lsb_ps")
    assert make_plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "out")]) == 1


GARBLED = [HEAD] + [f"{s:5d}  30.00  +0.0000  31.00  +0.0000  x.xx" for s in range(18)]
SHORT = [HEAD] + [f"{s:5d}  30.00  +0.0000  31.00  +0.0000  0.5" for s in range(17)]


@pytest.mark.parametrize("table", [GARBLED, SHORT], ids=["garbled", "short"])
def test_bad_table_fails(tmp_path, table):
    write_run(tmp_path / "run", table=table)
    records = make_plots.find_records(tmp_path / "run")
    with pytest.raises(make_plots.PlotError):
        make_plots.worst_by_state(records["tt"][1])
