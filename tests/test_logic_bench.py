from pathlib import Path

import pytest

from benches import logic_bench

CASES = Path(__file__).parent / "cases"
RTL = (logic_bench.ROOT / "rtl" / "boclin_tune.sv").read_text()

UNRESET = """module boclin_tune (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wr,
  input  logic [4:0] wdata,
  input  logic       cal,
  input  logic       pd,
  input  logic       decision,
  input  logic       ref_ok,
  output logic [4:0] code,
  output logic [4:0] code_out,
  output logic       cal_done,
  output logic [4:0] trial,
  output logic       ramp_reset,
  output logic       sample,
  output logic       loop_pd
);
  always_ff @(posedge clk)
    if (wr) begin
      code <= wdata;
      cal_done <= 1'b1;
    end
  assign code_out = code;
  always_ff @(posedge clk) begin
    trial <= '0;
    ramp_reset <= 1'b1;
    sample <= 1'b0;
    loop_pd <= 1'b1;
  end
endmodule
"""


def test_count_is_read_as_printed():
    assert logic_bench.read_figure("failures = 3\n", "failures") == 3
    assert logic_bench.read_figure("14 samples of 19 outputs\nunknown_outputs = 40\n", "unknown_outputs") == 40


def test_missing_line_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure("16694 cycles, 62 calibrations loaded, 117 writes\n", "failures")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure("", "failures")


@pytest.mark.parametrize("line", ["failures = -3", "failures = three", "failures = 3.5", "failures =",
                                  "failures=0", "failures = 0 1", "failures = x"])
def test_garbled_line_fails(line):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure(f"16694 cycles\n{line}\n", "failures")


def test_figure_printed_twice_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure("failures = 0\nfailures = 0\n", "failures")


def fake_runs(monkeypatch, logs):
    monkeypatch.setattr(logic_bench, "run_bench", lambda bench, rtl, out: (CASES / logs[bench.stem]).read_text())


def test_each_bench_gives_its_own_figure(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, {"boclin_tune_tb": "logic_tune.log", "boclin_tune_reset_tb": "logic_reset.log"})
    assert logic_bench.main(["--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "failures = 144\nunknown_outputs = 7\n"


def test_figures_from_the_wrong_bench_fail(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, {"boclin_tune_tb": "logic_reset.log", "boclin_tune_reset_tb": "logic_tune.log"})
    assert logic_bench.main(["--out", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# Icarus runs
def run(tmp_path, capsys, rtl_text):
    rtl = tmp_path / "boclin_tune.sv"
    rtl.write_text(rtl_text)
    status = logic_bench.main(["--out", str(tmp_path / "out"), "--rtl", str(rtl)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, {name: int(value) for name, value in figures.items()}


def test_register_passes(tmp_path, capsys):
    assert run(tmp_path, capsys, RTL) == (0, {"failures": 0, "unknown_outputs": 0})


def test_reversed_reset_code_fails(tmp_path, capsys):
    assert "5'd12;" in RTL
    status, figures = run(tmp_path, capsys, RTL.replace("5'd12;", "5'b00110;"))
    assert status == 0
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


def test_short_window_fails(tmp_path, capsys):
    assert "WINDOW = 8;" in RTL
    status, figures = run(tmp_path, capsys, RTL.replace("WINDOW = 8;", "WINDOW = 7;"))
    assert status == 0
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


@pytest.mark.parametrize("old, new", [(" & ref_valid & ", " & "),
                                      ("ref_valid <= ref_sampled;", "ref_valid <= ref_ok;")])
def test_register_that_misreads_the_reference_fails(tmp_path, capsys, old, new):
    assert old in RTL
    status, figures = run(tmp_path, capsys, RTL.replace(old, new))
    assert status == 0
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


def test_register_without_reset_fails(tmp_path, capsys):
    status, figures = run(tmp_path, capsys, UNRESET)
    assert status == 0
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] > 0


def test_compile_error_fails(tmp_path, capsys):
    assert run(tmp_path, capsys, RTL.replace("endmodule", "")) == (1, {})


def test_missing_simulator_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run(tmp_path, capsys, RTL) == (1, {})
