# Design failures

Each design failure met on the way: what failed, its cause, its fix (or that it is still open). Figures
come from the schematic unless a line says otherwise; block-level runs were scratch ngspice decks around
one block, whole-circuit runs were `signoff sim` of the named bench.

## OTA and CMFB

- **Bench DC paths of 1 Tohm gave a false operating point.** The OTA railed with VCTL1 at 0.18 V in the
  block's loop deck. Cause: 1 V across 1 Tohm is 1 pA, ngspice's default abstol, so the solver ignores
  the path. Fix: the AC and noise benches hold such nodes through 1e12 H to the level the switches give:
  exact at DC, and above 1 Tohm from 0.2 Hz up. The same failure came back in the first noise bench
  (output common mode 0.8 V off VCM at tt) and had the same fix.
- **PMOS side of stage 1 in triode, A0 54 dB.** PMOS loads (24/2) and cascodes needed 0.48 V of
  saturation voltage where about 0.55 V was left. Fix: 72/2 loads, 96/0.35 cascodes, a 40/0.5 low-Vt
  stage-2 PMOS and a 3.5/2 cascode-bias diode.
- **Cascode bias mirrored from IB did not track.** The input pair's source follows VCMX and O1 follows
  VDD, so a diode or IR bias missed by about 0.3 V at ff 100 C or at SPEED low. Fix: the NMOS cascode gate
  from a 9/11 VDD poly divider (10 uA, not scaled by SPEED).
- **A fixed nulling resistor gave 50 deg at 5 MS/s.** The zero moved into the right half plane at a
  quarter of the current; a triode-MOSFET resistor needed a gate near 1.64 V at 1.8 V and starved its
  mirror. First fix: a 1.3 kohm poly resistor, which left a flat stretch of the loop gain near 0 dB at
  20 MS/s and 52.3 deg at ff 100 C, SPEED low, in the loop bench (limit 60). Fix: 2.6 kohm of poly in
  parallel with a low-Vt NMOS 6/0.5 (gate at VDD, body at VSS), whose gate drive is stage 2's Vsg, so
  the resistance follows 1/gm2 over speed and corner: 73.4 deg worst.
- **The nulling NMOS with its body on its source was too strong at SPEED high** (58 deg at ff 100 C): no
  body effect, the zero went above the second pole. Fix: body at VSS. **A wider one (8.8/0.5) over-lowered
  the resistance at ss -40 C** (59 deg), where stage 2's Vsg is largest. Fix: 6/0.5.
- **Output short alone left 0.35 V across it.** Cc carries the output jump onto O1 and unbalances stage 2.
  Fix: a second P1 transmission gate shorts O1P to O1N.
- **Single low-Vt NMOS CMFB switches at 0.75 to 0.9 V barely conducted at ss -40 C**; the output common
  mode drifted to +113 mV. Fix: transmission gates for all 16 CMFB switches.
- **Stage-2 NMOS loads of 30/0.5 left a 17 mV common-mode error** (the narrow replica did not match the
  loads). Fix: back to 60/1.
- **A positive common-mode loop through the floating input common mode in hold.** Cs carries the output
  common mode onto the OTA inputs, which closes a positive loop through the tail; the stage-1 CMFB has to
  overcome it, so that loop's gain is negative at DC. Open: stable with 19 to 25 dB of low-frequency gain
  margin in the block's loop deck. The project's loop bench first read this loop's margin as 180 deg plus
  the crossing phase (up to 480 deg); it now gives the geometric margin and prints the DC gain and its sign.
- **Output common mode 28 mV high at the end of hold, steady (tt), 76 to 121 mV over corners with the
  warm-up.** The bottom-plate switches kick VCMX by about 110 mV each period; VCMX shares the bias
  divider with VCM, so VCM carries a 35 mV clock-rate ripple (0.818 V at the end of track, 0.783 V at the
  end of hold), and the CMFB took its reference in track. Fix: the CMFB samples VCM onto a 3 pF MIM at
  the end of hold and refreshes from that; hold_cm 16.4 mV at tt. Then fixed at the source (VCM and
  VCMX on their own dividers, in the bias below) and the hold cap removed again.
- **Refreshing in hold and sharing in track amplified track-to-hold differences** by about 1/0.3 through
  the sense divider (-28 mV static at ff 100 C). Fix: keep sharing in hold.
- **A 0.5 pF VCM hold cap diluted the refresh** (convergence 0.57 a period). Fix: 3 pF.
- **Refresh caps of 450 to 900 fF pulled the replica nodes VR1 and VCB1 by 25 to 70 mV**, which did not
  recover within the phase. Fix: 150 fF.
- **60 fF sense with 190 fF refresh left the track common mode so loose that ss 100 C rang from sample
  to sample** (-192, +97, -31 mV). Fix: 100 fF sense, 150 fF refresh: 60 % of the charge error removed
  each period, with the same 250 fF on the sensed nodes in hold.
- **The CMFB's control nodes start far from balance at power-up** (VCTL1, VCTL2 have no DC path and land
  at 0.90 V, putting the stage-1 outputs at 0.06 V and the outputs at 1.68 V at tt), more than the
  benches' 4 warm-up periods absorb: hold_cm 30 mV at ss_cold, 65 mV at ff_cold on the first 2 to 3
  held samples. Fix: larger refresh caps (600 fF a side on the stage-1 loop, 250 fF on the output loop,
  sense caps 100 fF), so each hold leaves 0.14 and 0.29 of the charge error, with 1 pF on VCB1, VCB2 and
  VR1 so the refresh plates no longer pull the replica diodes: hold_cm 9 to 16 mV over the corners
  (track_hold). Weak leakers to set the power-up point were rejected on arithmetic: the 0.5 to 2.5 Gohm
  needed from -40 to 100 C is not in the kit. About two periods are still lost after power-up.
