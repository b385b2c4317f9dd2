`timescale 1ns / 1ps

module boclin_tune_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       wr;
  logic [4:0] wdata;
  logic [4:0] code;

  boclin_tune dut (.clk, .rst_n, .wr, .wdata, .code);

  // x or z bits of code, summed over the samples
  int unknown_outputs = 0;
  int samples = 0;

  task automatic sample(input string where);
    samples++;
    for (int index = 0; index < 5; index++)
      if ($isunknown(code[index]))
        unknown_outputs++;
    if ($isunknown(code))
      $display("%0t ps, %s: code %b", $realtime, where, code);
  endtask

  // samples from just after the reset edge to 1 ns before the next rising clk edge
  task automatic sample_window(input string where);
    #0.01 sample(where);
    #1 sample(where);
    #3 sample(where);
    #5 sample(where);
  endtask

  task automatic clock_cycle;
    #1 clk = 1'b1;
    #10 clk = 1'b0;
    #9;
  endtask

  initial begin
    // host still in its own reset, clk held low, wr and wdata unknown
    #2 rst_n = 1'b0;
    sample_window("power-up reset, wr and wdata unknown");

    repeat (3) begin
      clock_cycle();
      sample("clk running under reset, wr and wdata unknown");
    end

    // host out of reset, code 19 written
    wr = 1'b0;
    wdata = 5'd19;
    #2 rst_n = 1'b1;
    clock_cycle();
    wr = 1'b1;
    clock_cycle();
    wr = 1'b0;
    clock_cycle();

    // reset with a write pending and clk held low
    wr = 1'b1;
    wdata = 5'd21;
    #2 rst_n = 1'b0;
    sample_window("reset with a write pending");

    $display("%0d samples of code", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
