# Design failures

Each failure met while building runrc, with its cause and the fix. Every
figure here comes from schematic simulation unless the note says that it
came from the extracted core. Figures under Bias come from
`signoff sim` runs of ptat_start and follower_ac, those under Ladder from
ladder_dc and design decks of one switch or path, those under Timing core
from the delay bench, and those under Whole circuit from copies of the
startup_cal, trim, drift and mismatch decks rerun with other solver settings
(code 0 or code 39 at tt, the drift run at tt, mismatch sample 12 at
ss_cold). The design decks and the copies were kept outside the project, at
the corner each note gives; all figures were taken before the last
clean-clone run, whose own figures are in the README.

## Bias

- **ptat_start read half the current.** The sense copy's drain also fed the
  load's own diode, so the ammeter saw 75 nA of 150 nA. The sense copy is now
  a bare PMOS into the ammeter.
- **Start-up held off during the supply ramp.** Gate coupling made vbp ride
  up with vdd and displacement current floated vbn to about 0.5 V, so the
  current sense kept the pull-down off and ss_cold settled about 60 us after
  a 20 us ramp. A 0.2 pF MIM from vdd to the start node now turns the
  pull-down on early in any ramp (11 to 23 us over the corners).
- **Pull-up stack on lvt devices.** A restart pull-up of lvt devices gated by
  vbn drew 29 nA standing at tt and 60 nA at ff. It is a stack of eight
  pfet_01v8 W=0.42 L=20 instead, a few nA standing.
- **Follower probes read nothing.** `alter @vprobe$n[acmag]` inside a
  `foreach` had no effect, so every loop read -999. Each `alter` is written
  out in ``follower_ac.sp``.
- **follower_hi phase margin against offset.** Pair W=4 L=4 with mirror L=4
  gave 61 degrees at tt; pair W=2 L=4 with mirror L=2 gives 68 to 71.
- **follower_hi offset moved with vdd.** At tt and 0.66 V in, it went
  from 5.8 mV at 1.5 V to 11.8 mV at 1.98 V, because the mirror's diode
  node follows vdd while the output sits at the input, and the pair's drain
  conductance turned that difference into offset. A mirror of L=4 cut it
  only to 11 mV/V and cost 5 degrees of margin. Each input is now a
  self-cascode, the W=6 L=8 device under a W=24 L=1 device on the same gate,
  which holds the matching device's drain about 75 mV above the tail. The
  offset at the lowest code went from 0.90, 2.87 and 4.00 mV to 0.10, 0.28
  and 0.37 mV at 1.5, 1.8 and 1.98 V at tt (offset bench of
  records/runrc_records.toml, --samples 0), and the frozen-code drift at
  ss_cold on the extracted core of 3d93087 from 1.96 to 1.28 %. The
  cascodes lower the mirror pole, so the output MIM grew from 0.5 to
  0.7 pF to keep 65 degrees at ff_hot. follower_lo's offset was already
  flat within 0.02 mV over the supply.
- **Two-stage follower_hi.** A Miller-compensated follower with a PMOS
  output stage held the offset within 0.04 mV over the supply, but at the
  same 34 nA it settled a 0.1 V step in 28 us against 7 us, and the drift
  bench's code sweep at ss_cold stopped on an 821 ns runt on clk_out 12 us
  after a code step. Faster versions with wide loads lost the matching
  (2.9 mV sigma for each W=4 L=8 lvt load).
- **Follower phase margin with long loads.** Mirror loads of L=20, sized for
  offset, left 50 degrees at tt (follower_ac, records/runrc_records.toml),
  because the mirror pole fell near the loop's unity-gain frequency. A 0.5 pF
  MIM at each follower output now sets the dominant pole well below it: 69
  and 74 degrees at tt, 72 and 78 at ss_cold, 66 and 70 at ff_hot (high and
  low follower, worst case of each).
- **No lvt model at W=0.42, L=30.** nfet_01v8_lvt and pfet_01v8_lvt at
  W=0.42, L=30 stopped ngspice with "could not find a valid modelname" at
  ss_cold, while L=20 ran. Each follower load is two devices in series.
- **follower_lo tail out of saturation.** A pfet_01v8 pair of W=10 L=8 left
  the tail source 0.13 V against a vdsat of 0.16 V at ss_cold with vl at
  0.41 V, and the tail carried 21 nA (design deck of the offset chain). A
  pair of W=20 L=4, the same area, leaves 0.19 V and 24 nA.
