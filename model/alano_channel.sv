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

    // PIN NODE (model bench, pin block AC: PIN at 100 kHz in track, on the grid of seven levels
    // V_LO + j (V_HI - V_LO)/6)
    parameter real C_PIN_0     = 9.0e-12,  // F
    parameter real C_PIN_1     = 9.0e-12,  // F
    parameter real C_PIN_2     = 9.0e-12,  // F
    parameter real C_PIN_3     = 9.0e-12,  // F
    parameter real C_PIN_4     = 9.0e-12,  // F
    parameter real C_PIN_5     = 9.0e-12,  // F
    parameter real C_PIN_6     = 9.0e-12,  // F

    // PIN BUFFER XBP (model bench, offset block DC points: GUARD - PIN on the grid)
    parameter real VOS_PIN_0   = 0.0,      // V
    parameter real VOS_PIN_1   = 0.0,      // V
    parameter real VOS_PIN_2   = 0.0,      // V
    parameter real VOS_PIN_3   = 0.0,      // V
    parameter real VOS_PIN_4   = 0.0,      // V
    parameter real VOS_PIN_5   = 0.0,      // V
    parameter real VOS_PIN_6   = 0.0,      // V
    parameter real SLEW_PIN    = 5.0e6,    // V/s, as SLEW_OUT (one buffer cell)
    parameter real TAU_PIN     = 20.0e-9,  // s, model bench, offset block AC: GUARD over PIN, 3 dB

    // T-SWITCH AND HOLD CAPACITOR (model bench, hold block DC points and transient)
    parameter real C_HOLD      = 5.0e-12,  // F, hold node at 100 kHz in a bootstrapped hold
    parameter real R_ON_0      = 2.0e3,    // Ohm, S1+S2 in track, on the grid
    parameter real R_ON_1      = 2.0e3,    // Ohm
    parameter real R_ON_2      = 2.0e3,    // Ohm
    parameter real R_ON_3      = 2.0e3,    // Ohm
    parameter real R_ON_4      = 2.0e3,    // Ohm
    parameter real R_ON_5      = 2.0e3,    // Ohm
    parameter real R_ON_6      = 2.0e3,    // Ohm
    parameter real PED_BOOT_0  = 0.0,      // V, HOLD step as S2 opens, bootstrapped hold, on the grid
    parameter real PED_BOOT_1  = 0.0,      // V
    parameter real PED_BOOT_2  = 0.0,      // V
    parameter real PED_BOOT_3  = 0.0,      // V
    parameter real PED_BOOT_4  = 0.0,      // V
    parameter real PED_BOOT_5  = 0.0,      // V
    parameter real PED_BOOT_6  = 0.0,      // V
    parameter real PED_REF_LO  = 0.0,      // V, the same, rails-tied hold, at the three levels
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
    parameter real VOS_OUT_0   = 0.0,      // V
    parameter real VOS_OUT_1   = 0.0,      // V
    parameter real VOS_OUT_2   = 0.0,      // V
    parameter real VOS_OUT_3   = 0.0,      // V
    parameter real VOS_OUT_4   = 0.0,      // V
    parameter real VOS_OUT_5   = 0.0,      // V
    parameter real VOS_OUT_6   = 0.0,      // V
    parameter real SLEW_OUT    = 5.0e6,    // V/s, hold block transient: full-scale step down, 80 to 20%
    parameter real TAU_OUT     = 20.0e-9,  // s, offset block AC: OUT over HOLD, 3 dB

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

  // INTERPOLATION over the grid of seven levels, piecewise linear, flat outside
  function automatic real level7(input real v, input real y0, input real y1, input real y2,
                                 input real y3, input real y4, input real y5, input real y6);
    real x, a, b;
    integer j;
    x = 6.0 * (v - V_LO) / (V_HI - V_LO);
    if (x <= 0.0) return y0;
    if (x >= 6.0) return y6;
    j = $rtoi(x);
    case (j)
      0: begin a = y0; b = y1; end
      1: begin a = y1; b = y2; end
      2: begin a = y2; b = y3; end
      3: begin a = y3; b = y4; end
      4: begin a = y4; b = y5; end
      default: begin a = y5; b = y6; end
    endcase
    return a + (b - a) * (x - j);
  endfunction

  function automatic real vos_pin(input real v);
    return level7(v, VOS_PIN_0, VOS_PIN_1, VOS_PIN_2, VOS_PIN_3, VOS_PIN_4, VOS_PIN_5, VOS_PIN_6);
  endfunction

  function automatic real vos_out(input real v);
    return level7(v, VOS_OUT_0, VOS_OUT_1, VOS_OUT_2, VOS_OUT_3, VOS_OUT_4, VOS_OUT_5, VOS_OUT_6);
  endfunction

  function automatic real c_pin(input real v);
    return level7(v, C_PIN_0, C_PIN_1, C_PIN_2, C_PIN_3, C_PIN_4, C_PIN_5, C_PIN_6);
  endfunction

  // S1+S2 into the hold node
  function automatic real tau_track(input real v);
    return level7(v, R_ON_0, R_ON_1, R_ON_2, R_ON_3, R_ON_4, R_ON_5, R_ON_6) * C_HOLD;
  endfunction

  function automatic real pedestal(input real v, input logic bootstrapped, input logic short_track);
    if (!bootstrapped) return level3(v, PED_REF_LO, PED_REF_MID, PED_REF_HI);
    if (short_track) return level3(v, PED_SHORT_LO, PED_SHORT_MID, PED_SHORT_HI);
    return level7(v, PED_BOOT_0, PED_BOOT_1, PED_BOOT_2, PED_BOOT_3, PED_BOOT_4, PED_BOOT_5,
                  PED_BOOT_6);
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
      // pin node: C_PIN(V) dV/dt = (pin - V)/R_SOURCE - I_leak(V)
      target = pin_q - R_SOURCE * leak_pin(vpin, boot_held);
      vpin   = target + (vpin - target) * $exp(-dt / (R_SOURCE * c_pin(vpin)));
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
