# Mode row, attempt 4: revision 4 buffer

Row: mode (project row), at most 300 mV. The mode bench now prints the worst forward bias by
kind of event: fwd_steps_mv (full-scale pin steps in track and in hold), fwd_boot_mv (BOOT
edges) and fwd_power_mv (power-ups).

- Circuit: revision 4 of alano_buf (wider bottom mirror and cascodes, standard-Vt output
  devices beside MPO and MNO, 2.2 pF Miller capacitors), the pin node of attempts 2 and 3.
  No slew booster.
- Runs: the mode bench on the schematic (`signoff sim signoff/alano.toml mode --schematic`):

| corner | fwd_steps_mv | fwd_boot_mv | fwd_power_mv |
|---|---|---|---|
| tt | 652 | 93 | 740 |
| slow_cold | 702 | 105 | 840 |
| fast_hot | 519 | 58 | 632 |

  The clean-clone CI run of commit f08c2ac (`signoff run signoff/alano.toml`, alano_buf and
  alano_tsw drawn and extracted) gave pin steps 653, 704 and 531 mV, BOOT edges 94, 111 and
  55 mV and power-ups 725, 841 and 616 mV at tt, slow_cold and fast_hot: the row reads
  841 mV at slow_cold.
- Cause: the pin steps still forward-bias J2 because GUARD lags the pin's 96 ns edge. On the
  same schematic the follower slews at 3.9 V/us up and 2.9 V/us down at slow_cold
  (buf_step.slew_up_vus, slew_down_vus; 3.8 and 2.9 V/us on the
  extraction in CI) and its unity-gain frequency in the stab bench is 2.8 to
  3.9 MHz there (revision 3: 3.4 to 4.7 MHz): the 2.2 pF that holds the phase margin at 60 deg where both pairs conduct at
  fast_hot also slows the buffer by a fifth. The down slew is set by the
  input pair's tail, I_tail / (CC1 + CC2). The BOOT edges meet the row. The power-ups (S2's
  p-well and START during the supply ramp) belong to the S2 revision.
- Not tried, and named by this analysis: the slew booster of the plan (fold and tail currents
  raised together while the input is far from balance), and a flatter gm over the hand-over,
  so that the Miller capacitors can shrink without losing the margin at fast_hot mid-supply.