- **ptat over its current budget** (open). ptat drew 522 nA at tt against
  the 350 nA line, because its vbn leg was a full unit. The leg is now half
  a unit (pfet_01v8_lvt W=1 L=10 into an nfet W=0.5 L=10 diode), which
  leaves vbn and every sink where they were, and ptat draws 461 nA at tt,
  378 nA at ss_cold and 601 nA at ff_hot (ptat_start, schematic), still
  above the line. The loop's phase margin stayed at 88 degrees and start-up
  at 26 to 33 us.

## Ladder

- **vh_tap settles slowly after the largest step** (open). With the first
  tree, 0 to 63 settled to a tenth of a step in 14 to 18 us, not 5 us (9 to
  11 us with the present tree, 55 to 0 up to 14.6 us). The res_high_po pieces have
  about 0.65 pF to substrate, mostly in R2, which with 6.6 MOhm makes a mode
  of about 4 us that the tree's charge lands in. 0.35 um pieces cut the time
  constant to 1.9 us but break the 0.69 um rule for R2. The error left in a
  calibration count is 0.03 code step or less.
- **Standard-Vt switches do not conduct at ss_cold.** A standard pair with
  L=1 reached 15.6 MOhm at 0.9 V and 1.5 V. The switches are lvt.
- **pfet leakage at 1.5 V.** A first leakage deck read 124 pA into the
  selected path at ff, 70 C, 1.5 V with L=0.35 pfets and 16 pA with L=1. A
  later deck showed that ngspice's default gmin adds about 2.6 pA for each
  node of the path; with gmin at 1e-18 the transmission-gate tree leaked
  1.1 pA and the present tree 4.9 pA at most (ff, 70 C, 1.5 V, code 63).
  These leakage figures come from design decks outside the project's
  benches; no bench of the project measures leakage yet.
- **The gate tree was half the CPU time of the whole circuit.** 126
  transmission gates were 252 of about 400 MOS, and removing the tree cut a
  whole-circuit transient by 40 %. Each switch is now one lvt device, picked
  by the voltage range of the taps below it: an nfet where the highest tap at
  70 C is 0.95 V or less, a pfet where the lowest tap at 0 C is 0.70 V or
  more. That is 78 nfets and 48 pfets, and the whole circuit runs in half the
  time. The worst one-code step now settles in 9.8 us (ss, 0 C, 1.98 V)
  against 10.6 us before.
- **Bench sampled before settling.** With 5 us per code the carries had not
  settled and the steps read -4700 %. The bench gives each code 40 us.
- **Trapezoidal ringing of the ladder current** by about 300 nA from point to
  point. The bench uses Gear integration.

- **Current units of W=2 L=10 matched to 1.8 %.** One ngspice run of 40
  copies of each device at tt read a current sigma of 1.82 % for
  pfet_01v8_lvt W=2 L=10 at 150 nA, because the lvt PMOS has the kit's
  largest Vt mismatch (sw_mm_vth0 10.9 mV um). With the ramp's NMOS mirror
  at W=1 L=10 (2.1 %), the units alone gave about 2.7 % of period sigma
  against a 1 % line. Every copy of I in the matched group (ptat's two
  units, the ladder unit, XMup, XMref, XMhold) is now W=4 L=20 (0.91 %) and
  the NMOS mirror W=4 L=20 (0.68 %); L=20 is the longest lvt bin. The
  larger gates slowed ptat_start from 22.7 to 32.9 us at ss_cold.
- **Switch windows no longer fitted the taps.** With R_b cut to 2.97 MOhm
  (vl 0.45 V at 27 C) the level 4 and 5 subtrees spanned 0.68 V at 0 C to
  0.96 V at 70 C, in neither the nfet window (0.95 V at 70 C) nor the pfet
  one (0.70 V at 0 C), and tools/ladder_taps.tcl stopped. A node whose taps
  span both windows now gets a transmission gate (one of 126 switches with
  the present law).
- **Fixed-width resistor names change no value here.** In the models that
  signoff loads (libs.tech/combined), sky130_fd_pr__res_high_po_0p69 and
  _0p35 are the generic device at that width: 46.77 kOhm for 0.69 by
  98.19 um and 97.94 kOhm for 0.35 by 97.47 um at tt, 27 C, under either
  name (one-line operating point). The 6.5 % and 13.9 % higher values come
  from the separate models of libs.tech/ngspice, which no bench loads.
  Every resistor is written with the fixed-width name anyway, since Magic
  draws and extracts those devices.

