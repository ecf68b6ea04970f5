`timescale 1ns / 100ps

// Self-checking testbench of the trim register
module akb_trim_tb;

  localparam int RESET_CODE = 8;
  localparam int REPORT_LIMIT = 20;
  localparam int RANDOM_CYCLES = 4000;

  logic        clock = 1'b0;
  logic        reset_n;
  logic        enable = 1'b1;
  logic        load = 1'b0;
  logic [3:0]  code = 4'd0;
  wire  [15:0] sel;

  int expected_code = -1;
  bit armed = 1'b0;
  int value_checks = 0;
  int onehot_checks = 0;
  int failures = 0;
  int seed = 1729;
  bit monitor_on = 1'b0;

  akb_trim dut (
    .CLK   (clock),
    .RST_N (reset_n),
    .EN    (enable),
    .LOAD  (load),
    .CODE  (code),
    .SEL   (sel)
  );

  // Reference model. The stimulus tasks below set the expected code
  // themselves, so the model follows the transactions, not the RTL's always
  // block.

  function automatic logic [15:0] decode(int value);
    logic [15:0] result;
    for (int index = 0; index < 16; index++)
      result[index] = (index == value);
    return result;
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("FAIL at %0t: %s", $realtime, message);
  endtask

  task automatic check(string label);
    logic [15:0] wanted;
    wanted = decode(expected_code);
    value_checks++;
    if (sel !== wanted)
      fail($sformatf("%s: SEL %b, expected %b (code %0d)", label, sel, wanted, expected_code));
  endtask

  // stimulus, each step updating the model

  task automatic assert_reset();
    reset_n = 1'b0;
    expected_code = RESET_CODE;
    armed = 1'b0;
  endtask

  task automatic release_reset();
    reset_n = 1'b1;
  endtask

  // The first edge after reset arms the register and loads nothing
  task automatic register_edge();
    if (reset_n === 1'b1) begin
      if (armed && load === 1'b1)
        expected_code = code;
      armed = 1'b1;
    end
  endtask

  // CLK reaches the register only with EN high, and EN rising with CLK high
  // is an edge as well
  task automatic clock_rise();
    if (enable === 1'b1)
      register_edge();
    clock = 1'b1;
  endtask

  task automatic enable_rise();
    if (clock === 1'b1)
      register_edge();
    enable = 1'b1;
  endtask

  // One 20 ns period (50 MHz), inputs changing with the falling edge. Every
  // change falls on a whole nanosecond and the kit's gate models delay a flop
  // by 1 ns, so a check is kept at least 2 ns after the last change.
  task automatic cycle(input logic load_value, input logic [3:0] code_value, input string label);
    load = load_value;
    code = code_value;
    #8 check({label, ", before the edge"});
    #2 clock_rise();
    #5 check({label, ", after the edge"});
    #5 clock = 1'b0;
  endtask

  function automatic logic [3:0] random_code();
    return 4'($random(seed));
  endfunction

  function automatic logic [3:0] other_code(int avoid);
    logic [3:0] value;
    value = 4'(avoid + 1 + ($unsigned($random(seed)) % 15));
    return value;
  endfunction

  // One-hot between events: sampled half a nanosecond off the stimulus grid
  // so that no sample races a flop.
  initial begin
    #0.5;
    forever begin
      if (monitor_on) begin
        onehot_checks++;
        if ($isunknown(sel) || $countones(sel) != 1)
          fail($sformatf("SEL %b is not one-hot", sel));
      end
      #1;
    end
  end

  // directed and random cases

  // The nonblocking assignment makes the x to 0 step of RST_N come after
  // every process has started waiting on it.
  task automatic power_on_reset();
    reset_n <= 1'b0;
    expected_code = RESET_CODE;
    armed = 1'b0;
    #4 check("power-on reset");
    monitor_on = 1'b1;
    cycle(1'b1, 4'd3, "edges with LOAD high under reset");
    cycle(1'b1, 4'd12, "edges with LOAD high under reset");
    load = 1'b0;
    #5 release_reset();
    #5 check("reset released");
    #10;
  endtask

  task automatic every_code_from_every_code();
    for (int from = 0; from < 16; from++)
      for (int to = 0; to < 16; to++) begin
        cycle(1'b1, 4'(from), $sformatf("load %0d", from));
        cycle(1'b1, 4'(to), $sformatf("back-to-back load %0d after %0d", to, from));
        cycle(1'b0, random_code(), "LOAD low after a load");
      end
  endtask

  task automatic edges_with_load_low();
    for (int count = 0; count < 64; count++)
      cycle(1'b0, random_code(), "edge with LOAD low");
  endtask

  // LOAD high and CODE moving, with CLK held low and then held high
  task automatic load_without_edge();
    cycle(1'b1, 4'd5, "load 5");
    load = 1'b1;
    for (int step = 0; step < 40; step++) begin
      code = random_code();
      #7 check("LOAD high, CLK stopped low");
    end
    code = 4'd9;
    #8 clock_rise();
    #5 check("load 9, CLK then held high");
    for (int step = 0; step < 40; step++) begin
      code = random_code();
      load = $random(seed);
      #7 check("CLK stopped high");
    end
    load = 1'b0;
    #3 clock = 1'b0;
    #10 check("CLK low again");
  endtask

  // Reset falling 4 ns ahead of an edge that has LOAD high: the edge must
  // not load, and the reset code must stay after release.
  task automatic reset_before_edge(int value);
    load = 1'b1;
    code = 4'(value);
    #6 assert_reset();
    #2 check("reset 4 ns before a loading edge");
    #2 clock_rise();
    #5 check("edge under reset");
    #5 clock = 1'b0;
    cycle(1'b1, other_code(value), "LOAD high, reset held");
    load = 1'b0;
    #5 release_reset();
    #5 check("reset released with LOAD low");
    #10;
    cycle(1'b0, 4'(value), "edge with LOAD low after reset");
    cycle(1'b1, 4'(value), "load after reset");
  endtask

  // Reset falling 3 ns after a loading edge, released with LOAD still high:
  // the next edge only arms, and the one after loads again.
  task automatic reset_after_edge(int value);
    load = 1'b1;
    code = 4'(value);
    #8 check("before a loading edge");
    #2 clock_rise();
    #3 assert_reset();
    #3 check("reset 3 ns after a loading edge");
    #4 clock = 1'b0;
    #5 release_reset();
    #4 check("reset released with LOAD high");
    #1 clock_rise();
    #5 check("first edge after release, LOAD high");
    #5 clock = 1'b0;
    cycle(1'b1, 4'(value), "second edge after release loads");
  endtask

  // A short reset pulse with the clock stopped and LOAD high
  task automatic reset_pulse_stopped_clock(int value);
    cycle(1'b1, 4'(value), "load before a reset pulse");
    load = 1'b1;
    code = other_code(value);
    #4 assert_reset();
    #2 release_reset();
    #4 check("reset pulse, clock stopped");
    #200 check("clock still stopped after the pulse");
    load = 1'b0;
    #10;
  endtask

  // The clock stops once the code is loaded
  task automatic stopped_clock(int value);
    cycle(1'b1, 4'(value), "last load before the clock stops");
    for (int step = 0; step < 40; step++) begin
      load = $random(seed);
      code = random_code();
      #125 check("clock stopped after a load");
    end
    load = 1'b0;
    #10;
  endtask

  // EN low stops the clock: CLK runs on with LOAD toggling and CODE moving,
  // and SEL keeps its code. LOAD is low around both EN edges, which come with
  // CLK low or, when clock_high is set, with CLK high.
  task automatic enable_low(int value, bit clock_high);
    cycle(1'b1, 4'(value), "load before EN falls");
    load = 1'b0;
    #4;
    if (!clock_high)
      enable = 1'b0;
    #6 clock_rise();
    #4;
    if (clock_high)
      enable = 1'b0;
    #2 check("EN fallen, LOAD low");
    #4 clock = 1'b0;

    for (int count = 0; count < 24; count++)
      cycle(1'(count % 3 != 2), other_code(value), "EN low, CLK and LOAD running");

    load = 1'b0;
    code = other_code(value);
    #4;
    if (!clock_high)
      enable_rise();
    #6 clock_rise();
    #4;
    if (clock_high)
      enable_rise();
    #2 check("EN risen, LOAD low");
    #4 clock = 1'b0;
    cycle(1'b1, other_code(value), "first load after EN rises");
    cycle(1'b0, random_code(), "edge with LOAD low after EN rises");
  endtask

  // Random LOAD and CODE every cycle; one cycle in 32 also has a reset pulse
  // placed clear of the rising edge (10 ns) and of the checks (8 and 17 ns).
  task automatic random_cycles();
    int assert_at;
    int release_at;
    for (int count = 0; count < RANDOM_CYCLES; count++) begin
      load = $random(seed);
      code = random_code();
      assert_at = -1;
      release_at = -1;
      if (($unsigned($random(seed)) % 32) == 0) begin
        if ($random(seed) & 1) begin
          assert_at = 1 + ($unsigned($random(seed)) % 4);
          release_at = assert_at + 1 + ($unsigned($random(seed)) % (6 - assert_at));
        end else begin
          assert_at = 11 + ($unsigned($random(seed)) % 3);
          release_at = assert_at + 1 + ($unsigned($random(seed)) % (15 - assert_at));
        end
      end
      for (int step = 0; step < 20; step++) begin
        if (step == assert_at)
          assert_reset();
        if (step == release_at)
          release_reset();
        if (step == 8)
          check("random, before the edge");
        if (step == 10)
          clock_rise();
        if (step == 17)
          check("random, after the edge");
        #1;
      end
      clock = 1'b0;
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    power_on_reset();
    every_code_from_every_code();
    edges_with_load_low();
    load_without_edge();
    for (int value = 0; value < 16; value++) begin
      reset_before_edge(value);
      reset_after_edge(value);
      reset_pulse_stopped_clock(value);
    end
    for (int value = 0; value < 16; value++)
      stopped_clock(value);
    for (int value = 0; value < 16; value++)
      enable_low(value, value[0]);
    random_cycles();
    stopped_clock(11);

    if (value_checks == 0 || onehot_checks == 0)
      fail("no checks ran");
    $display("value_checks = %0d", value_checks);
    $display("onehot_checks = %0d", onehot_checks);
    $display("checks = %0d", value_checks + onehot_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