- **The VCM sample-and-hold (3 pF) kept VCM off for 6 to 8 periods after power-up** once VCM had its own
  divider (hold_cm 41 mV at tt): the refresh plates dumped their start-up error into it, returned only in
  P2 through 11 kohm. Fix: with VCM clean, the refresh takes VCM directly and the hold cap is gone.
- **A 400 fF output-loop refresh cap raised the signal-dependent held CM** (-3 to +31 mV at ss -40 C with
  a 7/64 tone; 250 fF gives -9 to +11 mV). Fix: 250 fF.
- **A smaller output-loop sense cap (80 fF) did not speed convergence**: the residual is the hold-to-hold
  change of the control voltage that stage 2 needs while the stage-1 loop settles, entering the output CM
  as Cg/(Cs + Cr). Fix: converge the stage-1 loop faster (600 fF refresh with decoupled replicas).
- **The held output CM followed a near-Nyquist signal (-6 to +20 mV at ss -40 C) and read 24.3 mV over
  the 31/64 fs record** (row hold_cm_nyquist, run 2). A DC sweep moved the CM by only 0.2 mV: the cause
  was the CMFB's minimum switches, which left the refresh caps 30 to 60 mV short of their targets at the
  end of hold (tau about 12 ns at ss -40 C), so the charge they carried away depended on the swing. Fix:
  output-loop switches 4 times minimum, the stage-1 loop's P1 switches 3 times.
- **Wider switches on the control nodes moved the power-up state**: at ff 100 C the NMOS junctions pulled
  VCTL low and the first 5 MS/s samples read +18 to +24 mV. Fix: on the switches from the refresh caps
  to VCTL1, VCTL2 the NMOS stays minimum and the PMOS is wide (6 and 4.5 times).
- **Widening the stage-1 switches onto O1P, O1N cost 10 dB of SFDR** (80 to 70 dB at ss -40 C): the
  600 fF refresh cap then loads the Miller node while stage 1 slews. Fix: those switches stay minimum.
- **A steady -7.5 (tt) to -14.9 mV (ss -40 C) output CM at 5 MS/s** (row hold_cm_5m, 22.9 mV worst in
  run 2): the replicas did not match at a quarter of the current. The kit picks model parameters by
  finger width (the 1.67 um VR1 replica conducted 27 % more than the stage-2 PMOS's 10 um fingers at
  ss -40 C; the 2.5 um VCB2 replica was 6 % weak against 5 um load fingers) and the L = 0.5 IB mirrors
  were 4 to 16 % off through their drain voltages. Fix: each replica is one finger of the device it
  copies, the mirrors L = 2; trimming a wider single device without matching the finger width had fixed
  tt and ss -40 C but put the hot corners at -16 to -25 mV. The replicas cost 0.14 mA (1.70 mA at tt).
  Open: 15.9 mV remains at ff 100 C, 5 MS/s (charge injection of the wider switches and the replicas'
  lower drain voltage); a cascoded replica is the proper fix.
