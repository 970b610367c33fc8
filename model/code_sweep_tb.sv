// Output power and drain efficiency against code on both tones, through the real-number model.
`timescale 1ps/1fs

module code_sweep_tb;

  real vpa = 0.35;
  logic reference = 0, car_lo = 0, car_hi = 0, data = 0, en = 1, ref_clk, tone;
  logic [3:0] code = 4'd0;
  real pout_w, energy_j;

  reeftx_model dut (.reference, .car_lo, .car_hi, .data, .code, .en, .vpa, .ref_clk, .tone, .pout_w, .energy_j);

  `include "sources.svh"

  // each code held for one reference period, read 45 ns in, far past the tank's 3.7 ns
  initial begin
    #1;
    for (int which = 0; which < 2; which++) begin
      @(posedge reference) #5000 data = which;
      for (int step = 1; step < 16; step++) begin
        @(posedge reference) code = step;
        #45000 $display("tone %0d code %0d pout_dbm %.4f efficiency_pct %.3f", which, step,
                        10.0 * $log10(pout_w / 1e-3), 100.0 * dut.p_target / dut.p_rail);
      end
    end
    $finish;
  end

endmodule
