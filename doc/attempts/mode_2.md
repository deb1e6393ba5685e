# Mode row, attempt 2: pin capacitor and break-before-make drivers

Row: mode (project row), at most 300 mV.

- Circuit: revision 2 of alano_buf; an 8.5 pF cap_mim_m3_1 (65 x 65 um) from PIN to VSS in
  alano_esd; break-before-make rail-tie (TIE/TIEB) and S2 well-control (WON/WONB) signals from
  alano_drv.
- Run: the mode bench at slow_cold (`signoff sim signoff/alano.toml mode --corner slow_cold`),
  schematic. The pin-capacitor sweep behind the choice is in doc/review.md (pin node).
- Figure: 623 mV at slow_cold, set by S2's NMOS junction at power-up; on the pin steps J2 read
  291 mV and J3 264 mV.
- Cause: at power-up S2's p-well couples up through its deep n-well on VDD while the logic is
  still dead; the pin steps are now within about 300 mV.
- Next: revision 3 of alano_buf for F1 (attempt 3).