- **Slew below the plan's 0.1 V/ns (0.06 V/ns a side).** With fixed PMOS loads each Cc gets half the tail
  current, so the slew is 0.3 mA / 5 pF; the plan's budget counted the whole tail. Open: hold settling
  still fits (under 1 mV within 17.5 to 18.4 ns of the 23 ns hold in the block's transient deck).
- **Hold-phase noise about twice the budget.** The noise bench reads hold_uv about 210 uV at tt 100 C
  (differential output density 7.5 nV/rtHz, flat to about 300 MHz where the nulling resistor's flat
  stretch puts the loop's crossing) against the plan's 108 uV. The nulling-resistor change alone moved it
  from 205 to 199 uV: the noise is set by stage 2's output-node bandwidth and its NMOS loads. A third
  attempt scaled the OTA for noise (stage 1 at 1.7 times the current with Cc 4 pF, stage 2 at 1.5 times,
  gm2 Rz from about 2 to 1.3, 0.35 pF across the outputs): hold_uv 159 to 171 uV, or 134 to 152 uV with
  250 ohm in the stage-2 load sources, out_uv 165 to 190 uV; neither was kept: the larger gates loaded
  the CMFB's sense caps (hold_cm up to 30.5 mV at ff -40 C) and the degenerated one lost the loop bench's
  operating point at tt SPEED low. Cause found: the kit's NMOS thermal-noise factor at 100 C is about
  1.84 (lvt input pair) and 2.4 (stage-2 loads), not the plan's 2/3, so stage 1 alone gives about
  100 uV at Cc 2.5 pF; and the output noise is kT/C-like (same at both speeds): more stage-2 current
  alone raised it (198 to 212 uV). Estimate for 150 uV: Cc about 6 pF, a 0.8 mA tail and about 2 mA in
  stage 2 (about 3 mA at tt, the supply limit), with the CMFB caps scaled with it. Open.
- **The stage-2 NMOS loads were the largest noise term (84.5 uV each at tt, 100 C).** Cause: the kit's
  standard NMOS in strong inversion has a thermal-noise factor of 3 to 4.5 at 100 C (low-Vt NMOS about
  1.9, low-Vt PMOS about 1.0), and the loads ran at a higher gm than the driver. Fix: low-Vt NMOS loads
  with about 0.15 V of poly degeneration: about 22 uV each.
- **Cc returned to the PMOS-cascode source gave 269 uV and 36 deg.** The OTA's gain flattened at gm1/gm5
  (about 1.3) above gm5/Cc, so the loop gain stayed near 1 up to the second pole; the cascode's 1/gm5 is
  comparable to 1/gm1. Fix: plain Miller with a nulling resistor.
- **A cascoded stage-1 tail alone left the stage-1 CM loop negative.** The OTA's own common-mode loop
  (tail conductance, stage-1 CM resistance, stage-2 CM gain, beta) was about 5, against 1 needed. Fix:
  stage 2 as a PMOS pair whose tail the output CM loop drives, so the stage-1 common mode barely reaches
  the outputs, and 0.15 to 0.2 V across the tail's bottom device.
- **Tail cascode gate and stage-2 tail margin taken from IB through resistors.** Their margin fell to a
  quarter at 5 MS/s, the bottom devices entered triode and the CM loop's sign flipped. Fix: the tail
  cascode gate from a 5/11 VDD divider tap, the stage-2 margin from a quarter-width driver finger.
- **Output loop on the stage-2 loads with a PMOS tail put the output CM 30 to 60 mV low.** Cause: the
  low-Vt tail's output conductance (0.27 V across it, 0.68 V across its replica diode). Fix: the output
  loop drives the tail instead.
- **NMOS cascode in triode at ss 100 C** (DC gain 48 dB, UGF 65 MHz) once the stage-2 tail's margin
  pulled the stage-1 outputs low. Fix: NMOS cascode 80 um and a smaller margin in the VR1 replica.
- **Held output CM 22 mV at ff 100 C (25 mV over the 31/64 fs record), growing with the square of the
  swing** (about 9 mV near zero, 21 mV at full scale, track_hold). The switched-capacitor CMFB has no gain
  of its own: the held CM error is the change in load-gate voltage that stage 2 needs, and at full swing
  the low side's degenerated load (90/0.5 over 0.15 V) neared triode. Fix: loads 135/0.5 over about
  0.09 V (the replica finger and its resistors to match): 8.9 mV at ff 100 C, noise 143 to 145 uV.
- **Held output CM 25.5 mV at ff -40 C, 5 MS/s, on the first samples of the record only** (then under
  1 mV). Cause: the wider stage-2 loads put more gate capacitance on VCTL2, so each share of the 250 fF
  refresh plates removed less of the power-up error (about 0.4 of it was left each period). Fix: refresh
  plates of 400 fF, with the wider CMFB switches of the earlier fix, so the signal-dependent CM that a
  400 fF plate once caused with minimum switches did not come back: 7.0 mV at ff -40 C and 5.1 mV at ss
  -40 C, and sfdr_20m at ss -40 C rose from 65.9 to 72.2 dB.
- **Hold error 12.5 mV at the crossing corner ss, 1.7 V, 100 C with resistors and capacitors low**
  (track_hold at input CM VCM - 50 mV; 5.7 mV at VCM + 50 mV), a gain error of about 1.7 % (`make
  crossings`). Cause: the constant-gm bias raises every current by about half when the poly resistors are
  low (3.5 mA from the supply there), and the stage-1 output common mode (VR1, one low-Vt PMOS diode
  below VDD) fell to 0.63 V, which left the NMOS cascode in triode. Fix: the VR1 diode widened from 2.5 to
  3 um (6.3 mV at the crossing) and the nulling device from 11 to 12 um, because the higher O1 lowered
  that device's gate drive and raised the noise at ff 100 C from 145.0 to 149.4 uV (147.5 uV after).
  The attempts are in "Attempts on missed rows", under the crossing's own heading.
- **Two signoff runs at once in one work tree returned the old design's figures.** Both write the same
  build folder. Fix: one run at a time per tree.
- **ngspice's per-device entries in the integrated noise plot summed to 28 mV against a 198 uV total.**
  Fix: integrate each device's density from the spectral plot instead.

## Benches

- **The track-phase noise integral grew with its upper frequency.** Integrated to 1 THz, the track term
  read 182 uV at tt 100 C against 77 uV from kT(Cs + Cp); the differential bottom-plate density is flat
  at 0.86 nV/rtHz to 10 GHz and then falls only as about f^-0.5. Cause: the models' terminal series
  resistances (rd, rs) make white noise that no capacitance of the schematic filters. The same lvt
  switches alone on a MIM cap gave kT/C within 10 %. Fix: both noise integrals stop at 10 GHz, above the
  band that P1E's fall (about 0.1 ns) lets the sampling capture; the track term then reads about 86 uV.

- **The track term still grew with the band after the 10 GHz cut, and barely followed Cs.** With Cs
  raised from 2 to 3 pF the track term fell only from 86 to 81 uV (tt, 100 C); integrated to 1, 3, 10
  and 30 GHz it read 29, 47, 81 and 108 uV. Cause: the bench read the voltage on XP - XN. Above the
  track bandwidth Cs is a short, and the top-plate path (driver and flip switch) and the bottom-plate
  switches form a resistive divider, so v(X) carries white noise that never becomes charge on Cs. Fix:
  the track term is the noise of v(X)/beta - v(TP), which is the sampled charge on the bottom plates
  over Cs, as the design review defines it. It converges: 48, 55 and 57 uV at 1, 10 and 30 GHz.
- **The loop and noise benches first left out the top's wire loads.** They instantiate the cells
  directly, so the estimated 15 fF on XP, XN and 40 fF on each output (blocks/boxhold.spice) were missing
  and both figures were slightly optimistic. Fix: the same capacitors on the same nets in both benches;
  pm_diff moved from 73.0 to 72.4 deg and ugf_hold from 86.4 to 85.5 MHz at ss -40 C, noise from 210.0 to
  214.0 uV to 208.6 to 212.4 uV (the extra output load lowers the hold term).
- **The clock phases were only measured on the clock generator alone, with the first load estimates.**
  The sampler's P1EB compensation caps and the wider CMFB switches grew some loads past them. Fix: the
  clocks bench measures every phase in the whole circuit at every corner (rows clk_edge, nonoverlap_min,
  nonoverlap_max, p1e_lead); the slowest edge is P1EB, 0.235 ns at ss 100 C, within 0.3 ns.

## Bootstrapped switch and sampler

- **Bottom plate dragged 0.54 V below VSS at track start** (junction forward 0.64 V, P1 - bot 2.54 V). The
  bootstrap cap gave the gate its charge while the bottom plate was held only by the deliberately weak
  lift device. Fix: the bottom-plate pull-down stays on until the gate has risen (its gate is a NAND of
  P1 and the discharge node), and the top-plate switch's gate falls slowly enough that the gate rises
  at about 7 V/ns.
- **The gate-discharge cascode saw 1.99 V drain-source at hold start.** The gate was discharged to VSS
  while still tied to the bootstrap cap. Fix: the gate discharges into the bottom plate, so its stack
  never sees more than the bootstrap voltage.
- **Gate stranded at IN + VDD while the well fell (2.17 to 2.26 V; a drain-well junction 0.35 V
  forward).** The top-plate switch turned off mid-slide while the bottom plate fell at 9 to 14 V/ns. Fix:
  the top-plate switch's gate rises only once the bottom plate is held; the slide is slowed to about 8 V/ns.
- **Well lifted 0.3 V above IN at hold start (low IN).** The P1B-gated discharge emptied the gate and the
  cap into the floating bottom plate. Fix: a second series device in the discharge path, gated by the
  bottom-plate pull-down's gate.
- **The bootstrap stack floated up 0.1 to 0.19 V at hold start**, coupled through the top-plate switch's
  gate. Fix: as above, that gate rises only once the bottom plate is held.
- **The switch never opened** (a ratioed pull-up deadlocked with the discharge device). Fix: a true NAND.
- **Floating inner nodes forward-biased or over-stressed** (an inner node at -0.3 V; a PMOS mid-node
  0.23 V above VDD; a discharge node lifted to 2.18 V). Fix: series stacks ordered so that the inner node
  is held when its neighbour switches, small gates on nodes nothing holds, the cascode at L = 0.5.
- **Clock kicks of 20 to 70 mV pushed pairs already at VDD over 1.95 V.** Long clock-gated devices dumped
  channel charge into lightly held nodes. Fix: smaller clock-gated devices, and a hold device on the
  bottom-plate pull-down's gate.
- **Bottom-plate switch about 6 kohm per 10 um at ss -40 C 1.7 V.** No overdrive at VCMX = 0.944 V once
  the body effect to VSS is added. Fix: bulk at VCMX (a deep-n-well p-well), L = 0.25, W = 80 um: 88 ohm
  worst (ss_hot) in the switches bench.
- **First-cut turn-off took 2.1 ns at ss 100 C.** Fix: faster pull-down gate drive: 1.27 ns, stress
  unchanged in the block bench.
- **Stress in the whole circuit above the block bench's.** The block bench (top plate driven from a bench
  source) read 1.935 V at 1.9 V; the whole-circuit stress bench read 2.068 V at ff -40 C and 2.017 V at
  tt, on the main switch's drain (the top plate) to its p-well, at track start, about 1.3 ns after CLK
  rises. From P2 falling until the switch conducts the top plate floats with XP, and three things stack:
  the held output (1.6 V while the output CM was still settling after power-up), the flip switch's PMOS
  opening (+0.21 to +0.25 V) and P1E rising (+0.23 to +0.32 V, the bottom-plate switches' charge on XP).
  Fix: 53 fF from P1EB to each top plate, which falls as P1E rises and cancels that kick (to about
  -0.05 V); on the top plate, not on XP, so beta is unchanged. 21 fF from P2 to the top plates had barely
  helped (0.02 V): they push the low side as far as the high side.
- **P1B's overshoot (1.951 V at ss -40 C) put that on the gate-bulk pair of every bootswitch NMOS it
  drove.** Fix: a local complement of P1 inside the bootswitch (small inverter, 21 fF) drives them; no
  bootswitch device sees P1B.
- **A cap on a PMOS gate node with a reordered NAND stack left the stack's mid node at -0.14 V all through
  track** (2.04 V and 0.25 V forward on one device) and slowed that gate by 0.4 ns. Fix: the original
  stack order, no cap there.
- **The top-plate caps raised the hold error by 2 %** through extra track lag (about 7 ps); moving them to
  XP or driving them from a plain inverter of P1E did not help. Fix: main switch 30 to 36 um. Stress then
  1.929 to 1.936 V over the five corners at 1.9 V, with 14 to 21 mV to the 1.95 V design target.
- **Bottom-plate switch injection steps XP, XN by -53 mV (common mode) at the start of hold at tt**,
  outside the plan's VCMX +- 45 mV. Half-size dummies on P1EB cut it to +7 mV but dropped the hold gain
  from 0.95 to 0.85, so they were left out. Open.
- **Stress 2.009 V at ff_cold, 1.9 V, once the sampler was drawn** (1.936 V on the schematic), on the
  NAND that drives MP12's gate. The weak logic nodes shared the metal-3 channel with P1 and p1n, and their
  drops ran beside and across P1's, so the clock edges pushed md, x and n1 up to 0.16 V past the rails.
  Fix: a VSS shield on every free track between logic nodes, the devices gated by P1 placed clear of the
  logic nodes' drops, the PMOS on P1 fed from a short track of their own, and a wider spacing between
  drops of different nets. Stress then 1.935 to 1.939 V at ff_cold, ff_hot and tt at 1.9 V on the
  extraction.

## Bias and clock generator

- **Start-up held a false state at ss -40 C, SPEED low** (IB 0.36 uA with the kick device on). The
  sensor transistor could not out-pull the start-up pull-up at -40 C. Fix: sensor 8/0.5.
- **Start-up shorted the core during the ramp** (kick device on PB held a low-current state until VDD
  passed 1.6 V at ss -40 C). Fix: inject from VDD into NB; the core follows its normal state from about
  1.2 V.
- **Switching the IB legs at their gates upset the core**: each SPEED rise dumped about 1 pC onto the
  mirror node, and the core nearly stopped for 0.75 to 1.2 us. Fix: series switches on the leg drains;
  SPEED settles within 5 ns.
- **Off leg switches leaked about 60 nA each at ff 100 C**, so IB at SPEED low read 2.5 % high. Fix: 8/0.5.
- **Kit model bins**: a pfet 0.42/20 stops the simulation at ss ('Pclm not positive'), fixed with 0.6/20;
  an nfet of 6 um in 2 fingers is binned by its total width and stops at ff -40 C ('u0 not positive'),
  fixed by keeping each finger inside the total width's bin.
- **P1E lead too short**: a symmetric delay chain gave 0.33 ns at ff -40 C while P2 to P1 grew to
  1.27 ns at ss 100 C. Fix: a chain that is slow only on the edge that ends P1 (0.85 to 1.68 ns lead).
- **The sampler's kicks on VCMX reached the VCM pin** through the shared divider (35 mV ripple). Fix: VCM
  and VCMX each on their own divider; VCMX's is stiffer (7.5 kohm at the tap, 5.4 pF). The bias then
  draws 127 uA at tt but 158 uA at ff 100 C, over the plan's 0.15 mA budget at that corner. Open.
- **Bench: trapezoidal integration read 4.36 uA after a SPEED step where DC gives 5.01 uA.** Fix: the
  bias benches use method=gear.

## Power-up

- **The bias core started 1 to 3 us after a 2 us supply ramp**, so the first held samples within both
  bounds came 21 to 57 samples after the ramp (power_up bench, schematic sampler). Cause: the core's PMOS
  gate node PB follows VDD during a fast ramp and the start-up pulls it down only slowly. Open: the
  power_up_valid row bounds the count at 70 samples, and READY's count after reset will be taken from it.
- **Junctions forward-biased by up to 1.04 V during the ramp** (ss -40 C at 1.9 V), on XMPRE's drain to
  its n-well and on the main switch's p-well to IN. Cause: the bootswitch's standard-Vt PMOS pull-ups on md
  and x do not conduct below about 1.2 V at ss -40 C, so MD cannot hold the bottom plate and p-well at
  VSS, and with CLK and the input already running that node floats up to 0.1 V above VDD. Open (row
  power_up_fwd, signoff/pending): low-Vt pull-ups on md and x are the fix to try, with the stress rows
  and the drawn cell checked again.
- **The common-mode step bench first read its own start-up.** Its 1e12 H holding paths and a PWL edge
  written as an unevaluated sum moved the stage-1 common mode by up to 1 V before the step. Fix: 1 Gohm
  holding paths (a time constant of milliseconds on these nodes), edge times computed before the run, the
  operating point checked, and the drift before the step printed.

- **The model bench stopped on an unknown subcircuit por** (run 12). Cause: its command lists the cells
  that signoff puts in its netlist, and the detector joined the top without joining that list. Fix: por
  in the model bench's cell list (commit a1ecc37).
- **power_up found no sample at any corner once the detector was in the top** (run 11). Cause: the
  detector releases PON up to 3.1 us after the 2 us ramp ends, and the deck counted its record from the
  ramp's end. Fix: the deck counts from the later of the two, as the controller does, and waits up to
  4 us for PON, which lengthens each power_up run to about 20 minutes.

## Controller

- **Icarus 13 stopped with "Unable to bind variable" on the model's PARAMS** when the bench passed it
  on from a parameter of its own (typed string or not). Fix: the file name comes in as a macro,
  CTL_PARAMS, set by tools/ctl_sim.tcl with -D, and is used as a literal.
- **The first transfer table made the model's hold gain about -5.7.** The table is the OTA's own static
  transfer in the hold network (Vout = T(Vx), with Vout = Vs + Vx / beta), not the closed loop, and the
  test input had given it a gain of +1. Fix: an inverting gain of 3162 (70 dB) over +-1 mV of Vx.
- **The bench's count of samples since a request was one short for a request made at the rising edge
  itself** (the controller samples the old level there), so "speed has not followed the request" fired
  at offset 0 of the sweep. Fix: the count is incremented at the edge, before the request is made.
- **The bench's reference count missed resets shorter than a clock period** (it cleared its count only
  when it saw reset low at a rising edge), and flagged ready as late after a 100 ns reset at 5 MHz. Fix:
  the reference is cleared on the falling edge of rst_n.
- **OpenSTA reported two unannotated drivers on the routed controller**, the open output of the tie cell
  and the output of a dummy load that the clock tree builder adds. flow/sta.tcl now accepts an
  unannotated driver only where OpenSTA gives its pin no net, and fails on any other.

## Model

- **Icarus 13 would not compile the first model bench.** A typed string parameter takes no parameter
  expression ('Unable to bind variable'), and `case` on a string inside a function fails at run time
  with an operand width error. Fix: the bench passes file names as macros, and names are compared with
  `==`.
- **The first pedestal and hold-remainder tables came from DC levels in rising order**, so each level
  followed a near one, where a near-Nyquist record alternates in sign. The tables moved by up to 26 uV
  with the order. Fix: the staircase alternates in sign.
- **The bias deck of the model bench stopped on the planted SPEED fault**, because it looked for a
  falling crossing after SPEED fell. Fix: crossings in either direction.
- **The transistors' SFDR at tt carries about 2.9 dB of integration error.** sfdr_20m's deck at
  reltol 1e-4 gives 88.50 dB, the same deck at 1e-5 91.29 dB and at 1e-6 91.41 dB, all from the sampled
  charge's HD3. Open: 1e-5 on the SFDR decks took about twice their run time (5.5 against 3 minutes at tt).

## Power-up forward bias

- **Low-Vt pull-ups on md and x left 0.97 V of forward bias at ss -40 C** (scratch deck, schematic).
  Cause: below about 0.6 V of the ramp ct, bot and g float together near VDD, and MPRE, whose gate is g,
  cannot hold ct once MD pulls bot. Fix: xb (the complement of x) drives M20, which pulls gd, and through
  the low-Vt cascode M7 the gate, to VSS before MD takes bot.
- **The bottom plate started the ramp 0.3 V above ct.** With VDD at 0 the operating point sets bot and
  ct only through leakage, and bot leans towards the driven input. Fix: MP21, a low-Vt PMOS from bot to
  ct with its gate on ct, which conducts only while bot is above ct.
- **A 4 um x stack pushed md to 2.05 V at every track start** (stress 2.064 V at ff_cold and 1.9 V,
  scratch deck, schematic). Cause: the gate-drain overlap of M18 couples the rising edge of x into md.
  Fix: M18 back to 1 um at L = 0.5, 14 fF on x, MP15 2 um, and the inverter of x at minimum size.
- **Forward bias 0.356 V at ss_cold on the extraction** (power_up bench, commit cbd89ac). Cause: the hold
  logic wakes at 0.6 to 0.7 V of the ramp at ss -40 C, the operating point with VDD at 0 leaves bot at
  0.36 V, and the clock generator's first track phase lasts 250 ns while VDD rises 0.2 V. Open (row
  power_up_fwd, signoff/pending).

