`timescale 1s / 1fs

module reset_tb;
  logic rst_n = 1'bx, vdd_powered = 1'b0;
  real pad_i = 0.0, vdd_in = 0.0, pad_v, vdd_v, vdd_i, scr_i;
  logic [1:0] state;
  logic trigger, false_trigger;
  integer failures = 0;

  druvane_clamp_model #(`DRUVANE_PARAMETERS) dut (
    .rst_n, .pad_i, .pad_g(0.0), .pad_v, .vdd_powered, .vdd_in, .vdd_v, .vdd_i, .scr_i,
    .state, .trigger, .false_trigger);

  task automatic check(input string when);
    if ($isunknown(trigger) || $isunknown(false_trigger) || $isunknown(state) || pad_v != pad_v || vdd_v != vdd_v ||
        vdd_i != vdd_i || scr_i != scr_i) begin
      $display("unknown output %s: trigger %b flag %b state %b pad %g vdd %g", when, trigger,
               false_trigger, state, pad_v, vdd_v);
      failures = failures + 1;
    end
  endtask

  // reset from an unknown level, then from a latched clamp on each kind of rail
  initial begin
    #(10e-9) rst_n = 1'b0;
    #(10e-9) rst_n = 1'b1;
    #(100e-9) check("after the first reset, rail floating");

    pad_i = 1.0;
    #(50e-9) check("during a pulse, rail floating");
    rst_n = 1'b0;
    #(10e-9) pad_i = 0.0;
    rst_n = 1'b1;
    #(100e-9) check("after a reset during a pulse, rail floating");
    if (state != 2'd0 || trigger !== 1'b0 || false_trigger !== 1'b0) begin
      $display("reset left state %0d, trigger %b, flag %b", state, trigger, false_trigger);
      failures = failures + 1;
    end

    vdd_powered = 1'b1;
    vdd_in = 1.98;
    rst_n = 1'b0;
    #(10e-9) rst_n = 1'b1;
    #(1e-6) check("after a reset, rail powered");
    if (false_trigger !== 1'b0) begin
      $display("a powered rail held after reset sets the flag");
      failures = failures + 1;
    end

    $display("reset_failures = %0d", failures);
    $finish;
  end
endmodule
