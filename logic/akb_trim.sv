// Trim register of akabiastree. LOAD, sampled on a rising CLK edge, loads
// CODE into a one-hot register whose bits drive the tap switches of the
// resistor string directly, so every tap changes on the same edge. RST_N is
// asynchronous and sets the reset code, the untrimmed resistance. The first
// rising edge after RST_N rises only arms the register, so a release that
// races an edge with LOAD high cannot leave some bits loaded and others reset.
// EN low (power-down) stops the clock at its root in a kit and2 cell with EN
// on B, whose transistor sits next to VGND, so a running CLK then charges only
// the cell's A input and nothing behind it toggles. The cell is instantiated
// so that the flow can neither remap it nor swap its inputs, and the register
// keeps its code while EN is low.
module akb_trim (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        LOAD,
  input  logic [3:0]  CODE,
  output logic [15:0] SEL
);

  localparam logic [3:0] RESET_CODE = 4'd8;

  logic armed;
  logic clock;

  sky130_fd_sc_hd__and2_1 clock_gate (.A(CLK), .B(EN), .X(clock));

  always_ff @(posedge clock or negedge RST_N) begin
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