## Power-on detector

- **No model bin for the first pair** (por bench, tt). Cause: the pair was drawn at L = 50 um, and
  the kit's continuous models end at L = 20.2 um. Fix: three 0.5/17 devices in series for each
  device of the pair.
- **PONB crossed VDD/2 three times on the 2 us ramp** (tt). Cause: below about 0.6 V of a fast ramp
  no device conducts, DETB followed VDD through the gate capacitance of the PONB driver, and PONB
  stayed near VSS. Fix: MIM capacitors tie DET and PONB to VDD and DETB to VSS.
- **Most of the hysteresis was the detector's delay.** A switched part of the degeneration gave
  149 mV on a 2 ms ramp, 81 mV on a 10 ms ramp and an estimated 30 mV at DC, because the pair crosses
  in moderate inversion, where the degeneration acts weakly. Fix: a tenth more mirror pull-down on
  DET while PON is high, and the threshold ramps lengthened to 20 ms (within 3 mV of 100 ms at tt).
- **PON rose at 0.47 V of the slow ramp at ff 100 C.** Cause: below about 0.6 V the leakage of the
  mirror's output device outweighed the current of the HVT pair, and DET fell. Fix: a stacked mirror,
  and a low-Vt pull-up on DET whose gate an HVT device lifts once the supply has passed that region.