## Timing core

- **Time step.** A 20 ns maximum step read the core's period 0.4 % short and
  showed a 6 % change of T_D with supply that was numerical. The delay bench
  runs with a 2 ns maximum step.
- **Trapezoidal ringing.** Logic nodes rang 0.1 V past the rails. Gear
  integration.
- **Crowbar current.** The slow return edge of each comparator's second stage
  put 0.4 to 0.75 pC per edge through the next inverter; comp_hi averaged
  260 nA at ff_hot. Always-on long-channel limiters in series on that side.
- **lvt PMOS leakage in logic.** pfet_01v8_lvt at L=0.35 leaks 280 nA/um at
  ff and 70 C; reset sat at 0.57 V and the latch drew 650 nA. Every logic
  PMOS is pfet_01v8 at L=0.35.
- **Starving from vbp.** Unit copies on vbp starving the inverters fell into
  triode when idle and kicked vbp by 9 mV per edge, and made T_D change 4.2 %
  with supply. Starving was removed.
- **Long-channel inverter gates.** L=4 gates on the second-stage node added
  14 fF and 25 to 35 ns of delay. The long channel is a series limiter
  instead.
- **Matched gain stage on long loads.** With the comparator loads and XMgain
  all at W=0.42 L=20, t_hi and t_lo rose to 1.15 and 1.18 us at tt (delay,
  records/runrc_records.toml), because stage1 has to swing about a Vsg onto
  the large XMgain gate. XMgain stays W=0.42 L=1, and its mismatch is divided
  by the first stage's gain.
- **Standard-Vt pair in comp_lo.** A pfet_01v8 pair of W=4 L=10 gave t_lo of
  1.14 us at ss_cold, because the tail rose near vdd and starved the tail
  copies. The pair is now pfet_01v8 W=30 L=1, whose weak inversion leaves
  the tail 0.26 V below vdd at ss_cold with vl at 0.41 V (delay bench).
- **comp_lo offset against t_lo.** t_lo grew with the pair's area, because
  stage1 slewed up from vss on every crossing and the mirror node fell from
  its 0.42 I level. At tt, W=4 L=4 with loads of L=16 gave 0.40 us, W=8 L=3
  with L=12 gave 0.37 us (4.2 mV sigma at ss_cold) and W=8 L=2 with L=8
  gave 0.30 us (5.3 mV). A clamp from the mirror to stage1 now holds stage1
  about 0.1 V below the gain stage's threshold and the mirror at its
  balanced level, and its gate comes from replicas of XMgain and XMclamp.
  The figures below are schematic, offset bench at ss_cold and ff_hot with
  40 samples, and delay bench at tt, ss_cold and ff_hot.
  - A clamp with its gate on the mirror (XMclamp as a diode, W=1 L=1)
    held stage1 at 0.20 V against a trip level near 0.48 V at ss_cold, and
    t_lo rose to 0.65 us. Its gate moved to the replica stack.
  - The standard-Vt pair W=30 L=1 with standard-Vt loads of 0.42/10, a
    W=1 L=1 clamp and replicas at XMgain's size gave 2.86 and 2.64 mV
    sigma, with t_lo 0.19, 0.29 and 0.12 us. The loads were too short, and
    the small clamp and XMgain leaked a varying current at the trip point.
  - The cell holds loads of two 0.42/10 in series, a W=2 L=1 clamp, XMgain
    at W=0.42 L=2 and its replica at twice that: 2.37 and 2.21 mV sigma,
    t_lo 0.29, 0.43 and 0.20 us, and T_D 0.4 % lower at 1.98 V than at
    1.5 V (tt). The mean offset is -7.0 mV at ss_cold and -2.8 mV at ff_hot
    (-6.6 mV at ss_cold before), mostly the crossing delay on the bench's
    ramp.
  - A pair of W=30 L=1.5 gave only 2.33 and 2.10 mV, with t_lo 0.31, 0.46
    and 0.21 us and more gate on vc, so the pair is no longer the main term
    and stays at L=1.
