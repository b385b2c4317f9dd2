module boclin_tune (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wr,
  input  logic [4:0] wdata,
  output logic [4:0] code
);

  localparam logic [4:0] RESET_CODE = 5'd12;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      code <= RESET_CODE;
    else if (wr)
      code <= wdata;

endmodule