- **PON followed VDD below 0.3 V at ff 100 C.** Cause: the short PMOS of the PON driver leaked as much
  as its NMOS conducted. Fix: the NMOS doubled and the PMOS at L = 0.5 um.
- **Hysteresis of about 56 mV at ss_cold at DC** (100 ms ramp, extrapolated), against 77 mV on the
  bench's 20 ms ramp. Cause: the mirror leg of a tenth is weakest where the pair is least inverted.
  Fix: a leg of about a sixth, 92 mV on the 100 ms ramp at ss_cold.
- **A dip to 1.2 V tripped por only after 42 us** with the mirror at 2/40 (scratch dip deck, tt).
  Cause: about 1.5 pF on the mirror's gate holds the pull-down on DET while the pair's current falls.
  Fix: the mirror back to 1/20, which trips in 7.7 us, at 11 mV of threshold mismatch (sigma) against
  5.8 mV. Open: a dip to 0.9 V, where the pair carries almost nothing, leaves PON high for the whole dip
  and gives a low pulse of about 1.3 us on recovery.

## Power-on hold

- **A hold on bot gated by PONB alone pulled ct 0.37 V behind VDD at ss_cold** (scratch power_up deck).
  Cause: it conducts from about 0.55 V of the ramp, before the gate is down, and CB carries ct down with
  bot while MPRE is still off. Fix: the hold is a low-Vt stack gated by PONB and md, so it acts only once
  gd and g have fallen.
