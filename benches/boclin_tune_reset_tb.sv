`timescale 1ns / 1ps

module boclin_tune_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       wr;
  logic [4:0] wdata;
  logic       cal;
  logic       pd;
  logic       decision;
  logic       ref_ok;
  logic [4:0] code;
  logic [4:0] code_out;
  logic       cal_done;
  logic [4:0] trial;
  logic       ramp_reset;
  logic       sample;
  logic       loop_pd;

  boclin_tune dut (.clk, .rst_n, .wr, .wdata, .cal, .pd, .decision, .ref_ok, .code, .code_out, .cal_done,
                   .trial, .ramp_reset, .sample, .loop_pd);

  // x or z output bits, summed over the samples
  int unknown_outputs = 0;
  int samples = 0;

  task automatic sample_outputs(input string where);
    logic [18:0] outputs;
    outputs = {code, code_out, cal_done, trial, ramp_reset, sample, loop_pd};
    samples++;
    for (int index = 0; index < 19; index++)
      if ($isunknown(outputs[index]))
        unknown_outputs++;
    if ($isunknown(outputs))
      $display("%0t ps, %s: code %b code_out %b cal_done %b trial %b ramp_reset %b sample %b loop_pd %b", $realtime,
               where, code, code_out, cal_done, trial, ramp_reset, sample, loop_pd);
  endtask

  // samples from just after the reset edge to 1 ns before the next rising clk edge
  task automatic sample_window(input string where);
    #0.01 sample_outputs(where);
    #1 sample_outputs(where);
    #3 sample_outputs(where);
    #5 sample_outputs(where);
  endtask

  task automatic clock_cycle;
    #1 clk = 1'b1;
    #12.5 clk = 1'b0;
    #11.5;
  endtask

  initial begin
    // host still in its own reset, clk held low, every input unknown
    #2 rst_n = 1'b0;
    sample_window("power-up reset, inputs unknown");

    repeat (3) begin
      clock_cycle();
      sample_outputs("clk running under reset, inputs unknown");
    end

    // host out of reset, code 19 written, then a calibration begun by cal
    wr = 1'b0;
    wdata = 5'd19;
    cal = 1'b0;
    pd = 1'b0;
    decision = 1'b0;
    ref_ok = 1'b1;
    #2 rst_n = 1'b1;
    clock_cycle();
    wr = 1'b1;
    clock_cycle();
    wr = 1'b0;
    cal = 1'b1;
    repeat (90) clock_cycle();

    // reset in the middle of the search, with every input unknown again and clk held low
    wr = 1'bx;
    wdata = 'x;
    cal = 1'bx;
    pd = 1'bx;
    decision = 1'bx;
    ref_ok = 1'bx;
    #2 rst_n = 1'b0;
    sample_window("reset during a search, inputs unknown");

    repeat (3) begin
      clock_cycle();
      sample_outputs("clk running under reset, inputs unknown");
    end

    $display("%0d samples of 19 outputs", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
