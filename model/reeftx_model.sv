// Real-number model of reeftx_core with its off-core network, at the corner of its parameter file.
`timescale 1ps/1fs

module reeftx_model (
  input  logic       reference,
  input  logic       car_lo,
  input  logic       car_hi,
  input  logic       data,
  input  logic [3:0] code,
  input  logic       en,
  input  real        vpa,        // drain rail at its source, V
  output logic       ref_clk,
  output logic       tone,       // tone at the switch gates, 1 for 440 MHz
  output real        pout_w,     // antenna power at the fundamental, W
  output real        energy_j    // core and drain-rail energy since time zero, J
);

  `include "reeftx_params.svh"

  // OFF-CORE NETWORK
  // The same lumped values as the benches' off-core subcircuit, inductor Q of 40 at 430 MHz.
  localparam real PI = 3.14159265358979;
  localparam real F_BAND = 430e6;
  localparam real Q_INDUCTOR = 40.0;
  localparam real C_PAD = 50e-15;
  localparam real L_BOND = 1e-9;
  localparam real L_CHOKE = 1.85e-6;
  localparam real R_CHOKE_LOSS = Q_INDUCTOR * 2.0 * PI * F_BAND * L_CHOKE;
  localparam real R_RAIL = 2.0;                   // rail source 1 ohm and choke 1 ohm, DC
  localparam real L_TANK = 925e-9;
  localparam real R_TANK = 2.0 * PI * F_BAND * L_TANK / Q_INDUCTOR;
  localparam real C_TANK = 184e-15;
  localparam real C_MATCH = 2.36e-12;
  localparam real L_MATCH = 51.5e-9;
  localparam real R_MATCH = 2.0 * PI * F_BAND * L_MATCH / Q_INDUCTOR;
  localparam real R_ANTENNA = 50.0;
  localparam real TAU_TANK = 2.0 * 5.0 / (2.0 * PI * F_BAND);  // loaded Q of 5

  localparam real F_LO = 420e6;
  localparam real F_HI = 440e6;
  localparam real C_DRAIN = C_SWITCH + C_SOFT + C_PAD;
  localparam integer STEPS = 1000;                // time steps in one carrier period

  // COMPLEX ARITHMETIC
  task automatic c_mul(input real ar, ai, br, bi, output real zr, zi);
    zr = ar * br - ai * bi;
    zi = ar * bi + ai * br;
  endtask

  task automatic c_div(input real ar, ai, br, bi, output real zr, zi);
    real d;
    d = br * br + bi * bi;
    zr = (ar * br + ai * bi) / d;
    zi = (ai * br - ar * bi) / d;
  endtask

  task automatic c_inv(input real ar, ai, output real zr, zi);
    c_div(1.0, 0.0, ar, ai, zr, zi);
  endtask

  // NETWORK AT ONE FREQUENCY
  // Impedances seen from the drain, less its shunt capacitance, which belongs to the switch.
  real loss_switch_w, loss_dc_w, network_w, loss_tank_w, loss_match_w;
  real z_drain_re, z_drain_im, z_branch_re, z_branch_im, z_match_re, z_match_im, z_antenna_re, z_antenna_im;

  task automatic network(input real f);
    real w, yr, yi, ar, ai, br, bi, cr, ci;
    w = 2.0 * PI * f;

    // antenna through the match inductor, match capacitor across it
    z_antenna_re = R_MATCH + R_ANTENNA;
    z_antenna_im = w * L_MATCH;
    c_inv(z_antenna_re, z_antenna_im, yr, yi);
    c_inv(yr, yi + w * C_MATCH, z_match_re, z_match_im);

    // series tank into the match
    z_branch_re = R_TANK + z_match_re;
    z_branch_im = w * L_TANK - 1.0 / (w * C_TANK) + z_match_im;

    // choke in parallel, lossy, with its 1 ohm to the rail
    c_inv(0.0, w * L_CHOKE, ar, ai);
    c_inv(ar + 1.0 / R_CHOKE_LOSS, ai, br, bi);
    br = br + 1.0;
    c_inv(br, bi, ar, ai);
    c_inv(z_branch_re, z_branch_im, cr, ci);
    c_inv(ar + cr, ai + ci, br, bi);

    // bond wire
    z_drain_re = br;
    z_drain_im = bi + w * L_BOND;
  endtask

  // CLASS-E PERIOD
  // The drain node over one period: C dv/dt = I_dc - i_net(t) - g(t) v, with the switch on for
  // the gate duty and the network current i_net = a cos(wt) - b sin(wt) at the fundamental.
  // v is linear in v(0), I_dc, a and b, so one period is integrated for each alone, and the four
  // follow from periodicity, the choke's DC balance and i_net = V1 / Z_drain.
  real basis [0:3][0:STEPS];
  real system [0:3][0:4];
  real solution [0:3];

  function automatic real source(input integer which, input real phase);
    case (which)
      1: source = 1.0;
      2: source = -$cos(phase);
      3: source = $sin(phase);
      default: source = 0.0;
    endcase
  endfunction

  task automatic integrate(input integer which, input real f, input real g_on);
    real h, w, g, s, decay;
    integer k;
    h = 1.0 / (f * STEPS);
    w = 2.0 * PI * f;
    basis[which][0] = (which == 0) ? 1.0 : 0.0;
    for (k = 0; k < STEPS; k = k + 1) begin
      g = (k + 0.5 < GATE_DUTY * STEPS) ? g_on : 0.0;
      s = source(which, w * (k + 0.5) * h);
      if (g > 0.0) begin
        decay = $exp(-g * h / C_DRAIN);
        basis[which][k + 1] = basis[which][k] * decay + s / g * (1.0 - decay);
      end else
        basis[which][k + 1] = basis[which][k] + s * h / C_DRAIN;
    end
  endtask

  // mean and fundamental phasor (V1 = 2/T integral of v exp(-jwt)) of one basis response
  task automatic harmonics(input integer which, output real mean, v1_re, v1_im);
    real v, phase;
    integer k;
    mean = 0.0;
    v1_re = 0.0;
    v1_im = 0.0;
    for (k = 0; k < STEPS; k = k + 1) begin
      v = 0.5 * (basis[which][k] + basis[which][k + 1]);
      phase = 2.0 * PI * (k + 0.5) / STEPS;
      mean = mean + v / STEPS;
      v1_re = v1_re + 2.0 * v * $cos(phase) / STEPS;
      v1_im = v1_im - 2.0 * v * $sin(phase) / STEPS;
    end
  endtask

  task automatic solve_system;
    integer i, j, k, pivot;
    real factor, swap;
    for (i = 0; i < 4; i = i + 1) begin
      pivot = i;
      for (k = i + 1; k < 4; k = k + 1)
        if ($abs(system[k][i]) > $abs(system[pivot][i])) pivot = k;
      for (j = 0; j < 5; j = j + 1) begin
        swap = system[i][j];
        system[i][j] = system[pivot][j];
        system[pivot][j] = swap;
      end
      for (k = i + 1; k < 4; k = k + 1) begin
        factor = system[k][i] / system[i][i];
        for (j = i; j < 5; j = j + 1) system[k][j] = system[k][j] - factor * system[i][j];
      end
    end
    for (i = 3; i >= 0; i = i - 1) begin
      solution[i] = system[i][4];
      for (j = i + 1; j < 4; j = j + 1) solution[i] = solution[i] - system[i][j] * solution[j];
      solution[i] = solution[i] / system[i][i];
    end
  endtask

  // STEADY STATE
  // Antenna power and rail power for one tone, switch conductance and rail.
  task automatic steady(input real f, input real g_on, input real rail, output real p_antenna, output real p_rail);
    real mean, v1_re [0:3], v1_im [0:3], y_re, y_im, r_re, r_im;
    real vd_re, vd_im, vp_re, vp_im, ib_re, ib_im, vm_re, vm_im, ia_re, ia_im;
    integer j;
    if (g_on <= 0.0) begin
      p_antenna = 0.0;
      p_rail = 0.0;
      return;
    end
    network(f);
    c_inv(z_drain_re, z_drain_im, y_re, y_im);
    for (j = 0; j < 4; j = j + 1) begin
      integrate(j, f, g_on);
      harmonics(j, mean, v1_re[j], v1_im[j]);

      // V1 Y_drain - I1 = 0, where I1 is a + jb for the current sources 2 and 3
      c_mul(v1_re[j], v1_im[j], y_re, y_im, r_re, r_im);
      system[0][j] = basis[j][STEPS] - basis[j][0];
      system[1][j] = mean + ((j == 1) ? R_RAIL : 0.0);
      system[2][j] = r_re - ((j == 2) ? 1.0 : 0.0);
      system[3][j] = r_im - ((j == 3) ? 1.0 : 0.0);
    end
    system[0][4] = 0.0;
    system[1][4] = rail;
    system[2][4] = 0.0;
    system[3][4] = 0.0;
    solve_system;

    // from the drain phasor down the ladder to the antenna
    vd_re = 0.0;
    vd_im = 0.0;
    for (j = 0; j < 4; j = j + 1) begin
      vd_re = vd_re + solution[j] * v1_re[j];
      vd_im = vd_im + solution[j] * v1_im[j];
    end

    // the bond wire carries I1 = a + jb
    vp_re = vd_re + 2.0 * PI * f * L_BOND * solution[3];
    vp_im = vd_im - 2.0 * PI * f * L_BOND * solution[2];
    c_div(vp_re, vp_im, z_branch_re, z_branch_im, ib_re, ib_im);
    c_mul(ib_re, ib_im, z_match_re, z_match_im, vm_re, vm_im);
    c_div(vm_re, vm_im, z_antenna_re, z_antenna_im, ia_re, ia_im);
    p_antenna = 0.5 * (ia_re * ia_re + ia_im * ia_im) * R_ANTENNA;
    p_rail = rail * solution[1];

    // where the rail power goes, for the error budget
    loss_tank_w = 0.5 * (ib_re * ib_re + ib_im * ib_im) * R_TANK;
    loss_match_w = 0.5 * (ia_re * ia_re + ia_im * ia_im) * R_MATCH;
    loss_dc_w = R_RAIL * solution[1] * solution[1];
    network_w = 0.5 * (vd_re * solution[2] + vd_im * solution[3]);
    loss_switch_w = p_rail - loss_dc_w - network_w;
  endtask

  // SWITCH
  function automatic real conductance(input logic [3:0] bits);
    conductance = (bits[0] ? 1.0 / R_BIT0 : 0.0) + (bits[1] ? 1.0 / R_BIT1 : 0.0)
                + (bits[2] ? 1.0 / R_BIT2 : 0.0) + (bits[3] ? 1.0 / R_BIT3 : 0.0);
  endfunction

  function automatic real core_power(input logic [3:0] bits, input real f);
    real units;
    units = bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3];
    core_power = P_CARRIER_PATH + f * (E_DRIVER_IDLE + units / 15.0 * (E_DRIVER_CODE15 - E_DRIVER_IDLE));
  endfunction

  // REFERENCE AND TONE
  // The select takes data on the reference edge and the gates follow the new carrier from the
  // next common rising edge, so the model changes tone on the reference edge.
  initial begin
    ref_clk = 1'b0;
    tone = 1'b0;
  end

  always @(reference) ref_clk <= #(REF_CLK_DELAY * 1e12) reference;

  always @(posedge reference) tone <= data;

  // CODE AND ENVELOPE
  // The predriver's latches take a code at the selected carrier's fall and the gates follow it
  // from the next rise, so the model updates on each selected carrier rise. The antenna
  // amplitude then moves toward its new steady value with the loaded tank's time constant.
  logic carrier;
  logic [3:0] applied;
  logic applied_tone;
  real applied_rail, p_target, p_rail, amplitude, last_rise;

  assign carrier = tone ? car_hi : car_lo;

  initial begin
    applied = 4'd0;
    applied_tone = 1'b0;
    applied_rail = -1.0;
    p_target = 0.0;
    p_rail = 0.0;
    amplitude = 0.0;
    pout_w = 0.0;
    energy_j = 0.0;
    last_rise = 0.0;
  end

  always @(posedge carrier) begin
    real now, dt, f;
    logic [3:0] bits;
    now = $realtime * 1e-12;
    dt = now - last_rise;
    last_rise = now;
    f = tone ? F_HI : F_LO;
    bits = en ? code : 4'd0;

    if (bits !== applied || tone !== applied_tone || vpa != applied_rail) begin
      applied = bits;
      applied_tone = tone;
      applied_rail = vpa;
      steady(f, conductance(bits), vpa, p_target, p_rail);
    end

    amplitude = $sqrt(p_target) + (amplitude - $sqrt(p_target)) * $exp(-dt / TAU_TANK);
    pout_w = amplitude * amplitude;
    energy_j = energy_j + dt * (p_rail + core_power(bits, f));
  end

endmodule