- **Comparator gates on vc** (open). The larger pairs add about 5 % to the
  ramp capacitance (up slope 0.0711 to 0.0675 V/us at tt, delay bench), and
  the period at tt grew from 7.08 to 8.09 us with the longer crossings.
- **Sample order.** comp_hi read 2.71 mV and then 2.05 mV sigma at ss_cold
  (offset, 40 samples) with its own sizes unchanged, after the followers
  gained devices. Devices added ahead of a cell change the random draws its
  devices get, so a sigma over 40 samples moves by its own spread (about
  11 %) when another cell changes. Sizes are compared in one run.
- **MIM edge capacitance.** 16.2 um units gave 2.139 pF. They are 16.05 um.
- **ramp over its current line** (open). The ramp draws 496 nA at tt
  against 450 nA, because the dump node is held by a diode with a standing
  1.25 I. The whole circuit still draws 1.39 uA at tt (supply row 3 uA,
  stretch 1.5 uA).

## Drawn core

Figures here come from `signoff extract` and `signoff sim` runs of the
extracted runrc_core, as each note says.

- **The first drawing slowed the oscillator by a fifth.** Every net ran on a
  long metal 2 track across the block, so vc carried 131 fF of wiring and
  each comparator's inner nodes 10 to 12 fF. The whole circuit at tt ran
  124.6 kHz at code 2 and 56.1 kHz at code 61 against 157.0 and 64.1 kHz on
  the schematic (mismatch bench, --samples 0), about 1.3 us more T_D per
  period and 6 % more C. The comparators and the ramp switches now sit in
  one cluster on a shared channel, so comp_hi's inner nodes carry 5 to
  12 fF. comp_lo's W=30 pair spanned about 80 um, so its tail, mirror and
  stage1 carried 51, 36 and 33 fF, and the law is fitted to the extracted
  circuit (T_D 1.20 us, C 2.33 pF at tt against 0.79 us and 2.15 pF on the
  schematic).
- **comp_lo's inner wiring.** The pair now stands upright with its loads,
  clamp and gain stage under it, mirror and stage1 run straight up from the
  loads between the pair's gate stubs, and each drain of the pair faces only
  a drain of its own side or an end dummy. Tail, mirror and stage1 carry
  37.8, 21.0 and 13.1 fF (extracted core of 07730f4). About 23 fF of the
  tail is the pair's n-well to the substrate, which only fingers sharing
  diffusion would shrink, and the script draws every device as a cell of
  its own. vc still carries 133 fF, most of it the MIM's top metal (next
  note) and an 80 um track to comp_lo's last gate.
- **The schematic did not predict the drawn circuit.** Every W=4 L=20 unit
  was drawn as two W=2 fingers, which the kit's models bin differently (two
  W=2 devices carry 7.9 to 9.4 % more current than one W=4 at the same
  gate voltage), while ptat on the schematic set vbp with single W=4
  devices. LVS passed, because netgen merges parallel fingers, and the
  schematic ran 16 to 17 % fast of the extraction at code 32. Every device
  in the cell files is now written with the finger width and count that
  the script draws, ptat's units the same way, and the ladder's windows
  are derived at the unit current that really flows (149.3 nA at tt,
  ladder_dc biased by ptat). `make drawn-gap` records what remains in
  doc/drawn_gap.md.
- **Comparator loads were not common-centroid.** Below W=0.84 the script fell
  back to A B between dummies, and comp_lo's series stacks sat 1.8 um apart
  in the same orientation. comp_hi's loads are now series halves of L=7 like
  comp_lo's, so both comparators' loads are drawn D O O D with each stack
  on both end or both middle places, its halves in opposite orientations,
  and a dummy at each end of the row.
- **Magic counts the MIM's own top metal as wiring.** About 96 fF of vc's
  141 fF to vss appears on a lone extracted 2 by 2 MIM cell, because metal 4
  over the grounded bottom plate is extracted as wiring on top of the MIM
  device's own model. It adds about 4.6 % to C in every extracted run. The
  trim law absorbs it, since the law is fitted to the extracted circuit.
- **Latch-up rule LU.3 on the wide comp_lo pair.** With two fingers of
  15 um, p diffusion lay more than 15 um from an n-tap. Wide pairs are now
  drawn as several A B B A groups of fingers of 5 um at most, with a well
  tie between groups and at both ends.
