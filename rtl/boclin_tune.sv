module boclin_tune (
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

  localparam logic [4:0] RESET_CODE = 5'd12;
  localparam int STARTUP = 80;
  localparam int WINDOW = 8;

  logic       cal_last;
  logic       pending;
  logic [6:0] count;
  logic       ref_sampled;
  logic       ref_valid;

  // requests
  wire cal_rise = cal & ~cal_last;
  wire start = cal_rise | (pending & loop_pd & ~wr);

  // a running calibration with no valid reference goes back to its start-up count, so a search runs
  // after 80 periods of valid reference and a load follows only a search that had it throughout
  wire restart = start | (~loop_pd & ~wr & ~ref_valid);

  // bit under test, the lowest one set in trial, and the result with its decision merged
  wire [4:0] probe = trial & (~trial + 5'd1);
  wire [4:0] kept = decision ? trial : trial & ~probe;
  wire load = sample & probe[0] & ref_valid & ~wr & ~cal_rise;

  // code register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= RESET_CODE;
      cal_done <= 1'b0;
      pending <= 1'b1;
      cal_last <= 1'b0;
    end else begin
      cal_last <= cal;
      if (cal_rise) begin
        pending <= 1'b1;
        cal_done <= 1'b0;
      end else if (wr || load) begin
        pending <= 1'b0;
        cal_done <= 1'b1;
      end
      if (wr)
        code <= wdata;
      else if (load)
        code <= kept;
    end

  assign code_out = code;

  // sequencer, held idle by reset and by pd with the clock stopped or running
  wire run_n = rst_n & ~pd;

  // reference check from the loop's detector through two flops. The second takes the falling edge,
  // so that each rising edge sees the reference as the edge before it found it, the latch's own edge
  // included. Half a period is ample for the first flop to resolve at 40 MHz.
  always_ff @(posedge clk or negedge run_n)
    if (!run_n)
      ref_sampled <= 1'b0;
    else
      ref_sampled <= ref_ok;

  // no reset of its own, since a release of rst_n or pd would meet its falling edge with no time to
  // recover. It follows the first flop's reset at its next edge, and until then the sequencer is
  // idle and ignores it.
  always_ff @(negedge clk)
    ref_valid <= ref_sampled;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      loop_pd <= 1'b1;
      ramp_reset <= 1'b1;
      sample <= 1'b0;
      trial <= '0;
      count <= '0;
    end else if (restart) begin
      loop_pd <= 1'b0;
      ramp_reset <= 1'b1;
      sample <= 1'b0;
      trial <= 5'b10000;
      count <= 7'(STARTUP - 1);
    end else if (wr || loop_pd) begin
      loop_pd <= 1'b1;
      ramp_reset <= 1'b1;
      sample <= 1'b0;
      trial <= '0;
      count <= '0;
    end else if (sample) begin
      // decision edge, then one reset period with the next bit set
      sample <= 1'b0;
      ramp_reset <= 1'b1;
      loop_pd <= probe[0];
      trial <= probe[0] ? 5'b00000 : kept | (probe >> 1);
    end else if (count != '0)
      count <= count - 7'd1;
    else if (ramp_reset) begin
      ramp_reset <= 1'b0;
      count <= 7'(WINDOW - 1);
    end else
      sample <= 1'b1;

endmodule
