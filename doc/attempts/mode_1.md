# Mode row, attempt 1: first landing

Row: mode (project row), worst forward bias of a pin-side junction or of S2's junctions, at
most 300 mV.

- Circuit: revision 2 of alano_buf, no capacitor on the pin node, the guard TGs and the rail
  ties driven from one signal pair (BON, BONB), before the rail ties and S2's well control got
  signals of their own.
- Run: the mode bench in the clean-clone CI run of the first landing (`signoff run
  signoff/alano.toml`), schematic.
- Figure: 757 mV at slow_cold, J2 on the full-scale pin steps.
- Cause: the pin moves within a few ns through 10 kOhm (0.61 pF, mostly to the guards), well
  ahead of the pin buffer, so GL lags PIN by nearly the whole step.
- Next: a MIM capacitor from PIN to VSS to slow the pin below the buffer's slew, and
  break-before-make rail ties (attempt 2).
