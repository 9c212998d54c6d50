# Schematic against drawn core

We run the whole circuit at code 32 with the core as its schematic and as extracted from its layout, at the
three corners, and split each period into the ramp's part, C_eff dV (1/I_up + 1/I_dn), and the crossings'
part, 2 (t_hi + t_lo), from the block runs of the model bench at the same corner. The turns' part,
-C_eff (j_up/I_up + j_dn/I_dn), is what the jumps of vc save where the ramp's inner nodes share their charge
with vc at each turn. ptat, the followers and the latch are schematics in both views, with the estimated wire
loads of `cells/runrc_analog.spice`.
The runs are `make drawn-gap`, started from commit 52fa15b on a clean tree; each view is one
`signoff sim signoff/runrc.toml model` run per corner (`--schematic` for the schematic).

| Corner | Schematic kHz | Extracted kHz | Frequency, extracted against schematic | Period, extracted against schematic | From the ramp | From the turns | From the crossings | Rest |
|---|---|---|---|---|---|---|---|---|
| tt | 123.24 | 107.04 | -13.15 % | +15.14 % | +7.28 % | -1.54 % | +9.00 % | +0.39 % |
| ss_cold | 98.01 | 85.31 | -12.96 % | +14.89 % | +6.03 % | -0.78 % | +9.43 % | +0.21 % |
| ff_hot | 160.09 | 139.60 | -12.80 % | +14.68 % | +8.48 % | -2.03 % | +7.69 % | +0.54 % |

The period's change and its parts are shares of the schematic's period, positive where the drawn core's period
is longer. The rest is what the sum of the three parts misses of the whole-circuit period: the model bench's
own error at code 32 in both views, and the crossings counted as 2 (t_hi + t_lo) for unequal currents.

| Corner | View | C_eff pF | I_up nA | I_dn nA | dV at code 32 mV | j_up mV | j_dn mV | t_hi us | t_lo us | Crossings' share of T |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | 2.285 | 151.1 | 149.1 | 227.5 | 0.23 | -1.75 | 0.312 | 0.277 | 14.5 % |
| tt | extracted | 2.460 | 151.7 | 148.8 | 229.6 | 6.63 | -0.39 | 0.491 | 0.463 | 20.4 % |
| ss_cold | schematic | 2.553 | 126.9 | 124.8 | 211.0 | 0.26 | -1.59 | 0.409 | 0.400 | 15.9 % |
| ss_cold | extracted | 2.717 | 127.8 | 124.3 | 212.8 | 4.32 | -1.80 | 0.664 | 0.627 | 22.0 % |
| ff_hot | schematic | 2.033 | 190.4 | 188.7 | 254.8 | 0.22 | -1.63 | 0.190 | 0.195 | 12.3 % |
| ff_hot | extracted | 2.212 | 190.2 | 188.9 | 256.7 | 7.45 | 2.14 | 0.297 | 0.328 | 17.4 % |

## Wire in the extracted core

Magic's extraction at tt gives vc 133.4 fF of wire to every other net (the MIM's own top metal among it),
the inner nets of comp_hi 44.2 fF in all and those of comp_lo 90.4 fF. The largest of these and of the ramp's inner nets:

| Net | fF |
|---|---|
| vc | 133.4 |
| xramp_up | 47.8 |
| xramp_dump | 44.2 |
| xramp_vbn_ramp | 39.1 |
| xcomp_lo_tail | 37.8 |
| xramp_down | 36.8 |
| xcomp_lo_mirror | 21.0 |
| xcomp_lo_stage1 | 13.1 |
| vl | 11.8 |
| xcomp_hi_mirror | 9.9 |
| xramp_vref | 9.5 |
| vh | 8.6 |
