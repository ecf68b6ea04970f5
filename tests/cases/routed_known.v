// Hand-written routed netlist for the netlist2spice known-answer test: port
// buffers, a clock gate and its tree, a hold buffer, a tie cell, an escaped
// bus bit and instance, an assign alias, open outputs and physical cells.
module trim_pair (CLK,
    EN,
    LOAD,
    RST_N,
    CODE,
    SEL);
 input CLK;
 input EN;
 input LOAD;
 input RST_N;
 input [1:0] CODE;
 output [1:0] SEL;

 wire clock;
 wire clknet_0_clock;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire \next[1] ;
 wire _0_;
 wire _1_;
 wire _2_;

 sky130_fd_sc_hd__and2_1 clock_gate (.A(CLK),
    .B(EN),
    .X(clock));
 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clock (.A(clock),
    .X(clknet_0_clock));
 sky130_fd_sc_hd__inv_2 clkload0 (.A(clknet_0_clock));
 sky130_fd_sc_hd__buf_2 input1 (.A(LOAD),
    .X(net1));
 sky130_fd_sc_hd__buf_2 input2 (.A(RST_N),
    .X(net2));
 sky130_fd_sc_hd__buf_2 input3 (.A(CODE[0]),
    .X(net3));
 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(CODE[1]),
    .X(net4));
 sky130_fd_sc_hd__conb_1 tie (.LO(_2_));
 sky130_fd_sc_hd__mux2_1 _3_ (.A0(net5),
    .A1(net3),
    .S(net1),
    .X(_0_));
 sky130_fd_sc_hd__mux2_1 \mux[1]  (.A0(_1_),
    .A1(net4),
    .S(_2_),
    .X(\next[1] ));
 sky130_fd_sc_hd__dfrtp_1 \SEL[0]$_DFFE_PN0P_  (.CLK(clknet_0_clock),
    .D(_0_),
    .RESET_B(net2),
    .Q(net5));
 sky130_fd_sc_hd__dfrbp_1 \SEL[1]$_DFFE_PN0P_  (.CLK(clknet_0_clock),
    .D(\next[1] ),
    .RESET_B(net2),
    .Q(net6),
    .Q_N());
 sky130_fd_sc_hd__buf_2 output4 (.A(net5),
    .X(SEL[0]));
 sky130_fd_sc_hd__buf_2 output5 (.A(net6),
    .X(net7));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__decap_3 PHY_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_2 ();
 assign SEL[1] = net7;
 assign _1_ = net6;
endmodule
