`timescale 1s / 1fs

module hbm_tb;
  parameter real V_HBM = 2060.0;
  parameter real L_HBM = 1.5e-6;
  parameter real R_HBM = 1.5e3;
  parameter real C_HBM = 100e-12;
  parameter real C_RAIL = 100e-12;
  parameter real T_END = 3e-6;

  logic rst_n = 1'b0;
  real pad_i = 0.0, pad_v, vdd_v, vdd_i, scr_i;
  real held = V_HBM, settled, dt, peak = 0.0, peak_at = 0.0, peak_i = 0.0;
  logic [1:0] state;
  logic trigger, false_trigger;
  integer out;

  druvane_clamp_model #(`DRUVANE_PARAMETERS, .C_RAIL(C_RAIL)) dut (
    .rst_n, .pad_i, .pad_g(0.0), .pad_v, .vdd_powered(1'b0), .vdd_in(0.0),
    .vdd_v, .vdd_i, .scr_i, .state, .trigger, .false_trigger);

  // Tester network. The inductor's current relaxes towards (held - pad_v) / R
  // exactly over each step, so the coarse steps of the tail stay stable; the
  // steps resolve the 2 ns rise and the peak.
  initial begin
    out = $fopen("hbm_model.txt", "w");
    $fdisplay(out, "time pad_v pad_i vdd_v scr_i state");
    #(1e-12);
    rst_n = 1'b1;
    while ($realtime < T_END) begin
      dt = $realtime < 50e-9 ? 5e-12 : $realtime < 500e-9 ? 100e-12 : 1e-9;
      #(dt);
      settled = (held - pad_v) / R_HBM;
      pad_i = settled + (pad_i - settled) * $exp(-dt * R_HBM / L_HBM);
      held = held - dt / C_HBM * pad_i;
      #(0);
      if (pad_v > peak) begin
        peak = pad_v;
        peak_at = $realtime;
      end
      if (pad_i > peak_i)
        peak_i = pad_i;
      $fdisplay(out, "%.6e %.6e %.6e %.6e %.6e %0d", $realtime, pad_v, pad_i, vdd_v, scr_i, state);
    end
    $fclose(out);
    if (pad_v != pad_v || vdd_v != vdd_v)
      $fatal(1, "the model's pad or rail is not a number");
    $display("model_peak_pad_v = %.4f", peak);
    $display("model_peak_ns = %.4f", peak_at * 1e9);
    $display("model_ipeak_ma = %.1f", peak_i * 1e3);
    $finish;
  end
endmodule
