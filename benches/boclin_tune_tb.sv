`timescale 1ns / 1ps

module boclin_tune_tb;

  localparam logic [4:0] RESET_CODE = 5'd12;
  localparam int SEED = 1729;
  localparam int CYCLES = 4000;
  localparam int CYCLE_BOUND = CYCLES + 20;
  localparam int REPORTED = 10;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       wr;
  logic [4:0] wdata;
  logic [4:0] code;

  boclin_tune dut (.clk, .rst_n, .wr, .wdata, .code);

  // 50 MHz register clock, rising edges at 10 ns + k * 20 ns
  always #10 clk = ~clk;

  // reference model
  logic [4:0] expected;

  always @(posedge clk)
    if (rst_n === 1'b1 && wr === 1'b1)
      expected = wdata;

  always @(negedge rst_n)
    expected = RESET_CODE;

  // comparison and coverage
  int failures = 0;
  int samples = 0;
  logic [31:0] codes_seen = '0;
  logic [4:0] rose = '0;
  logic [4:0] fell = '0;
  logic [4:0] last_code;

  task automatic compare(input string where);
    samples++;
    if (code !== expected) begin
      failures++;
      if (failures <= REPORTED)
        $display("%0t ps, %s: code %b, expected %b", $realtime, where, code, expected);
    end
    if (!$isunknown(code)) begin
      codes_seen[code] = 1'b1;
      if (!$isunknown(last_code)) begin
        rose |= code & ~last_code;
        fell |= ~code & last_code;
      end
    end
    last_code = code;
  endtask

  // stimulus
  integer seed = SEED;
  bit resetting = 1'b0;
  int write_cycles = 0;
  int resets = 0;

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  // reset asserted reset_delay ns after a falling clk edge and released 1 to 8 ns after a later
  // one, so the release never meets a rising edge
  real reset_delay;
  int reset_hold;
  event reset_request;

  initial forever begin
    @reset_request;
    resetting = 1'b1;
    resets++;
    #reset_delay rst_n = 1'b0;
    #0.1 compare("after reset edge");
    repeat (reset_hold) @(negedge clk);
    #(1 + draw(8)) rst_n = 1'b1;
    resetting = 1'b0;
  end

  // writes at cycles 100 and 200 meet a reset 0.2 ns before and after their rising edge
  task automatic run(input int cycles);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(negedge clk);
      compare("cycle");
      wr = draw(100) < 60;
      wdata = draw(32);
      if (cycle == 100 || cycle == 200) begin
        wr = 1'b1;
        wdata = ~RESET_CODE;
        reset_delay = cycle == 100 ? 9.8 : 10.2;
        reset_hold = 1;
        ->reset_request;
      end else if (cycle > 200 && !resetting && draw(100) < 2) begin
        // never on the rising edge itself, where register and model would race
        reset_delay = 0.5 * (1 + draw(38));
        if (reset_delay >= 10.0)
          reset_delay += 0.5;
        reset_hold = 1 + draw(3);
        ->reset_request;
      end
      write_cycles += wr;
    end
  endtask

  initial begin
    #3 rst_n = 1'b0;
    #0.1 compare("after power-up reset");
    @(negedge clk);
    wr = 1'b0;
    wdata = '0;
    #4 rst_n = 1'b1;

    run(CYCLES);

    for (int value = 0; value < 32; value++)
      if (!codes_seen[value]) begin
        failures++;
        $display("code %0d never reached", value);
      end
    for (int index = 0; index < 5; index++)
      if (!rose[index] || !fell[index]) begin
        failures++;
        $display("code[%0d] did not toggle both ways", index);
      end

    $display("%0d cycles, %0d write cycles, %0d resets, %0d samples", CYCLES, write_cycles, resets, samples);
    $display("failures = %0d", failures);
    $finish;
  end

  // cycle bound
  initial begin
    repeat (CYCLE_BOUND) @(posedge clk);
    $fatal(1, "no result after %0d cycles", CYCLE_BOUND);
  end

endmodule
