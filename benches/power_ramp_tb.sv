`timescale 1ps/1fs

module power_ramp_tb;

  localparam real PERIOD = 50000.0;             // ps
  localparam real HALF_LO = 1e12 / 420e6 / 2;
  localparam real HALF_HI = 1e12 / 440e6 / 2;
  localparam integer STEP_CYCLES = 16;
  localparam real STEP_TIME = STEP_CYCLES * PERIOD;
  localparam real TIME_LIMIT = 1e9;             // 1 ms

  logic reference, car_lo, car_hi, data;
  logic rst_n, enable;
  logic [3:0] target, code;
  logic active, ref_clk, tone;
  real vpa, pout_w, energy_j;

  integer failures = 0;

  reeftx_model core (.reference, .car_lo, .car_hi, .data, .code, .en(active), .vpa, .ref_clk, .tone, .pout_w, .energy_j);

  power_ramp ramp (.clk(ref_clk), .rst_n, .enable, .target, .code, .active);

  // times on the ref_clk grid, which is offset by a real-valued delay
  function automatic logic near(input realtime value, input realtime wanted);
    return value - wanted < 0.5 && wanted - value < 0.5;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
  endtask

  // SOURCES
  // 21 and 22 carrier cycles a reference period, each burst restarted on the reference rise so
  // that rounding never lets the carriers drift off it.
  initial begin
    reference = 0;
    car_lo = 0;
    car_hi = 0;
    data = 0;
    vpa = 0.35;
    forever begin
      #(PERIOD / 2) reference = 1;
      #(PERIOD / 2) reference = 0;
    end
  end

  always @(posedge reference) begin : low_carrier
    realtime start;
    start = $realtime;
    for (int half = 0; half < 42; half++) begin
      car_lo = !half[0];
      if (half < 41) #(start + (half + 1) * HALF_LO - $realtime);
    end
  end

  always @(posedge reference) begin : high_carrier
    realtime start;
    start = $realtime;
    for (int half = 0; half < 44; half++) begin
      car_hi = !half[0];
      if (half < 43) #(start + (half + 1) * HALF_HI - $realtime);
    end
  end

  always @(posedge reference) #(PERIOD / 4) data = !data;

  // CHECKER
  // The code moves one step toward the goal (target while enabled, else 0) on the 16th
  // edge in a row that finds it away from the goal, counted from the last step, and active
  // follows enable or a non-zero code one edge later.
  integer cycle = 0;
  integer since_step = 0;
  integer steps = 0;
  integer last_step_cycle = 0;
  realtime last_edge = -1.0;
  realtime last_step = 0.0;
  realtime zero_time = -1.0;
  realtime active_fall = -1.0;
  realtime active_rise = -1.0;
  logic moving = 0;

  always @(posedge ref_clk) begin : rules
    logic [3:0] previous, goal, expected;
    logic active_expected;
    cycle++;
    last_edge = $realtime;
    previous = code;
    goal = enable ? target : 4'd0;
    active_expected = enable || code != 4'd0;
    #1;
    if (rst_n !== 1'b1) begin
      since_step = 0;
      moving = 0;
      if (code !== 4'd0 || active !== 1'b0) fail($sformatf("code %b, active %b in reset", code, active));
    end else if ($isunknown(previous) || $isunknown(goal) || $isunknown(code) || $isunknown(active)) begin
      fail($sformatf("unknown at an edge: code %b, goal %b, active %b", code, goal, active));
    end else begin
      expected = previous;
      if (previous != goal) begin
        since_step++;
        if (since_step == STEP_CYCLES) begin
          expected = (previous < goal) ? previous + 4'd1 : previous - 4'd1;
          since_step = 0;
        end
      end else begin
        since_step = 0;
        moving = 0;
      end

      if (code !== expected)
        fail($sformatf("code %0d after %0d, expected %0d (goal %0d)", code, previous, expected, goal));
      if (active !== active_expected)
        fail($sformatf("active %b, expected %b (enable %b, previous code %0d)", active, active_expected, enable, previous));

      if (code != previous) begin
        if (moving && !near(last_edge - last_step, STEP_TIME))
          fail($sformatf("step %0d to %0d came %0.3f ns after the last one", previous, code, (last_edge - last_step) / 1000.0));
        steps++;
        last_step = last_edge;
        last_step_cycle = cycle;
        moving = 1;
        if (code == 4'd0) zero_time = last_edge;
        start_power_check(previous, code);
      end
    end
  end

  always @(code or active)
    if (rst_n === 1'b1 && $realtime != last_edge) fail("code or active changed away from a ref_clk rising edge");

  always @(posedge active) active_rise = $realtime;
  always @(negedge active) active_fall = $realtime;

  // ANTENNA POWER
  // Each step is judged on the settled power half a cycle before it and 16 cycles later, both in
  // the same tone, since data alternates the tone every reference period.
  real power_at_fall = 0.0;
  real power_before = 0.0;
  integer power_wait = 0;
  integer power_checks = 0;
  integer power_cancelled = 0;
  logic power_rising;
  logic [3:0] power_from, power_to;

  task automatic start_power_check(input logic [3:0] from, input logic [3:0] to);
    if (power_wait > 0) begin
      fail("a step came before the last step's power was judged");
      power_cancelled++;
    end
    power_before = power_at_fall;
    power_rising = to > from;
    power_from = from;
    power_to = to;
    power_wait = STEP_CYCLES;
  endtask

  always @(negedge ref_clk) begin
    if (power_wait > 0 && rst_n !== 1'b1) begin
      power_wait = 0;
      power_cancelled++;
    end
    if (power_wait > 0) begin
      power_wait--;
      if (power_wait == 0) begin
        power_checks++;
        if (power_rising ? !(pout_w > power_before) : !(pout_w < power_before))
          fail($sformatf("pout_w %g W after the step %0d to %0d, %g W before", pout_w, power_from, power_to, power_before));
      end
    end
    power_at_fall = pout_w;
  end

  // STIMULUS
  task automatic after_edges(input integer count);
    repeat (count) @(posedge ref_clk);
    #1000;
  endtask

  task automatic wait_code(input logic [3:0] value, input integer limit, input string what);
    integer waited;
    waited = 0;
    while (code !== value && waited < limit) begin
      after_edges(1);
      waited++;
    end
    if (code !== value) fail($sformatf("%s: code %0d not reached within %0d cycles", what, value, limit));
  endtask

  task automatic expect_steps(input integer first, input integer count, input string what);
    if (steps - first != count) fail($sformatf("%s: %0d steps, expected %0d", what, steps - first, count));
  endtask

  task automatic expect_steady(input logic [3:0] value, input logic active_value, input integer cycles, input string what);
    integer first;
    first = steps;
    after_edges(cycles);
    if (code !== value || active !== active_value || steps != first)
      fail($sformatf("%s: code %0d, active %b, %0d steps over %0d cycles", what, code, active, steps - first, cycles));
  endtask

  task automatic expect_active_tail(input string what);
    after_edges(3);
    if (active !== 1'b0 || zero_time < 0 || !near(active_fall - zero_time, PERIOD))
      fail($sformatf("%s: active fell %0.3f ns after the code reached 0", what, (active_fall - zero_time) / 1000.0));
  endtask

  initial begin : stimulus
    integer first, start_cycle;
    realtime reset_time;
    rst_n = 0;
    enable = 0;
    target = 4'd15;

    // reset
    after_edges(4);
    if (code !== 4'd0 || active !== 1'b0) fail("code or active not at 0 in reset");
    rst_n = 1;
    expect_steady(4'd0, 1'b0, 4, "after reset");

    // whole ramp up and down
    first = steps;
    enable = 1;
    start_cycle = cycle + 1;
    after_edges(1);
    if (active !== 1'b1) fail("active not high on the first edge after enable");
    wait_code(4'd15, 300, "ramp up");
    expect_steps(first, 15, "ramp up");
    if (last_step_cycle - start_cycle != 15 * STEP_CYCLES - 1)
      fail($sformatf("ramp up took %0d cycles from the edge that took enable", last_step_cycle - start_cycle));
    expect_steady(4'd15, 1'b1, 40, "hold at 15");
    first = steps;
    enable = 0;
    wait_code(4'd0, 300, "ramp down");
    expect_steps(first, 15, "ramp down");
    expect_active_tail("ramp down");

    // ramp reversed halfway, and again on the way down
    first = steps;
    enable = 1;
    wait_code(4'd8, 200, "reversal, up");
    enable = 0;
    wait_code(4'd4, 100, "reversal, down");
    enable = 1;
    wait_code(4'd6, 100, "reversal, up again");
    enable = 0;
    wait_code(4'd0, 200, "reversal, down to 0");
    expect_steps(first, 8 + 4 + 2 + 6, "reversals");
    expect_active_tail("reversals");

    // target changed mid-ramp, up and down
    first = steps;
    target = 4'd15;
    enable = 1;
    wait_code(4'd6, 200, "target change, up");
    target = 4'd10;
    wait_code(4'd10, 100, "target lowered to 10");
    expect_steady(4'd10, 1'b1, 20, "hold at the new target");
    target = 4'd3;
    wait_code(4'd7, 100, "target lowered to 3");
    target = 4'd12;
    wait_code(4'd9, 100, "target raised to 12");
    target = 4'd5;
    wait_code(4'd5, 100, "target lowered to 5");
    expect_steady(4'd5, 1'b1, 20, "hold at 5");
    enable = 0;
    wait_code(4'd0, 100, "target change, down to 0");
    expect_steps(first, 6 + 4 + 3 + 2 + 4 + 5, "target changes");
    expect_active_tail("target changes");

    // enable for one cycle from rest, then off for one cycle at 15
    first = steps;
    enable = 1;
    after_edges(1);
    enable = 0;
    expect_steady(4'd0, 1'b0, 40, "one-cycle enable");
    if (!near(active_fall - active_rise, PERIOD))
      fail($sformatf("one-cycle enable: active high for %0.3f ns", (active_fall - active_rise) / 1000.0));
    target = 4'd15;
    enable = 1;
    wait_code(4'd15, 300, "ramp before the one-cycle disable");
    enable = 0;
    after_edges(1);
    enable = 1;
    expect_steady(4'd15, 1'b1, 40, "one-cycle disable at 15");
    expect_steps(first, 15, "one-cycle enable and disable");

    // reset in the middle of a transmission at 15
    #12345;
    rst_n = 0;
    reset_time = $realtime;
    #1;
    if (code !== 4'd0 || active !== 1'b0 || active_fall != reset_time)
      fail($sformatf("reset at 15: code %0d, active %b just after the reset", code, active));
    after_edges(3);
    enable = 0;
    rst_n = 1;
    expect_steady(4'd0, 1'b0, 20, "after the reset at 15");

    // all checks ran
    if (steps == 0 || power_checks + power_cancelled != steps)
      fail($sformatf("%0d steps, %0d power checks, %0d cancelled", steps, power_checks, power_cancelled));
    $display("%0d steps and %0d power checks", steps, power_checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