- **MPRE lifted bot 0.33 V over the top plate at 0.63 V of the ramp.** Cause: once g falls, MPRE closes
  the 0.2 V by which the floating ct lags VDD within 20 ns, and CB lifts the undriven bot with it. Fix:
  the stack is 12 um, wide enough to hold bot through the lift.
- **pfet_01v8_lvt at L = 0.15 stopped ngspice with 'could not find a valid modelname'.** The kit's
  low-Vt PMOS bins start at L = 0.35.
- **The new PMOS on bot broke nwell.7 beside the cascode's deep n-well** (Magic DRC, 4.5 um). Fix: the
  power-on devices start the NMOS row, far from both deep n-wells.
- **The hand-added devices read 0.272 V, their extraction 0.304 V at ss_cold** (same deck, PON from a
  source at 1.25 V). Cause: the stack's wiring adds capacitance on bot and md. Open.
- **With the detector's first cut the clock never starts in the power_up deck** (ss_cold and tt, 6 us
  after the start of the 2 us ramp), so no sample is found and the three power_up rows have no figure.
  Cause: DET, held at VDD by XCD during the fast ramp, decays by about 0.1 V in 0.4 us at tt, and PON
  stays low through the whole record. At ss_cold PONB reads 0.12 V at VDD = 0.68 V and follows VDD
  only above 0.9 V, too late for the gate discharge. The PONB load in the macro is estimated at 80 fF
  (gates and the track across the sampler), against the 30 fF of the detector's bench. Open, with the
  detector.
