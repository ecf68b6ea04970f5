// Trim register of akabiastree. LOAD, sampled on a rising CLK edge, loads
// CODE into a one-hot register whose bits drive the tap switches of the
// resistor string directly, so every tap changes on the same edge. RST_N is
// asynchronous and sets the reset code, the untrimmed resistance.
module akb_trim (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        LOAD,
  input  logic [3:0]  CODE,
  output logic [15:0] SEL
);

  localparam logic [3:0] RESET_CODE = 4'd8;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      SEL <= 16'b1 << RESET_CODE;
    else if (LOAD)
      SEL <= 16'b1 << CODE;
  end

endmodule
