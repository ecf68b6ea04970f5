// Trim register of akabiastree. LOAD, sampled on a rising CLK edge, loads
// CODE into a one-hot register whose bits drive the tap switches of the
// resistor string directly, so every tap changes on the same edge. RST_N is
// asynchronous and sets the reset code, the untrimmed resistance. The first
// rising edge after RST_N rises only arms the register, so a release that
// races an edge with LOAD high cannot leave some bits loaded and others reset.
module akb_trim (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        LOAD,
  input  logic [3:0]  CODE,
  output logic [15:0] SEL
);

  localparam logic [3:0] RESET_CODE = 4'd8;

  logic armed;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      armed <= 1'b0;
      SEL <= 16'b1 << RESET_CODE;
    end else begin
      armed <= 1'b1;
      if (LOAD && armed)
        SEL <= 16'b1 << CODE;
    end
  end

endmodule