- **track_hold found no hold end for its last sample after the clock generator gained RUN.** Cause: with
  CLK high at t = 0 the operating point leaves the run latch clear, so the first P1 follows the first
  falling CLK edge and every sample comes one period later. Fix: the record benches (held_record.spi,
  model_steps.sp) run one period longer.
- **A PONB that follows VDD raised the forward bias to 0.39 V at ss_cold** (scratch power_up deck,
  detector's MP4 at 2/0.35). Cause: the gate falls about 30 ns before md rises, because MP15 (2 um)
  charges the gates of MD and MHM slowly, so MPRE lifts ct and CB lifts bot with it before the bot hold
  acts. A wider hold stack only adds load on md (0.417 V). Fix: MP15 at 10 um, so that md rises with
  g (0.293 V on the extraction).
- **ron_boot read 46.1 ohm with a spread of 44.7 % at ss_hot after MP15 went to 10 um** (switches
  bench, extracted sampler). Cause: in track gd sits a threshold below VDD, and the wide low-Vt MP15
  conducts against M16 (0.42/0.5), so md lifts and MD pulls on bot. Fix: M16 at 3/0.5 (32.9 ohm,
  2.61 %).
- **At ss_cold the power_up deck finds its first sample at 5.18 us, 3.2 us after the end of the ramp**
  (`signoff sim` at c6d6bab, 18 of the 80 samples), so the three power_up rows get no figure there.
  The probes still print 0.319 V (1.7 V) and 0.337 V (1.9 V). Cause not traced: the clock starts
  about 3 us after the supply is up, although the detector's bench puts PON's rise at 1.35 to 1.47 V.
  Open, with the detector and the clock generator.

## VCMX and the sampler's wiring

- **A five-transistor follower on VCMX made the ripple at the sampling instants worse** (13.3 mV at
  ss_hot against 8.8 mV from the bare divider; scratch copy of sfdr_20m, extracted sampler). Cause: in
  track the bottom plates hang Cs on VCMX, so the follower's 1/gm of about 1 kohm meets 12 pF, and the
  kick at each track start had not settled when P1E fell. Fix: a flipped follower, whose output
  resistance is 1/gm divided by its inner loop gain.
- **The flipped follower rang at 80 to 90 MHz** (output impedance peaking at 740 to 890 ohm in a bias-only
  AC deck at ss_hot). Cause: the loop's crossover, set by the 5.4 pF decoupling, lay above the pole of
  its inner node. Fix: a series 19.5 kohm and 0.8 pF from the inner node to VSS, which lowers that
  node's resistance above about 10 MHz.
- **A trim of the follower's level that was fast enough for power-up followed the record's envelope**
  (3.7 mV peak to peak at tt, sfdr_20m). Cause: the trim holds the average of VCMX, and the kick at each
  track start changes its area with the square of the sample, so the level at the sampling instant moves
  by the area over the period. Open: it no longer limits the SFDR (70.63 dB at ss_hot against 70.8 dB
  with an ideal VCMX); the attempts are in "Attempts on missed rows", section "VCMX ripple at the
  sampling instants".
- **The drawn sampler added about 1.2 mV of systematic offset** (the offset row's mean, 1.47 mV on the
  extraction against 0.27 mV on the schematic). Cause: the layout script draws every transistor with its
  gate joint and bulk tap beside the drain, and XP was a drain where XN was a source (XP to P1E 6.30 fF
  against XN 4.30, to VCMX 19.1 against 13.9), OUTN was a drain where OUTP was a source, and the XN riser
  came down beside the P-side flip switch's P2 gate (P2 to XN 0.85 fF against 0.15). Fix: the N side's
  switches drawn as mirror images of the P side's, the switch across XP and XN as two mirrored halves,
  and the XN riser from the lane that mirrors the XP riser's.

## Stage-2 headroom at 1.7 V

Figures from `signoff sim` on the extracted sampler, the other blocks from their schematics.

- **Driver 26 mV and load 56 mV above Vdsat at the 0.35 V peak a side** (ss_hot, loop bench's full-scale
  operating point). Cause: O1 sat about a PMOS threshold below the high output, the loads' own Vdsat was
  0.17 V, and the degeneration dropped 0.19 V where it was sized for 0.09 V. Fix: VR1 raised (XMR1 3.6 um),
  tail 2880/1, loads 234/0.25 with their resistors 6 % lower, VCM at 3/7 VDD: 100 mV on both.
- **A stage-2 tail at L = 0.5 drew 8 % more than its replica** at ff_hot, and gm_diff fell to 12.0 dB.
  Cause: the replica finger sat 24 mV higher on its drain than the tail, and gm/gds was under 10. Fix: the
  tail kept at L = 1 and made twice as wide, with its replica fingers.
- **Raising O1 widened the loop at ff_hot**: ugf_hold 148 to 191 MHz and noise 153.5 uVrms. Cause: the
  triode part of the nulling resistor lost gate drive. A wider triode device (16 um) brought ff_hot back
  only to 161 MHz and took ugf_hold at ss_cold to 81.9 MHz, where the triode part dominates. Fix: 4 um of
  poly in place of 5 um with the triode device at 12 um: 148.9 MHz at ff_hot, 83.4 MHz at ss_cold.
- **Drivers at 720/0.5 raised the noise to 159.8 uVrms at ff_hot** and lowered the driver's margin
  (75.7 mV at ss_hot). Cause: a wider loop at ff_hot, and Vsg - Vdsat falls towards weak inversion. Fix:
  the drivers stay at 360/0.5.
- **Loads at 360/0.35 moved the held CM to 15.3 mV at ss_cold** (track_hold, 9.8 mV before). Cause: nearly
  twice the gate area on VCTL2 behind the 100 fF sense plates. Fix: 234/0.25, less gate area than before
  (5.5 mV).
- **The output CM settles in 55 ns instead of 29 ns at ss_cold** (cm_step, SPEED high). Cause: the higher
  VR1, found by changing one part at a time; the output step now settles with the stage-1 loop. Open, met
  against 100 ns.
- **The loop bench's full-scale operating point failed to converge** at ss_cold with a linear servo of
  gain 50, leaving every device quantity at nan. Fix: the servo's drive bounded to 20 mV a side by tanh,
  and a margin that is not a number stops the run.

## CI time

Times from `signoff sim -j 1` of one bench at one corner on this machine, the sampler extracted, unless
a run is named.

- **`.ci/run` ran past its 7200 s limit** in the faults of boxhold.toml, with sampler.toml not started.
  Cause: the whole-circuit transients held their step to 1/500 of a clock period (100 ps at 20 MS/s),
  about 11 ms a step for 277 MOSFETs, and the power_up bench had grown to 10 us (the ramp, up to 4 us for
  PON, 80 samples): 28 minutes a run, ten runs, queued behind every locked row's runs; in all about 760
  CPU-minutes. Fix: the step limit at 1/200 of a period in held_record.spi and stress.sp and 1/100 in
  power_up.spi and speed_step.sp (tdiv), each checked against 1/500 at one corner: sfdr_20m at ss_hot
  74.10 against 74.08 dB, sfdr_5m at ss_cold 87.4 against 87.5 dB (run 12), offset equal to 0.001 mV on
  two samples, stress max_v equal to 0.1 uV and fwd_v within 0.11 mV at ff_cold 1.9 V, power_up at ss_cold
  fwd_v 0.29304 V at 1/100, 0.29305 V at 1/200 and 0.293 V at 1/500 (run 12), first_valid 3 in each,
  speed_step's settle figures within 2 uV at tt. A limit of 1/100 on the SFDR record gave 74.51 dB at
  ss_hot, 0.4 dB high, so the records keep 1/200. The fast corners' power_up stress, already at 1.9 V, is
  read from their own runs (own row power_up_stress_ff): eight power_up runs in place of ten. The power_up
  and speed_step rows lead the own rows, so their runs start right after the locked rows' runs, and
  sampler.toml runs beside boxhold.toml on two cores.
- **The fault no_o1_short reran sfdr_20m at the five corners one after another** (a fault's run takes one
  core) after every other check had ended, and in run 13 it passed signoff's 60-minute limit for a fault,
  so the faults check, and with it run 13, failed. Fix: the fault aims at the own
  row sfdr_20m_ss_cold (75 dB at ss_cold, the budget's target where it is met), one run, where the fault
  reads 21.95 dB (tools/spectrum.tcl on run 13's fault record at ss_cold) against 77.4 dB without it;
  at tt it reads 77.7 dB, which no row at tt catches.
- **CI took 75 minutes against its 30-minute aim**: run 14, `.ci/run` on a fresh clone of f7f86c1, exit 0
  after 4504 s (the spec check 3950 s, the faults 540 s), beside the crossings and power-up-slow runs.
  The whole-circuit transients are 615 run-minutes with eight runs side by side (run 13's run folders),
  power_up's eight runs of about 24 minutes the largest part. Run 15, `.ci/run` on a fresh clone of
  bcb0617 (the same circuit and benches) with nothing else running here, exited 0 after 1597 s (the spec
  check 1351 s, the faults 230 s). Open: the project's CI took 3588 s on its last landing, on the commit
  before bcb0617.

## Supply dip

- **0.307 V of junction forward bias after a 1 us dip to 1.5 V** (`make supply-dip`, tt, whole circuit,
  sampler extracted, on 5ec9369, the circuit of 83534ae), 7 mV past the plan's 0.3 V budget: MPRE's drain
  at VDD over its well at ct as VDD returns in 50 ns (0.304 V on 0c9b2e4). Cause: not analysed yet. Open:
  no row holds the dip; listed in signoff/pending.
- **The datasheet said that PON falls on any dip below the falling threshold** and that such a supply
  clears READY at once. A 1 us dip to 1.0 V at tt with 0.2 us edges (run 16, sampler extracted) left PON
  within 8 mV of VDD, so READY stayed high, while 27 of the 28 samples held from the dip's start to its
  end differed from the same record without the dip by 5.1 mV to 0.71 V, every one more than 1 LSB of 10
  bits. Cause: the thresholds were read on a 0.09 mV/us triangle, and the detector, whose nodes sit on
  MIM capacitors and which crosses near 50 nA, trips only after microseconds below its threshold (7.7 us
  for a dip to 1.2 V, Power-on detector above). The supply_dip bench dips to 1.5 V, above the threshold,
  so it never showed this. Fix: the datasheet gives the thresholds for a slow fall and states the short
  dip in its pin table, operating conditions, controller ports and Open items. Open in the circuit: no
  bench or row dips below the falling threshold.
- **The detector table's currents at tt, ss_cold, ss_hot and ff_cold were those of the detector before MP4
  was widened to 2/0.35**, while its text named run 12 (ss_hot 0.220 uA against 0.247 uA on the present
  circuit). Fix: every figure of the table from the por bench in run 15.