- **Fingers spaced at the full device width.** The row placer advanced by the
  whole W of a device for each finger, which left 15 um gaps between 5 um
  fingers. It now divides W by the finger count first.
- **Lengths read from the ladder.** The first script assumed 64 pieces of R_b
  and 28 below tap 0, and LVS failed (R_b 6217.6 um long in the schematic,
  5527 um in the layout) when the law moved. The script counts the pieces
  in cells/ladder.spice and fails on an odd count, which would put vl_tap at
  the top of the array.

## Whole circuit

- **Both stretch rows missed on the first drawn core.** The clean-clone
  `.ci/run` of c966bea read drift 1.83 % at ss_cold (stretch 1.5 %) and a
  supply current of 1.53 uA at tt (stretch 1.5 uA). The largest supply term
  of the drift was follower_hi's offset, which followed vdd (0.55 to 3.63 mV
  of the followers' combined offset from 1.5 to 1.98 V), and ptat's vbn leg
  drew a full unit. follower_hi's inputs are now self-cascodes and the vbn
  leg is half a unit: drift 0.76, 1.28 and 0.63 % at tt, ss_cold and ff_hot
  and 1.392 uA at tt in the clean-clone `.ci/run` of 62c892d, extracted
  core, so both rows are met at the first attempt each. The drift record of
  4102b8b still has one seed above 1.5 % at ss_cold (sample 3, 1.66 %).
- **Maximum time step.** With a 200 ns maximum step the whole circuit ran
  7 % fast (158.7 kHz against 147.5 kHz at code 0, tt), trapezoidal or Gear,
  because the comparators' internal nodes hold less charge than ngspice's
  charge tolerance, so the truncation error never limits the step across a
  crossing. Lowering the charge tolerance did not help. At code 39, tt,
  without bypass, a 5 ns step gives 99.48 kHz, 10 ns 99.64 kHz (+0.15 %),
  20 ns 99.83 kHz (+0.35 %) and 50 ns about +1.3 %. Every whole-circuit
  run but supply uses 10 ns.
- **CPU time of the reference clock.** A 4 MHz pulse source makes four
  breakpoints a cycle for the whole circuit and cost 870 CPU seconds per
  simulated millisecond. The reference is a clipped sine from a 1 kOhm source,
  about half the cost.
- **Sparse solver.** KLU took 40 % of the time of Sparse 1.3 at the same
  accuracy.
- **Device bypass.** ngspice's bypass halved the time but made the period
  wander by 0.2 % from one period to the next at a fixed code (0.19 kHz
  standard deviation at 99.3 kHz with a 5 ns step, 0.016 kHz without), which
  read as trim steps of -0.25 to 2.9 kHz. Bypass is off.
