# Records on the channel model

These records are too long for CI, so they run on the real-number model (model/alano_channel.sv)
and not on transistors. The model takes its figures from the model bench's block simulations;
model/alano_params.svh holds the sets made by `make params` (schematic of alano_esd, alano_drv
and alano_bias, extracted alano_buf and alano_tsw, capacitance only). Against the transistors on
the function bench's sequence the model agrees within 0.056 mV at tt, 0.32 mV at slow_cold and
0.10 mV at fast_hot (model_held, `make params`, revision 5 of alano_buf, commit b21a594). The
linearity and long-hold records below are from `make records` on those sets; the crossings and
the short tracks further down are from revision 4's sets and were not run again.

`make records` runs tb/alano_model_records.sv in Icarus once with the tt set and once with the
fast_hot set, and benches/model/records.tcl reads the results. Every figure below is from the
model.

## Linearity of the held value

The sweep has 256 pin levels from 0.1 V to 1.7 V at vdd = 1.8 V, bootstrapped, 2 us of track
each, with the held value read 0.9 us into a 1 us hold, at the set's own temperature. A
least-squares line of held value against pin is fitted. INL is the largest departure of a held value from
that line, and DNL the largest departure of a step of held value from its step of pin.

| parameter set | gain | offset | INL | DNL | worst held - pin |
|---|---|---|---|---|---|
| tt (27 C) | 1.00254 | -1.60 mV | 0.57 mV | 0.025 mV | 3.18 mV |
| fast_hot (125 C) | 1.00368 | -2.37 mV | 0.51 mV | 0.032 mV | 4.25 mV |

The gain error comes from the pedestal, which grows from about -0.5 mV at 0.1 V to 4 to 7 mV at
vdd - 0.1 V. The INL is the bend of the two buffers' offsets near the ends of the range. The
fast_hot set was characterised at 1.98 V, so at 1.8 V its figures are read at the same pin levels
on its own grid and the record is an estimate for that supply.

## Long holds at 125 C

Each hold follows 5 us of track and lasts 100 ms, at 0.1 V, 0.9 V and 1.7 V, first bootstrapped
and then rails-tied (guards on the rails, the middle node on VSS). The model runs at 125 C with
both sets. Droop is the fall over the first millisecond.

| parameter set | mode | droop at 0.1 V | at 0.9 V | at 1.7 V | fall after 100 ms (0.1, 0.9, 1.7 V) |
|---|---|---|---|---|---|
| tt | bootstrapped | 0.019 mV/ms | 0.0019 mV/ms | 0.0048 mV/ms | 1.9, 0.19, 0.48 mV |
| tt | rails-tied | 13.2 mV/ms | 17.0 mV/ms | 19.7 mV/ms | to 0 V within the hold |
| fast_hot | bootstrapped | 0.055 mV/ms | 0.0073 mV/ms | 0.0072 mV/ms | 5.5, 0.73, 0.72 mV |
| fast_hot | rails-tied | 26.4 mV/ms | 34.0 mV/ms | 38.6 mV/ms | to 0 V within the hold |

Bootstrapped, the worst droop is 0.055 mV/ms at 0.1 V with the fast_hot set, within the
specification's 2 mV/ms (the droop bench's CI figure on transistors at fast_hot is 0.069 mV/ms, CI of 80f7872).
Against revision 4's sets the bootstrapped droop at 0.1 V fell three- to fourfold. The sets differ in the
hold node's capacitance (C_HOLD 7.8 against 6.5 pF at tt: the output buffer's larger input
pairs) and in the buffers' offsets; which of the two moves the droop was not run. The
rails-tied holds fall to 0 V. That part of the record is not trusted below 0.1 V, because the
model's leakage is characterised from 0.1 V to vdd - 0.1 V and held flat outside it, so the fall
toward VSS is an extrapolation.

## Agreement at the crossings

The model bench also ran once at the four crossings of the specification's ranges that
`make crossings` uses (`signoff sim benches/records.toml model --corner NAME --samples 0`, the
model's figures made at each crossing). model_held, worst held-value difference between model
and transistors:

| crossing | held_err_mv |
|---|---|
| ss, 1.98 V, -40 C | 0.155 |
| ff, 1.62 V, 125 C | 0.293 |
| ff, 1.98 V, -40 C, res and cap high | 0.187 |
| ss, 1.62 V, 125 C, res and cap low | 0.206 |

## Tracks shorter than the minimum

A bootstrapped track shorter than T_WELL (S2's wells reach FB 0.62 us after TRACK rises at tt,
0.75 us at slow_cold, 0.64 us at fast_hot) ends with S2's wells still on the rails, and the model
then applies the short-track pedestal of its hold block transient (-1.58 mV at 0.1 V at tt,
-1.79 mV at fast_hot) in place of the ordinary one. `make modelshort` runs the model bench's
comparison with the last level (a 0.22 V step down to 0.1 V) tracked for 0.3 us instead of 1.5 us,
so that level is both under-settled and kicked:

| run | held_err_mv, model against transistors | transistors' worst held - pin |
|---|---|---|
| tt, 0.3 us | 1.61 | 6.96 mV |
| fast_hot, 0.3 us | 0.71 | 4.26 mV |

A first model with one pin capacitance, taken at vdd/2, gave 5.02 and 4.10 mV here. The
pin's capacitance runs from 7.96 pF at 0.4 V to 9.23 pF at vdd/2 (fast_hot), so its time
constant near 0.1 V was 15% long, which after 3.5 time constants is a few millivolts. The model
now carries the pin capacitance on its grid of levels. The 1.6 mV left at tt is in the settling
of a sample that is still 7 mV from its level; the 1 mV row applies to tracks of at least the
minimum, where both agree within 0.4 mV.

## Not covered

The model keeps the offsets and pedestal of the characterising temperature when TEMP_C is
changed. Only the leakage and the pin current follow temperature, interpolated between their
27 C and 125 C points. The 125 C long holds with the tt set therefore use tt offsets from 27 C.
