# Systematic offset spread, attempt 1: revision 5 buffer

Aim (architecture, revision 5): the offset of each buffer without mismatch stays within
0.25 mV over 0.1 V to vdd-0.1 V at every corner. It is not a row of the specification; the
offset row (5 mV) and offset_mc hold with a wide margin.

- Circuit: revision 5 of alano_buf (xschem/alano_buf.sch).
- Runs: the offset bench without mismatch on the schematic (`signoff sim signoff/alano.toml
  offset --corner C --schematic --samples 0`), figures in mV, each buffer (pin and output
  buffer read alike to 0.1 uV):

| corner | at 0.1 V | at vdd/2 | at vdd-0.1 V | offset_sweep (largest magnitude of 17 levels) | spread, at least |
|---|---|---|---|---|---|
| tt | -0.197 | -0.065 | -0.126 | 0.200 | 0.13 |
| slow_cold | -0.214 | -0.100 | -0.141 | 0.231 | 0.11 |
| fast_hot | -0.536 | -0.139 | -0.229 | 0.536 | 0.40 |

  The spread is read from the printed levels only; the 17 levels of the bench lie between.
  Revision 4 on the extraction: 0.57 mV at fast_hot (design review M2).
- Cause, from probe decks of the buffer alone as a follower (schematic, one thread each, not
  committed): two parts. (1) A step between the pair regions: in the PMOS region the offset
  sits 0.12 to 0.2 mV below the NMOS region's. The mirror's two sides differ by the bottom
  cascodes' drain voltages (MN5 drains to yl at 0.69 V, MN6 to gn at 0.48 V at fast_hot;
  through their drain-induced threshold shift bl sits 3 mV above br) and the top cascodes'
  (xl at 1.49 V against gp at 1.39 V; fl 6 mV above fr); the fold devices' output
  conductance turns these into current. (2) An end effect at fast_hot, 0.1 V: the offset
  falls from -0.33 mV at 0.3 V to -0.54 mV at 0.1 V, where MN3/MN4 are 28 to 31 mV and MP1/MP2
  41 to 44 mV from triode and the 3 mV between bl and br costs more current.
- Probes, buffer alone (spread over seven levels from 0.1 V to vdd-0.1 V, fast_hot / slow_cold / tt, mV; margin: the
  loop's phase at unity gain, buffer alone, at vdd/2, fast_hot):

| change | spread | phase at f_u |
|---|---|---|
| revision 5 as built | 0.40 / 0.12 / 0.13 | -111.9 deg |
| RBNC 80 and 76 um (bl lower: pair headroom up, MN3 down) | 0.42 and 0.50 / 0.18 and 0.26 / 0.19 and 0.28 | - |
| RBNC 88 um (bl higher) | 0.43 / 0.08 / 0.09 | - |
| MN5/MN6 28/2 (was 14/1), MBNC 8/2 | 0.31 / 0.11 / 0.11 | -116.3 deg |
| the same and MP5/MP6 112/2 (was 56/1), MBPC 24/2 | 0.31 / 0.13 / 0.11 | -112.6 deg |
| the same with MN5/MN6 42/3, MBNC 12/3 | 0.22 / 0.08 / 0.08 | -117.0 deg |
| the same with the Miller capacitors 44x44 um (stacked) | 0.22 / 0.08 / 0.08 | -112.5 deg |

  The last meets the aim with its margin: in the channel (schematic) pm_pin_track at
  fast_hot read 55.97 deg with the 40x40 um capacitors and 61.2 deg with 44x44 um.
- Why it was not taken: it adds about 1,300 um^2 of device and capacitor area (MP5/MP6 and
  the bottom cascodes four and nine times their area, the capacitors 21% larger), while the
  revision 5 layout already needs about 3,600 um^2 more than revision 4's within the
  32,000 um^2 that the layout may take. It is the fix to try next if the layout leaves the
  room.
- Not tried: making gn sit near yl (the output stage's gate level near the mirror's), which
  would remove the bottom asymmetry at its source.
