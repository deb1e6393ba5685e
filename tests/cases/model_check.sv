// The channel model with round figures, for tests/test_model_sv.tcl.
`timescale 1ns / 1ps

module model_check;

  real  vdd, pin, out, hold, guard, ipin;
  logic track, boot, boot_held;
  real  v0;

  // offsets 1 mV (pin buffer) and 2 mV (output buffer); bootstrapped pedestal j mV at grid
  // level j; 5 pA out of HOLD at 125 C into 5 pF is 1 mV/ms of droop
  alano_channel #(
      .TEMP_C(125.0), .V_LO(0.1), .V_MID(0.9), .V_HI(1.7), .C_HOLD(5.0e-12),
      .VOS_PIN_0(1.0e-3), .VOS_PIN_1(1.0e-3), .VOS_PIN_2(1.0e-3), .VOS_PIN_3(1.0e-3),
      .VOS_PIN_4(1.0e-3), .VOS_PIN_5(1.0e-3), .VOS_PIN_6(1.0e-3),
      .VOS_OUT_0(2.0e-3), .VOS_OUT_1(2.0e-3), .VOS_OUT_2(2.0e-3), .VOS_OUT_3(2.0e-3),
      .VOS_OUT_4(2.0e-3), .VOS_OUT_5(2.0e-3), .VOS_OUT_6(2.0e-3),
      .PED_BOOT_0(0.0), .PED_BOOT_1(1.0e-3), .PED_BOOT_2(2.0e-3), .PED_BOOT_3(3.0e-3),
      .PED_BOOT_4(4.0e-3), .PED_BOOT_5(5.0e-3), .PED_BOOT_6(6.0e-3),
      .PED_REF_LO(-2.0e-3), .PED_REF_MID(-2.0e-3), .PED_REF_HI(-2.0e-3),
      .PED_SHORT_LO(10.0e-3), .PED_SHORT_MID(10.0e-3), .PED_SHORT_HI(10.0e-3), .T_WELL(0.6e-6),
      .LEAK_BOOT_B_LO(5.0e-12), .LEAK_BOOT_B_MID(5.0e-12), .LEAK_BOOT_B_HI(5.0e-12),
      .LEAK_REF_B_LO(-50.0e-12), .LEAK_REF_B_MID(-50.0e-12), .LEAK_REF_B_HI(-50.0e-12),
      .IPIN_BOOT_B_LO(3.0e-12), .IPIN_BOOT_B_MID(3.0e-12), .IPIN_BOOT_B_HI(3.0e-12),
      .IPIN_REF_B_LO(-1.0e-9), .IPIN_REF_B_MID(-1.0e-9), .IPIN_REF_B_HI(-1.0e-9)
  ) dut (
      .vdd(vdd), .pin(pin), .track(track), .boot(boot),
      .out(out), .hold(hold), .guard(guard), .ipin(ipin), .boot_held(boot_held));

  initial begin
    vdd = 1.8;
    pin = 0.5;
    boot = 1'b1;
    track = 1'b1;

    // BOOTSTRAPPED: pin 0.5 V is grid level 1.5, so 1.5 mV of pedestal
    #5000;
    $display("ipin_boot_pa = %.6g", ipin * 1.0e12);
    $display("guard_mv = %.6g", (guard - pin) * 1.0e3);
    track = 1'b0;
    #900;
    $display("held_boot_mv = %.6g", (out - pin) * 1.0e3);
    v0 = out;
    boot = 1'b0;  // in hold: must not reach the latch
    #1000000;
    $display("droop_boot_mv = %.6g", (v0 - out) * 1.0e3);
    $display("latched_in_hold = %0d", boot_held);

    // RAILS-TIED from the next track: pedestal -2 mV, 50 pA into HOLD
    track = 1'b1;
    #5000;
    $display("ipin_ref_pa = %.6g", ipin * 1.0e12);
    track = 1'b0;
    #900;
    $display("held_ref_mv = %.6g", (out - pin) * 1.0e3);
    v0 = out;
    #100000;
    $display("droop_ref_mv = %.6g", (v0 - out) * 1.0e3);
    $display("latched_ref = %0d", boot_held);

    // SHORT TRACK, bootstrapped: 0.3 us of track after 5 us at 1.3 V gives the kick
    boot = 1'b1;
    pin = 1.3;
    track = 1'b1;
    #5000;
    track = 1'b0;
    #1000;
    track = 1'b1;
    #300;
    track = 1'b0;
    #900;
    $display("held_short_mv = %.6g", (out - pin) * 1.0e3);
    $finish;
  end

endmodule
