`timescale 1ps/1ps

module power_ramp_reset_tb;

  localparam integer PERIOD = 50000;
  localparam integer ROUNDS = 6;
  localparam integer RUN_CYCLES = 400;

  logic clock, clock_unknown, clk, rst_n, enable;
  logic [3:0] target, code;
  logic active;

  integer seed = 20;
  integer unknowns = 0;
  logic checking = 0;
  logic moved = 0;

  power_ramp ramp (.clk, .rst_n, .enable, .target, .code, .active);

  // CLOCK
  assign clk = clock_unknown ? 1'bx : clock;

  initial begin
    clock = 0;
    clock_unknown = 0;
    forever #(PERIOD / 2) clock = !clock;
  end

  // OUTPUT CHECK
  // Every nanosecond from the first reset on, and just after every clock edge. Each output is
  // tested alone, since Icarus 13 finds an unknown in a concatenation of known values.
  task automatic sample(input string where);
    if (checking && ($isunknown(code) || $isunknown(active))) begin
      unknowns++;
      if (unknowns <= 20) $display("unknown at %0.3f ns (%s): code %b, active %b", $realtime / 1000.0, where, code, active);
    end
    if (checking && rst_n === 1'b1 && code != 4'd0) moved = 1;
  endtask

  initial forever #1000 sample("sampled");

  always @(clock) #1 sample("clock edge");

  // INPUTS
  task automatic random_inputs;
    enable = $random(seed);
    target = $random(seed);
  endtask

  task automatic unknown_inputs;
    enable = 1'bx;
    target = 4'bx;
  endtask

  // one of: unknown, random, or toggling between clock edges
  task automatic scramble(input integer cycles);
    repeat (cycles) begin
      case ($unsigned($random(seed)) % 3)
        0: begin
          unknown_inputs;
          #PERIOD;
        end
        1: begin
          random_inputs;
          #PERIOD;
        end
        default: repeat (10) begin
          enable = !enable;
          target = ~target;
          #(PERIOD / 10);
        end
      endcase
    end
  endtask

  initial begin
    rst_n = 1'bx;
    unknown_inputs;
    #(3 * PERIOD + 7300);

    for (int round = 0; round < ROUNDS; round++) begin
      // assert off the clock edge, except in round 1, where it falls on one
      if (round == 1) @(posedge clock);
      rst_n = 0;
      checking = 1;
      unknown_inputs;
      if (round == 2) begin
        clock_unknown = 1;
        #(3 * PERIOD);
        clock_unknown = 0;
      end
      scramble(12);

      // known inputs a cycle ahead of the release, then random running
      random_inputs;
      #(PERIOD + ($unsigned($random(seed)) % PERIOD));
      rst_n = 1;
      repeat (RUN_CYCLES) begin
        @(posedge clock);
        #(1000 + ($unsigned($random(seed)) % (PERIOD - 2000)));
        if ($unsigned($random(seed)) % 64 == 0) enable = !enable;
        if ($unsigned($random(seed)) % 32 == 0) target = $random(seed);
      end
      #($unsigned($random(seed)) % PERIOD);
    end

    if (!moved) begin
      unknowns++;
      $display("the code never left 0 outside reset, so the outputs were not exercised");
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
