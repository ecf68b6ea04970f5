`timescale 1ns / 100ps

// Reset test of the trim register: SEL bits at x or z
module akb_trim_reset_tb;

  logic        clock;
  logic        reset_n;
  logic        load;
  logic [3:0]  code;
  wire  [15:0] sel;

  int unknown_checks = 0;
  int unknowns = 0;

  akb_trim dut (
    .CLK   (clock),
    .RST_N (reset_n),
    .EN    (1'b1),
    .LOAD  (load),
    .CODE  (code),
    .SEL   (sel)
  );

  task automatic check(string label);
    for (int index = 0; index < 16; index++) begin
      unknown_checks++;
      if ($isunknown(sel[index])) begin
        unknowns++;
        $display("UNKNOWN at %0t: %s: SEL[%0d] is %b", $realtime, label, index, sel[index]);
      end
    end
  endtask

  // One 20 ns period with the inputs set on the falling edge
  task automatic cycle(input logic load_value, input logic [3:0] code_value, input string label);
    load = load_value;
    code = code_value;
    #8 check({label, ", before the edge"});
    #2 clock = 1'b1;
    #5 check({label, ", after the edge"});
    #5 clock = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Power-on. CLK, LOAD and CODE stay unknown for 40 ns, as from a
    // controller not yet configured, so only the reset holds the register.
    // The nonblocking assignment makes the x to 0 step of RST_N come after
    // every process has started waiting on it.
    reset_n <= 1'b0;
    for (int step = 0; step < 10; step++)
      #4 check("power-on, inputs unknown");

    // reset held, clock running with LOAD high
    clock = 1'b0;
    load = 1'b1;
    code = 4'd2;
    cycle(1'b1, 4'd2, "reset held");
    cycle(1'b1, 4'd13, "reset held");
    load = 1'b0;
    #5 reset_n = 1'b1;
    #5 check("reset released");
    #10;

    // loads
    cycle(1'b0, 4'd6, "edge with LOAD low");
    cycle(1'b1, 4'd3, "load 3");
    cycle(1'b1, 4'd15, "load 15");
    cycle(1'b1, 4'd0, "load 0");
    cycle(1'b0, 4'd9, "edge with LOAD low");
    #100 check("clock stopped");

    // reset again, then a load
    reset_n = 1'b0;
    #5 check("reset asserted after loads");
    #5 reset_n = 1'b1;
    #10;
    cycle(1'b1, 4'd8, "load 8");
    cycle(1'b1, 4'd1, "load 1");

    if (unknown_checks == 0) begin
      unknowns++;
      $display("FAIL: no checks ran");
    end
    $display("unknown_checks = %0d", unknown_checks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
