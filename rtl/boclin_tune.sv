module boclin_tune (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wr,
  input  logic [4:0] wdata,
  input  logic       cal,
  input  logic       pd,
  input  logic       decision,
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

  // requests
  wire cal_rise = cal & ~cal_last;
  wire start = cal_rise | (pending & loop_pd & ~wr);

  // bit under test, the lowest one set in trial, and the result with its decision merged
  wire [4:0] probe = trial & (~trial + 5'd1);
  wire [4:0] kept = decision ? trial : trial & ~probe;
  wire load = sample & probe[0] & ~wr & ~cal_rise;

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

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      loop_pd <= 1'b1;
      ramp_reset <= 1'b1;
      sample <= 1'b0;
      trial <= '0;
      count <= '0;
    end else if (start) begin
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
