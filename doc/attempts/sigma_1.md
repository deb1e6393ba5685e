# Offset sigma at the range ends, attempt 1: revision 5 buffer

Aim (architecture, revision 5): each buffer's offset sigma at most 0.85 mV at 0.1 V and
vdd-0.1 V, at fast_hot and slow_cold, on the extraction, on CI's draw and two more. It is not
a row; offset_mc (5 mV on every sample) holds on every draw with about 2.5 mV to spare, and
pin_ratio_mc reads 14 and more.

- Circuit: revision 5 of alano_buf, drawn (commit b21a594).
- Runs: `signoff sim signoff/alano.toml offset --corner fast_hot,slow_cold --samples 30 --seed N`,
  N = 1, 2, 3, and CI's own draw (the CI run of 80f7872); sigma by `tclsh
  benches/post/spread.tcl` (doc/review.md, "Buffer revision 5"). Met on CI's draw (0.76 mV
  worst, the output buffer at 0.1 V, fast_hot), on seed 1 (0.84 mV worst, the same place) and
  on seed 2 (0.74 mV worst); missed on seed 3 by the pin buffer at 0.1 V, fast_hot: 0.88 mV, with
  sample 30028 at -2.52 mV; every other level and corner of seed 3 reads 0.75 mV at
  most.
- The same seeds on two earlier drawings of revision 5 (commits fd6eea4 and a8f4c5a), which
  drew some devices anew, read 0.62 to 0.93 mV and 0.63 to 0.80 mV for the pin buffer at
  0.1 V, fast_hot. Over these nine draws of thirty samples the sigma there is about 0.75 mV,
  so a draw of thirty reads over 0.85 mV about once in six (the sample sigma of thirty spreads
  by about 13%).
- Cause: at 0.1 V only the PMOS pair works, and its loads take their share over its gm. By the
  kit's Pelgrom terms at fast_hot (probe decks of the buffer alone, not committed): the PMOS
  pair's own Vt difference 0.50 mV, the bottom mirror MN3/MN4 0.36 mV, the fold tops MPF1/MPF2
  0.29 mV and the mirror's degeneration resistors RM3/RM4 0.26 mV, together 0.73 mV.
- Not tried, each named by this analysis and each needing area beyond the 31,530 um^2 of the
  drawing within the 32,000 um^2 that the layout may take: the mirror's resistors at four times
  their area (two 5.73 um strips in parallel, each twice as long; about 0.69 mV, some 1,600 um^2
  of resistor), the PMOS pair at 192/6 (about 0.70 mV with its gm, some 1,000 um^2 with its
  row's height), or the fold tops and the mirror at a longer L with W to match (their share
  falls as 1/L, their area grows as L^2). A larger tail raises the PMOS pair's gm for every load
  term but costs supply (the buffer is at 139.6 uA of its 140 uA at tt) and phase margin.
