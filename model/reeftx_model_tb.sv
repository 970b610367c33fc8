// Steady tones at code 15 through the real-number model, for the model bench.
`timescale 1ps/1fs

module reeftx_model_tb;

  real vpa;
  logic reference, car_lo, car_hi, data, en, ref_clk, tone;
  logic [3:0] code;
  real pout_w, energy_j;

  reeftx_model dut (.reference, .car_lo, .car_hi, .data, .code, .en, .vpa, .ref_clk, .tone, .pout_w, .energy_j);

  // SOURCES
  // 21 and 22 carrier cycles a 50 ns reference period, all rising together.
  initial begin
    if (!$value$plusargs("vpa=%f", vpa)) begin
      $fatal(1, "no +vpa=VOLTS given");
    end
    reference = 0;
    car_lo = 0;
    car_hi = 0;
    data = 0;
    en = 1;
    code = 4'd15;
  end

  `include "sources.svh"

  // TONES
  // Each tone held for six reference periods, far longer than the tank's 3.7 ns, then 20 bits
  // of alternating data for the total power. Data changes 5 ns after the reference edge, as in
  // the benches, and never on the edge itself.
  real energy_start, time_start;

  task automatic report(input integer which);
    $display("model_pout_dbm_tone%0d = %.6g", which, 10.0 * $log10(pout_w / 1e-3));
    $display("model_efficiency_pct_tone%0d = %.6g", which, 100.0 * dut.p_target / dut.p_rail);
    $display("model_rail_uw_tone%0d = %.6g", which, 1e6 * dut.p_rail);
    $display("model_switch_loss_uw_tone%0d = %.6g", which, 1e6 * dut.loss_switch_w);
    $display("model_tank_loss_uw_tone%0d = %.6g", which, 1e6 * dut.loss_tank_w);
    $display("model_match_loss_uw_tone%0d = %.6g", which, 1e6 * dut.loss_match_w);
    $display("model_choke_loss_uw_tone%0d = %.6g", which, 1e6 * (dut.network_w - dut.loss_tank_w - dut.loss_match_w - dut.p_target));
  endtask

  initial begin
    #1;
    @(posedge reference) #5000 data = 0;
    repeat (6) @(posedge reference);
    #49000 report(0);
    @(posedge reference) #5000 data = 1;
    repeat (6) @(posedge reference);
    #49000 report(1);

    @(posedge reference);
    energy_start = energy_j;
    time_start = $realtime;
    repeat (20) begin
      @(posedge reference);
      #5000 data = ~data;
    end
    $display("model_total_power_mw = %.6g", 1e3 * (energy_j - energy_start) / (($realtime - time_start) * 1e-12));
    $finish;
  end

endmodule
