`timescale 1s / 1fs

module druvane_clamp_model #(
  // detector and driver
  parameter real TAU_DET = 150e-9,
  parameter real V_LAG = 1.0,
  parameter real K_TRIG = 5e-3,
  parameter real VT_TRIG = 0.7,
  parameter real V_TRIG_ON = 1.0,

  // hold
  parameter real T_KICK = 200e-9,
  parameter real TAU_HOLD = 1.8e-6,
  parameter real V_RELEASE = 0.9,

  // discharge path
  parameter real VT_UP = 1.0,
  parameter real R_UP = 0.8,
  parameter real F_RAIL = 1.0,
  parameter real VT_DN = 1.0,
  parameter real R_DN = 1.5,
  parameter real V_ON = 3.2,
  parameter real R_ON = 0.95,
  parameter real Q_ON = 18e-12,
  parameter real V_HOLD = 2.8,
  parameter real I_HOLD = 80e-3,
  parameter real R_HOLD = 2.0,

  // pad and rail
  parameter real C_PAD = 200e-15,
  parameter real C_VDD = 2e-12,
  parameter real R_BLEED = 20e6,

  // use
  parameter real C_RAIL = 100e-12,
  parameter real T_STEP = 1e-9
) (
  input  logic rst_n,
  input  real  pad_i,
  input  real  pad_g,
  output real  pad_v,
  input  logic vdd_powered,
  input  real  vdd_in,
  output real  vdd_v,
  output real  vdd_i,
  output real  scr_i,
  output logic [1:0] state,
  output logic trigger,
  output logic false_trigger
);

  localparam logic [1:0] OFF = 2'd0, TRIGGERED = 2'd1, LATCHED = 2'd2, RELEASED = 2'd3;
  localparam real I_SCR_FLAG = 1e-3;

  real det, timer, charge, kick_end, up_i, trig_i, vdd_start, pad_start, last_time, last_dt;
  logic fired;

  // source current into the p-well once the driver has fired
  function automatic real trigger_current(input real rail);
    return rail > VT_TRIG ? K_TRIG * (rail - VT_TRIG) ** 2 : 0.0;
  endfunction

  // latched I-V: the holding line below the on-line's knee, the on-line above
  function automatic real latched_current(input real v);
    real on_line, hold_line, larger;
    on_line = (v - V_ON) / R_ON;
    hold_line = I_HOLD + (v - V_HOLD) / R_HOLD;
    larger = on_line > hold_line ? on_line : hold_line;
    return larger > 0.0 ? larger : 0.0;
  endfunction

  // Floating rail after one step, with d_up implicit and the trigger and
  // bleed taken at the step's start. F_RAIL of d_up's current reaches the
  // rail; the rest is the collector current of its vertical pnp.
  function automatic real floating_rail(input real v, input real dt);
    real c, drain, rail;
    c = C_RAIL + C_VDD;
    drain = trig_i + vdd_start / R_BLEED;
    rail = (c / dt * vdd_start + F_RAIL * (v - VT_UP) / R_UP - drain) / (c / dt + F_RAIL / R_UP);
    if (v - rail <= VT_UP)
      rail = vdd_start - dt / c * drain;
    return rail;
  endfunction

  function automatic real up_current(input real v, input real rail);
    return v - rail > VT_UP ? (v - rail - VT_UP) / R_UP : 0.0;
  endfunction

  function automatic real dn_current(input real v);
    return -v > VT_DN ? (-v - VT_DN) / R_DN : 0.0;
  endfunction

  // Current that the clamp's branches take at pad voltage v. While triggered,
  // the SCR carries the share charge/Q_ON of what reaches the clamp, and never
  // more than its latched I-V allows.
  task automatic branches(input real v, input real dt, output real total, output real rail,
                          output real up, output real scr);
    real share, limit;
    rail = vdd_powered ? vdd_in : floating_rail(v, dt);
    up = up_current(v, rail);
    case (state)
      OFF: scr = 0.0;
      TRIGGERED: begin
        share = charge / Q_ON;
        limit = latched_current(v);
        scr = up * share / (1.0 - share);
        if (scr > limit)
          scr = limit;
      end
      default: scr = latched_current(v);
    endcase
    total = C_PAD * (v - pad_start) / dt + pad_g * v + up + scr - dn_current(v);
  endtask

  // Pad voltage by Newton steps from the last one, kept inside a bracket that
  // bisection narrows whenever a step leaves it; every branch rises with v,
  // and they are piecewise linear, so a few steps settle it.
  task automatic settle(input real dt);
    real low, high, v, next, total, above, slope, rail, up, scr;
    low = -1.0e4;
    high = 1.0e4;
    v = pad_start;
    repeat (60) begin
      branches(v, dt, total, rail, up, scr);
      total = total - pad_i;
      if (total > 0.0)
        high = v;
      else
        low = v;
      branches(v + 1e-6, dt, above, rail, up, scr);
      slope = (above - pad_i - total) / 1e-6;
      next = slope > 0.0 ? v - total / slope : 0.5 * (low + high);
      if (next <= low || next >= high)
        next = 0.5 * (low + high);
      if (next - v < 1e-9 && v - next < 1e-9 || high - low < 1e-9)
        break;
      v = next;
    end
    pad_v = v;
    branches(pad_v, dt, total, rail, up, scr);
    vdd_v = rail;
    up_i = up;
    scr_i = scr;
  endtask

  task automatic idle();
    state = OFF;
    charge = 0.0;
    timer = 0.0;
    kick_end = 0.0;
    fired = 1'b0;
    trig_i = 0.0;
    vdd_v = vdd_powered ? vdd_in : 0.0;
    vdd_start = vdd_v;
    det = vdd_v;
    pad_v = 0.0;
    pad_start = 0.0;
    up_i = 0.0;
    scr_i = 0.0;
    vdd_i = 0.0;
    trigger = 1'b0;
    false_trigger = 1'b0;
    last_time = $realtime;
    last_dt = T_STEP;
  endtask

  // advance the detector, hold, trigger charge and state by dt from the
  // step's start values
  task automatic advance(input real dt);
    logic was_fired;

    // detector, held at vss while the hold's timer is up
    if (timer > V_RELEASE)
      det = 0.0;
    else
      det = det + (vdd_start - det) * (1.0 - $exp(-dt / TAU_DET));

    was_fired = fired;
    fired = vdd_start - det > V_LAG;
    if (fired && !was_fired)
      kick_end = $realtime + T_KICK;

    // timer charged to the rail during the kick, then decaying
    if ($realtime < kick_end)
      timer = timer > vdd_start ? timer : vdd_start;
    else
      timer = timer * $exp(-dt / TAU_HOLD);

    // trigger charge
    trig_i = fired ? trigger_current(vdd_start) : 0.0;
    charge = fired ? charge + trig_i * dt : 0.0;

    if (state == OFF && fired)
      state = TRIGGERED;
    if (state == TRIGGERED && !fired)
      state = OFF;
    if (state == TRIGGERED && charge >= Q_ON)
      state = LATCHED;
    if (state == LATCHED && !fired)
      state = RELEASED;
    if (state == RELEASED && fired)
      state = LATCHED;
  endtask

  task automatic outputs(input real dt);
    settle(dt);
    if (state == RELEASED && scr_i < I_HOLD) begin
      state = OFF;
      settle(dt);
    end
    vdd_i = trig_i + vdd_v / R_BLEED + C_VDD * (vdd_v - vdd_start) / dt - F_RAIL * up_i;
    trigger = fired && vdd_v >= V_TRIG_ON;
    false_trigger = vdd_powered && (trigger || scr_i > I_SCR_FLAG);
  endtask

  // The model steps whenever an input changes and at least every T_STEP. A
  // second change at the same instant settles the pad again over the last
  // step, from that step's start.
  task automatic evaluate();
    real dt;
    dt = $realtime - last_time;
    if (!rst_n) begin
      idle();
    end else if (dt > 0.0) begin
      pad_start = pad_v;
      vdd_start = vdd_v;
      advance(dt);
      outputs(dt);
      last_time = $realtime;
      last_dt = dt;
    end else begin
      outputs(last_dt);
    end
  endtask

  initial idle();

  always @(rst_n or pad_i or pad_g or vdd_in or vdd_powered) evaluate();

  always begin
    #(T_STEP);
    if ($realtime - last_time >= T_STEP)
      evaluate();
  end

endmodule