- **Spurious latch flips.** In one mismatch sample at ss_cold the latch's
  output jumped to 0.85 V and back within one 14 ns step while set and reset
  were both low, a 6 ns runt on clk_out that the code-61 measurement read as
  112 kHz instead of 56 kHz. With trtol=1, which ngspice already forces when
  XSPICE devices are in the deck, that runt was gone, but the drift run at tt
  then showed a 3 ns runt at 131.5 us, again with set and reset low and chg
  falling to 0.27 V for one step, and read 15.5 % of drift. Rerun with a
  10 ns step, with Sparse instead of KLU, with reltol 1e-4 or with abstol
  1e-14, the same stretch has no runt. With set and reset low the latch
  holds either state, so the equations of one long step have two
  solutions, and its nodes hold less charge than the truncation check's
  floor (chgtol, 10 fC), so the check can pass a step that lands on the
  wrong one. Every whole-circuit run uses a 10 ns step and trtol=1, which
  makes these flips rarer but does not rule them out (see the runts at
  comp_lo's decisions below).
  freq.py fails a run that holds any high or low pulse under 1 us inside
  its windows, so that a runt is never averaged into a figure.
- **Trim slots too short after the comparator resize.** T_D grew from 0.30
  to about 0.79 us, so the trim law's frequency ran 8 % above the circuit's
  and a slot of 3.3 law periods held fewer than two whole periods at the
  top codes (trim at tt, freq.py: "fewer than 2 whole periods"). Slots are
  3.6 law periods.
- **Untrimmed spread above its 3 % budget** (open). The frequency's sigma
  at code 2, ss_cold, where the threshold swing is smallest, over three
  recorded attempts: 10.4 % with the first circuit (36 samples, schematic);
  2.9 % over 20 samples on the schematic after the comparators, followers
  and current units were sized for offset and matching (mismatch, CI's 20
  seeds); 3.22 % over 40 samples on the extracted core (make
  mismatch-record), because the extracted comparators' longer crossing
  delays made the law take R2 at code 2 down from 1.18 to 0.93 MOhm, which
  shrinks the swing that the offsets act on. The rows mismatch_cover (worst
  6.6 kHz) and mismatch_cover_lowrc (worst 16.0 kHz) are met.
- **Runts at comp_lo's decisions in an ff_hot mismatch sample.** Sample 18
  at ff_hot put a 1.0 ns high pulse on clk_out in 11 of the 29 periods
  after 30 us of one mismatch run (the 90 us bench of 33132e8 on the
  extracted core of 1c03685), and the real rising edge followed each runt
  by 7.8 to 9.7 ns. The saved nodes show a wrong solution of the solver,
  not the circuit. At 38.318 us set was at 0.20 V and rising, and after
  three 10 ns steps ngspice took a 1.17 ns step that ends with the latch
  flipped (q 1.78 V, q_b 0.016 V, chg_b 0.07 V, clk_out 1.84 V) while set
  was at 0.22 V and reset at 0 V. The latch fell back within 0.3 ns and
  flipped for real 8.6 ns later at set = 0.88 V. Rerun with a 1 ns maximum
  step and reltol 1e-4, the same decision gives one clean edge, with q_b
  through half supply at set = 0.87 V, and comp_lo's stage1, stage2 and
  clamp bias move smoothly in both runs. The whole run with chgtol=1e-15,
  reltol=1e-4 or a 5 ns maximum step has no runt, at 1.9, 1.9 and 2.3 times
  the CPU time, and itl4=50 does not help. The options stay as they are,
  because freq.py fails any runt. The own row clean_clock_ff holds sample
  18 at ff_hot at code 2 with the standard options. It reads 5 runts on the
  extracted core of 1c03685 and none on the schematic or the redrawn core.
  The finger split changed every mismatch draw, so sample 18 is no longer
  the draw that the record met, and the review's 0.44 ns pulses were not
  reproduced.
- **Runts in another ff_hot sample on the present core** (open). The
  mismatch record of 4102b8b (`make mismatch-record`, doc/records.md) failed
  sample 20 at ff_hot: five 0.47 to 0.49 ns high pulses on clk_out, each 8.1
  to 9.0 ns before a real rising edge, the pattern of sample 18 above. The
  same deck cut to 62 us and rerun with a 1 ns maximum step and reltol 1e-4
  (one ngspice run, 104 s of wall time) gives 16 edges and no runt, where
  the 10 ns run has two runts before 62 us, so it is taken as the same fault
  of the solver. The record keeps the sample as failed. The whole-circuit
  benches still run with the 10 ns step, and clean_clock_ff holds sample 18
  only, so a solver runt at ff_hot in CI would fail its row rather than pass
  unseen.
- **Bridge port count.** An adc_bridge with eight inputs and seven outputs
  crashed ngspice in its digital library rather than reporting an error.
  Every bridge in the decks lists equal ports.

## Model

Figures here come from `signoff sim signoff/runrc.toml model` on the
extracted core at the corner each note names.

- **Swing table stopped on a timestep too small.** The first swing run held
  the ramp still and stepped the code in a transient, one code every 12 to
  20 us. With nothing else moving, ngspice stopped at a trim edge on a
  timestep too small in a ladder resistor or the PTAT start node (at tt,
  after 1 to 13 codes, with 5 ns or 50 ns edges and with trtol=1 or 7).
  The swing of every code now comes from a DC sweep of a bench voltage that
  is decoded into the six trim bits, so each code starts from the operating
  point of the one before. The 64 codes take about 40 s of one core.
- **Model fast by 0.95 % at ss_cold.** With the settled swing of the ladder
  and followers, the model read 84.34 kHz at code 32 against 83.55 kHz on
  the transistors (0.49 % at tt, 0.34 % at ff_hot). While the ramp runs,
  both comparator inputs kick the follower outputs, and the swing that the
  comparators see at their crossings is 1.2 to 1.6 mV wider than the
  settled one. The kick is now taken from the ramp run at code 32 and added
  to the swing of every code, which brought ss_cold to 0.38 %.
- **Model slow by 1.1 % at ff_hot on the drawn core.** With every unit
  drawn finger by finger, the extracted ramp nets grew (xramp_up 47.8 fF,
  xramp_down 36.8 fF, xramp_dump 44.2 fF), and at each turn the ramp's
  inner nodes share their charge with vc: vc jumps up by 4.3 to 7.4 mV where
  the charge starts (and by -1.8 to 2.1 mV where the discharge starts). The
  model counted the whole swing at the slope, so it read 106.08 against
  107.04 kHz at tt (0.89 %), 0.32 % at ss_cold and 138.07 against 139.6 kHz
  at ff_hot (1.10 %), and model_agreement failed at ff_hot. Turning the ramp
  run round 0.05 V beyond each threshold instead of 0.1 V made ff_hot worse
  (1.30 %), so the turn's distance was not the cause. The ramp run now
  measures each jump as the distance from the turn (chg at mid-supply) to
  the next crossing less what the new slope covers in that time, and the
  model takes it off the swing of the half that starts there: 0.18, 0.13
  and 0.45 % at tt, ss_cold and ff_hot (`signoff sim signoff/runrc.toml
  model`, extracted core of acd8405 with this bench). The jumps are held at
  every temperature and supply.

## CI time

- **Summed CPU time twice the aim** (open). With the model bench (about
  300 s a corner), the ramp bench and its fault, and the routed logic in the
  supply bench (3,400 more transistors, about 17 minutes for 350 us), CI's
  CPU time went well past the 4,800 s aimed at. The supply run now measures
  four whole periods after the eighth in 180 us (1.5256 uA against 1.5264 uA
  over ten periods in 350 us), and a clean-clone `.ci/run` of 0e9db01 with
  it took 9,726 s of CPU time and 1,620 s of wall time on 8 cores. The
  mismatch runs then gave each code four law periods after a 60 us start in
  place of five after 90 us. On samples 1 to 4 at ss_cold that moved each
  frequency by 0.2 % or less (cover 16.27 to 20.14 kHz against 16.24 to
  20.14 kHz, and 17.10 to 19.41 kHz against 17.27 to 19.57 kHz with the low
  passives) and took 61 s of wall time per sample against 84 s. The
  clean-clone `.ci/run` of c966bea took 7,984 s of CPU time and 1,371 s of
  wall time. Drift (about 1,800 s) and the two mismatch rows (about 2,060 s)
  remain the longest runs, and no part of them has been cut yet.
- **The drawn circuit costs more per simulated microsecond.** With every
  unit written finger by finger and comp_hi's loads in series halves, the
  whole-circuit runs take 4 to 20 % longer for the same simulated time
  (startup_cal 1,190 against 1,144 s, trim 703 against 655 s, and the
  mismatch runs 20 % more per simulated microsecond, summed run times of
  the two clean-clone runs below), and the new rows add their own
  (clean_clock_ff, follower_ac loaded by a runrc_core, the supply deck at a
  10 ns step). The landed tree 3d93087 took 7,948 s of CPU time and 1,367 s
  of wall time in a clean-clone `.ci/run` on this machine; 62c892d took
  8,303 s and 1,618 s, after the drift levels were cut to three periods from
  30 us (drift from 1,801 to 1,456 s of run time), the mismatch runs' start
  to 50 us and the supply average to start at the third rise. The mismatch
  runs now give code 61 1.2 times its four law periods (1.4 before; its
  frequencies moved by 0.1 % or less over the 20 ss_cold samples, the
  covers not at all) and the supply average starts at the second rise
  (1.3941 against 1.3929 uA from the third, 65 us in place of 75 us). A
  shorter transistor run in the model bench failed its own eight-period
  check, so it stays at nine periods. The clean-clone `.ci/run` of 28e9fcf
  with these cuts then took 9,009 s of CPU time and 1,729 s of wall time:
  its benches that had not changed ran 5 to 9 % longer than in the run of
  62c892d, and 394832e, with the same benches, took 9,201 s and 1,806 s,
  so the spread from run to run on this machine is as large as the
  difference looked for. CI's CPU time is not shown to be at or below
  the landed tree's, and the budget stands in signoff/pending
  (budget:ci_cpu). The next places to cut are the drift levels (three
  periods each), the model bench's two ramp runs (60 us of settling each)
  and the trim bench, whose resolution is to be measured first.
