import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plot_datasheet  # noqa: E402

FIGURES = ["code", "cutoff_mhz_3"]
PNGS = ["response_corners.png", "model_cutoff_code.png", "model_group_delay.png", "model_iip3_level.png"]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def wrdata(path, columns, rows):
    lines = [" " + "  ".join(["frequency"] + columns)]
    lines += [" " + "  ".join(f"{value:.10e}" for value in row) for row in rows]
    write(path, "\n".join(lines) + "\n")


def records(root):
    """Sign-off and model folders with a first-order 10 MHz response at every corner."""
    frequency = np.logspace(4, 8, 41)
    gain = -10 * np.log10(1 + (frequency / 1e7) ** 2)
    linear = np.linspace(1e4, 2e7, 40)
    for corner in plot_datasheet.CORNERS:
        ac = root / "signoff/spec/filter_ac" / corner
        wrdata(ac / "response.txt", ["response_db"], zip(frequency, gain))
        write(ac / "run.log", "Circuit: filter_ac\ncode = 11\nf3db_mhz = 10.0\n")
        write(root / "signoff/spec/filter_iip3" / corner / "post.log", "iip3_dbv = 30.5\nim3_dbv = -91\ntone_dbv = -10.0015\n")

        model = root / "records/spec"
        cutoffs = "".join(f"cutoff_mhz_{code} = {14 - 0.25 * code:g}\n" for code in range(32))
        write(model / "model_sweep" / corner / "command.log", "code = 16\n" + cutoffs)
        wrdata(model / "model_delay" / corner / "delay.txt", ["gain", "delay_ns"],
               ((f, -1.0, 16 / (1 + (f / 1e7) ** 2)) for f in linear))
        write(model / "model_delay" / corner / "command.log", "code = 16\nf3db_mhz = 10.0\n")
        levels = "".join(f"iip3_dbv_at_minus{level} = {30 - level / 10:g}\n" for level in (25, 20, 15, 10, 5, 0))
        write(model / "model_iip3" / corner / "command.log", levels)


def arguments(root):
    return ["--signoff", str(root / "signoff"), "--records", str(root / "records"), "--out", str(root / "out")]


def test_figure_lines_read_back_exactly(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("Circuit: model_sweep\ncutoff_mhz_31 = 6.65816\ncode = 11\ncutoff_mhz_3 = 12.8002\n")
    assert plot_datasheet.read_figures(path, FIGURES) == {"code": 11.0, "cutoff_mhz_3": 12.8002}
    assert plot_datasheet.read_code(path) == 11


@pytest.mark.parametrize("text", [
    "code = 11\n",
    "code = 11\ncutoff_mhz_3 = 12.8x\n",
    "code = 11\ncutoff_mhz_3 =\n",
    "code = 11\ncutoff_mhz_3 = nan\n",
    "code = 11\ncutoff_mhz_3 = 12.8\ncutoff_mhz_3 = 12.9\n",
])
def test_missing_or_garbled_figure_line_fails(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(plot_datasheet.RecordError):
        plot_datasheet.read_figures(path, FIGURES)


@pytest.mark.parametrize("text", ["code = 32\n", "code = 11.5\n", "code = -1\n"])
def test_code_outside_the_bank_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(plot_datasheet.RecordError):
        plot_datasheet.read_code(path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "response.txt"
    wrdata(path, ["response_db"], [(1e4 * k, -0.1) for k in range(1, 12)])
    frequency, gain = plot_datasheet.read_table(path, ["response_db"])
    assert frequency[1] == 2e4 and gain[0] == -0.1
    with pytest.raises(plot_datasheet.RecordError):
        plot_datasheet.read_table(path, ["delay_ns"])
    path.write_text(path.read_text().replace("-1.0000000000e-01", "nan", 1))
    with pytest.raises(plot_datasheet.RecordError):
        plot_datasheet.read_table(path, ["response_db"])


def test_figures_drawn_from_small_records(tmp_path):
    records(tmp_path)
    (tmp_path / "out").mkdir()
    assert plot_datasheet.main(arguments(tmp_path)) == 0
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == sorted(PNGS)
    for name in PNGS:
        assert (tmp_path / "out" / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_one_missing_record_draws_nothing(tmp_path, capsys):
    records(tmp_path)
    (tmp_path / "out").mkdir()
    (tmp_path / "records/spec/model_iip3/ff_hot/command.log").unlink()
    assert plot_datasheet.main(arguments(tmp_path)) == 1
    assert "model_iip3/ff_hot/command.log" in capsys.readouterr().err
    assert list((tmp_path / "out").iterdir()) == []


def test_run_without_filter_iip3_draws_the_model_alone(tmp_path, capsys):
    records(tmp_path)
    (tmp_path / "out").mkdir()
    shutil.rmtree(tmp_path / "signoff/spec/filter_iip3")
    assert plot_datasheet.main(arguments(tmp_path)) == 0
    assert "IIP3 drawn from the model alone" in capsys.readouterr().err
