`timescale 1s / 1fs

module ramp_tb;
  parameter real RAMP = 50e-9;
  parameter real T_END = 8e-6;
  parameter real V_TOP = 1.98;
  parameter real R_DATA = 50.0;

  logic rst_n = 1'b0;
  real supply = 0.0, pad_i = 0.0, pad_v, vdd_v, vdd_i, scr_i;
  logic [1:0] state;
  logic trigger, false_trigger;
  integer out;

  druvane_clamp_model #(`DRUVANE_PARAMETERS) dut (
    .rst_n, .pad_i, .pad_g(1.0 / R_DATA), .pad_v, .vdd_powered(1'b1), .vdd_in(supply),
    .vdd_v, .vdd_i, .scr_i, .state, .trigger, .false_trigger);

  // supply from 0 V after 100 ns, the pad following it through R_DATA
  initial begin
    out = $fopen("ramp_model.txt", "w");
    $fdisplay(out, "time trigger false_trigger scr_i pad_v vdd_v state");
    #(1e-12);
    rst_n = 1'b1;
    while ($realtime < T_END) begin
      #(1e-9);
      supply = $realtime < 100e-9 ? 0.0 :
               $realtime < 100e-9 + RAMP ? V_TOP * ($realtime - 100e-9) / RAMP : V_TOP;
      pad_i = supply / R_DATA;
      #(0);
      if ($isunknown(trigger) || $isunknown(false_trigger) || $isunknown(state) || pad_v != pad_v)
        $fatal(1, "unknown model output at %g s", $realtime);
      $fdisplay(out, "%.6e %0d %0d %.6e %.6e %.6e %0d", $realtime, trigger, false_trigger, scr_i,
                pad_v, vdd_v, state);
    end
    $fclose(out);
    $finish;
  end
endmodule
