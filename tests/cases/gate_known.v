// Hand-written gate netlist for the gate2spice known-answer test: an escaped
// bus bit, an instance with an escaped name, assign aliases and an open Q_N.
module trim_pair(CLK, RST_N, LOAD, CODE, SEL);
  input CLK;
  wire CLK;
  input RST_N;
  input LOAD;
  input [1:0] CODE;
  output [1:0] SEL;
  wire [1:0] SEL;
  wire \next[1] ;
  wire \sel.alias ;
  wire _0_;
  wire _1_;
  sky130_fd_sc_hd__mux2_1 _2_ (
    .A0(SEL[0]),
    .A1(CODE[0]),
    .S(LOAD),
    .X(_0_)
  );
  sky130_fd_sc_hd__mux2_1 \mux[1]  (
    .A0(\sel.alias ),
    .A1(CODE[1]),
    .S(LOAD),
    .X(\next[1] )
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(CLK),
    .D(_0_),
    .Q(SEL[0]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrbp_1 \reg[1]  (
    .CLK(CLK),
    .D(\next[1] ),
    .Q(_1_),
    .Q_N(),
    .RESET_B(RST_N)
  );
  assign SEL[1] = _1_;
  assign \sel.alias  = SEL[1];
endmodule
