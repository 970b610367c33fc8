// Power-ramp sequencer that steps the class-E power code to its target and back to 0.
module power_ramp (
  input  logic       clk,     // ref_clk of reeftx_core
  input  logic       rst_n,
  input  logic       enable,
  input  logic [3:0] target,
  output logic [3:0] code,
  output logic       active
);

  logic [3:0] goal;
  logic [3:0] level;          // the ramp's state, which code copies
  logic [3:0] next_level;
  logic [3:0] count;          // cycles spent away from the goal since the last step
  logic       away;

  assign goal = enable ? target : 4'd0;
  assign away = level != goal;

  // STEP EVERY 16 CYCLES AWAY FROM THE GOAL
  always_comb begin
    next_level = level;
    if (away && count == 4'd15) next_level = (level < goal) ? level + 4'd1 : level - 4'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 4'd0;
      level <= 4'd0;
    end else begin
      count <= away ? count + 4'd1 : 4'd0;
      level <= next_level;
    end
  end

  // CODE OUTPUT
  // A register of its own that drives only the pin, since the code must reach the core within
  // 1.5 ns of the reference edge at the slow corner and the ramp's logic would load it.
  power_ramp_code_register code_register (.clk, .rst_n, .d(next_level), .q(code));

  // CORE ENABLE
  // active falls one cycle after the code has reached 0, so the predriver clear changes nothing.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) active <= 1'b0;
    else active <= enable || level != 4'd0;
  end

endmodule

// The code pins' register, a module of its own so that synthesis keeps it apart from the equal
// state register.
module power_ramp_code_register (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] d,
  output logic [3:0] q
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) q <= 4'd0;
    else q <= d;
  end

endmodule
