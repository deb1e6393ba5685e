# Mode row, attempt 3: revision 3 buffer, drawn

Row: mode (project row), at most 300 mV.

- Circuit: revision 3 of alano_buf (short-L tail and feed mirrors with a bleed, 1.8 pF Miller
  capacitors), the pin node of attempt 2; then alano_buf and alano_tsw drawn and extracted.
- Runs: the mode bench at slow_cold on the schematic buffer, 881 mV (626 mV at tt); in the
  clean-clone CI run with both blocks drawn (`signoff run signoff/alano.toml`), 679 mV at
  slow_cold, J2 on the pin steps, and at least 521 mV at every corner.
- Cause: revision 3 slews at about 5.5 V/us at slow_cold against 10.5 V/us for revision 2, so
  the guards and OUT lag the pin's 85 ns edge again. Behind it: S2's junctions on steps in
  track (the wells follow OUT while MID runs ahead by S2's RC), and S2's p-well and J3 at
  power-up.
- What would be needed: a pin buffer slewing at about 17 V/us at slow_cold (a slew-boosted
  tail), a gate-bootstrapped S2, a p-well pull-down in alano_tsw and a power-good START. Each
  changes the architecture and needs the design review first (doc/review.md, mode row).
