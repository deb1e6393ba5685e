// Real-number model of the alano_channel cell for chip simulations.
`timescale 1ns / 1ps

module alano_channel #(
    // CONDITIONS
    parameter real TEMP_C      = 27.0,     // C, simulation temperature
    parameter real R_SOURCE    = 10.0e3,   // Ohm, pin source resistance the channel is specified for

    // LEVEL GRID of the figures below: 0.1 V, vdd/2 and vdd-0.1 V of the characterising corner
    parameter real V_LO        = 0.1,      // V
    parameter real V_MID       = 0.9,      // V
    parameter real V_HI        = 1.7,      // V

    // PIN NODE (model bench, pin block transient: PIN's time constant through R_SOURCE)
    parameter real C_PIN       = 9.1e-12,  // F

    // PIN BUFFER XBP (model bench, offset block DC points: GUARD - PIN)
    parameter real VOS_PIN_LO  = 0.0,      // V
    parameter real VOS_PIN_MID = 0.0,      // V
    parameter real VOS_PIN_HI  = 0.0,      // V
    parameter real SLEW_PIN    = 5.0e6,    // V/s (model bench, pin block transient: full-scale step)
    parameter real TAU_PIN     = 20.0e-9,  // s, closed-loop time constant

    // T-SWITCH AND HOLD CAPACITOR (model bench, hold block transients and DC points)
    parameter real C_HOLD      = 5.0e-12,  // F, hold node capacitance
    parameter real R_ON_LO     = 2.0e3,    // Ohm, S1+S2 in track
    parameter real R_ON_MID    = 2.0e3,    // Ohm
    parameter real R_ON_HI     = 2.0e3,    // Ohm
    parameter real PED_BOOT_LO = 0.0,      // V, HOLD step as S2 opens, bootstrapped hold
    parameter real PED_BOOT_MID= 0.0,      // V
    parameter real PED_BOOT_HI = 0.0,      // V
    parameter real PED_REF_LO  = 0.0,      // V, the same, rails-tied hold
    parameter real PED_REF_MID = 0.0,      // V
    parameter real PED_REF_HI  = 0.0,      // V
    parameter real T_WELL      = 0.6e-6,   // s, TRACK rising to S2's wells on FB (minimum track time)
    parameter real PED_SHORT_LO = 0.0,     // V, HOLD step of a bootstrapped track shorter than T_WELL
    parameter real PED_SHORT_MID= 0.0,     // V
    parameter real PED_SHORT_HI = 0.0,     // V

    // HOLD LEAKAGE out of HOLD at 27 C and 125 C (model bench, hold block DC points, HOLD forced)
    parameter real T_LEAK_A    = 27.0,     // C
    parameter real T_LEAK_B    = 125.0,    // C
    parameter real LEAK_BOOT_A_LO  = 0.0,  // A
    parameter real LEAK_BOOT_A_MID = 0.0,  // A
    parameter real LEAK_BOOT_A_HI  = 0.0,  // A
    parameter real LEAK_BOOT_B_LO  = 0.0,  // A
    parameter real LEAK_BOOT_B_MID = 0.0,  // A
    parameter real LEAK_BOOT_B_HI  = 0.0,  // A
    parameter real LEAK_REF_A_LO   = 0.0,  // A
    parameter real LEAK_REF_A_MID  = 0.0,  // A
    parameter real LEAK_REF_A_HI   = 0.0,  // A
    parameter real LEAK_REF_B_LO   = 0.0,  // A
    parameter real LEAK_REF_B_MID  = 0.0,  // A
    parameter real LEAK_REF_B_HI   = 0.0,  // A

    // PIN CURRENT into the pin at 27 C and 125 C (model bench, pin block DC points)
    parameter real IPIN_BOOT_A_LO  = 0.0,  // A
    parameter real IPIN_BOOT_A_MID = 0.0,  // A
    parameter real IPIN_BOOT_A_HI  = 0.0,  // A
    parameter real IPIN_BOOT_B_LO  = 0.0,  // A
    parameter real IPIN_BOOT_B_MID = 0.0,  // A
    parameter real IPIN_BOOT_B_HI  = 0.0,  // A
    parameter real IPIN_REF_A_LO   = 0.0,  // A
    parameter real IPIN_REF_A_MID  = 0.0,  // A
    parameter real IPIN_REF_A_HI   = 0.0,  // A
    parameter real IPIN_REF_B_LO   = 0.0,  // A
    parameter real IPIN_REF_B_MID  = 0.0,  // A
    parameter real IPIN_REF_B_HI   = 0.0,  // A

    // OUTPUT BUFFER XBO into the 2 pF ADC load (model bench, offset block DC points: OUT - HOLD)
    parameter real VOS_OUT_LO  = 0.0,      // V
    parameter real VOS_OUT_MID = 0.0,      // V
    parameter real VOS_OUT_HI  = 0.0,      // V
    parameter real SLEW_OUT    = 5.0e6,    // V/s
    parameter real TAU_OUT     = 20.0e-9,  // s

    // TIME STEPS
    parameter real DT_FINE     = 2.0e-9,   // s, after an input event
    parameter real DT_COARSE   = 1.0e-6,   // s, once settled
    parameter real T_SETTLE    = 10.0e-6   // s, fine steps after the last input event
) (
    input  real  vdd,        // V
    input  real  pin,        // V, open-circuit level of the pin source
    input  logic track,
    input  logic boot,
    output real  out,        // V, at the ADC
    output real  hold,       // V
    output real  guard,      // V
    output real  ipin,       // A, drawn from the pin source
    output logic boot_held   // mode latched for the hold
);

  // STATE
  real  vpin;                 // pin node behind R_SOURCE
  real  t_last;               // s, time of the last update
  real  t_event;              // s, time of the last input event
  real  t_track;              // s, time TRACK last rose
  real  step;                 // s, next time step
  real  pin_q, vdd_q;         // inputs in force since t_last
  logic track_q;
  event kick;

  // INTERPOLATION over the three levels, piecewise linear, flat outside
  function automatic real level3(input real v, input real lo, input real mid, input real hi);
    if (v <= V_LO) return lo;
    if (v >= V_HI) return hi;
    if (v <= V_MID) return lo + (mid - lo) * (v - V_LO) / (V_MID - V_LO);
    return mid + (hi - mid) * (v - V_MID) / (V_HI - V_MID);
  endfunction

  // Leakage between its two characterised temperatures: exponential in T where both
  // figures have one sign, else linear.
  function automatic real temp2(input real ia, input real ib);
    real x;
    x = (TEMP_C - T_LEAK_A) / (T_LEAK_B - T_LEAK_A);
    if (ia * ib > 0.0) return ia * ((ib / ia) ** x);
    return ia + (ib - ia) * x;
  endfunction

  function automatic real vos_pin(input real v);
    return level3(v, VOS_PIN_LO, VOS_PIN_MID, VOS_PIN_HI);
  endfunction

  function automatic real vos_out(input real v);
    return level3(v, VOS_OUT_LO, VOS_OUT_MID, VOS_OUT_HI);
  endfunction

  function automatic real tau_track(input real v);
    return level3(v, R_ON_LO, R_ON_MID, R_ON_HI) * C_HOLD;
  endfunction

  function automatic real pedestal(input real v, input logic bootstrapped, input logic short_track);
    if (!bootstrapped) return level3(v, PED_REF_LO, PED_REF_MID, PED_REF_HI);
    if (short_track) return level3(v, PED_SHORT_LO, PED_SHORT_MID, PED_SHORT_HI);
    return level3(v, PED_BOOT_LO, PED_BOOT_MID, PED_BOOT_HI);
  endfunction

  // current out of HOLD
  function automatic real leak_hold(input real v, input logic bootstrapped);
    if (bootstrapped)
      return level3(v, temp2(LEAK_BOOT_A_LO, LEAK_BOOT_B_LO), temp2(LEAK_BOOT_A_MID, LEAK_BOOT_B_MID),
                    temp2(LEAK_BOOT_A_HI, LEAK_BOOT_B_HI));
    return level3(v, temp2(LEAK_REF_A_LO, LEAK_REF_B_LO), temp2(LEAK_REF_A_MID, LEAK_REF_B_MID),
                  temp2(LEAK_REF_A_HI, LEAK_REF_B_HI));
  endfunction

  // current into the pin from its node
  function automatic real leak_pin(input real v, input logic bootstrapped);
    if (bootstrapped)
      return level3(v, temp2(IPIN_BOOT_A_LO, IPIN_BOOT_B_LO), temp2(IPIN_BOOT_A_MID, IPIN_BOOT_B_MID),
                    temp2(IPIN_BOOT_A_HI, IPIN_BOOT_B_HI));
    return level3(v, temp2(IPIN_REF_A_LO, IPIN_REF_B_LO), temp2(IPIN_REF_A_MID, IPIN_REF_B_MID),
                  temp2(IPIN_REF_A_HI, IPIN_REF_B_HI));
  endfunction

  // first-order step toward target over dt, at most slew*dt
  function automatic real follow(input real v, input real target, input real tau, input real slew,
                                 input real dt);
    real dv;
    dv = (target - v) * (1.0 - $exp(-dt / tau));
    if (dv > slew * dt) dv = slew * dt;
    if (dv < -slew * dt) dv = -slew * dt;
    return v + dv;
  endfunction

  function automatic real clamp(input real v, input real lo, input real hi);
    return (v < lo) ? lo : ((v > hi) ? hi : v);
  endfunction

  // UPDATE: advance from t_last to now with the inputs in force, then take the new inputs
  task automatic update;
    real now, dt, target;
    now = $realtime * 1.0e-9;
    dt  = now - t_last;
    if (dt > 0.0) begin
      // pin node: C_PIN dV/dt = (pin - V)/R_SOURCE - I_leak(V)
      target = pin_q - R_SOURCE * leak_pin(vpin, boot_held);
      vpin   = target + (vpin - target) * $exp(-dt / (R_SOURCE * C_PIN));
      ipin   = (pin_q - vpin) / R_SOURCE;

      // pin buffer onto GUARD
      guard = clamp(follow(guard, vpin + vos_pin(vpin), TAU_PIN, SLEW_PIN, dt), 0.0, vdd_q);

      // track: S1+S2 onto the hold capacitor; hold: dV/dt = -I_leak(V, T, mode) / C_HOLD
      if (track_q) hold = follow(hold, guard, tau_track(hold), 1.0e30, dt);
      else hold = clamp(hold - leak_hold(hold, boot_held) * dt / C_HOLD, 0.0, vdd_q);

      // output buffer into the ADC load
      out = clamp(follow(out, hold + vos_out(hold), TAU_OUT, SLEW_OUT, dt), 0.0, vdd_q);
      t_last = now;
    end

    // edges of TRACK, and BOOT latched while TRACK is high
    if (track && !track_q) t_track = now;
    if (!track && track_q) hold = hold + pedestal(hold, boot_held, (now - t_track) < T_WELL);
    if (track) boot_held = boot;

    if (pin != pin_q || vdd != vdd_q || track !== track_q) t_event = now;
    pin_q   = pin;
    vdd_q   = vdd;
    track_q = track;
    step    = (now - t_event < T_SETTLE) ? DT_FINE : DT_COARSE;
  endtask

  // START in track at the pin level, bootstrap off
  initial begin
    t_last    = 0.0;
    t_event   = 0.0;
    t_track   = 0.0;
    step      = DT_FINE;
    boot_held = 1'b0;
    pin_q     = 0.0;
    vdd_q     = 0.0;
    track_q   = 1'b1;
    vpin      = 0.0;
    guard     = 0.0;
    hold      = 0.0;
    out       = 0.0;
    ipin      = 0.0;
  end

  always @(pin or vdd or track or boot) begin
    update();
    ->kick;
  end

  // steps: fine after an input event, coarse once settled; an input event cuts a step short
  always begin
    fork : wait_step
      #(step * 1.0e9) disable wait_step;
      @(kick) disable wait_step;
    join
    update();
  end

endmodule
