# Attempts on missed rows

Each attempt on a row that was missed: what was changed and the figure that followed. Attempts 1 to 3
and the stress and common-mode attempts come from whole `signoff run signoff/boxhold.toml` runs on the
schematic. The noise attempts from 4 on come from `signoff sim signoff/boxhold.toml noise --at temp=100`
at each corner and both speeds, on the schematic sampler for 4 and on its extraction from 5 on.

## Attempt 1: the first cut (run 1)

Run 1 was the first whole run. The six blocks as first designed from hand calculation, each shown working in its own block deck, then
put together in the top.

| row | limit | worst (where) | best |
|---|---|---|---|
| noise | at most 150 uVrms | 234.8 (ss_cold, SPEED high, 100 C) | 219.5 |
| stress | at most 2.0 V | 2.068 (ff_cold, 1.9 V) | 1.956 (ff_hot) |
| pm_diff | at least 60 deg | 52.3 (ff_hot, SPEED low) | 74.1 (SPEED high) |
| hold_cm (own) | at most 20 mV | 121 (ff_hot) | 79 |

## Attempt 2: CMFB, compensation and bias reworked (run 2)

CMFB refreshed from a clean VCM (VCM and VCMX on their own dividers), refresh caps enlarged with the
replica biases decoupled, nulling resistor a poly resistor in parallel with a low-Vt NMOS that follows
1/gm2. Run 2, the whole run after it:

| row | before | after |
|---|---|---|
| hold_cm (own) | 121 mV (ff_hot) | 15.8 mV (ss_cold): met |
| pm_diff | 52.3 deg (ff_hot, SPEED low) | 73.3 deg (ss_cold, SPEED high): met |
| noise | 234.8 uV | 211.8 to 217.8 uV (hold term 193 to 199 uV) |

## Attempt 3 on noise: the OTA scaled for noise (not kept)

Two candidate OTAs (kept outside the product, in the run folder of that attempt): stage 1 at 1.7 times the
current with Cc 4 pF, stage 2 at 1.5 times, gm2 Rz from about 2 to 1.3, 0.35 pF across the outputs; one of
them with 250 ohm in the stage-2 load sources. noise bench at 100 C, both speeds:

| corner | in the product | plain candidate | degenerated candidate |
|---|---|---|---|
| tt | 212 to 215 | 186 to 187 | 167 to 171 |
| ss_hot | 215 to 218 | 186 | 165 to 172 |
| ff_hot | 213 to 214 | 188 to 190 | 168 to 173 |

Neither was kept: the plain candidate broke hold_cm (up to 30.5 mV at ff_cold: its larger gates load the
CMFB's sense caps), and the degenerated one lost the loop bench's operating point at tt SPEED low. Even the
better one misses 150 uV. Analysis: the kit's NMOS thermal-noise factor at 100 C is about 1.84 (lvt input
pair) and 2.4 (stage-2 loads) against the plan's 2/3, and the output noise is kT/C-like; meeting 150 uV is
estimated at Cc about 6 pF, a 0.8 mA tail and about 2 mA in stage 2 (about 3 mA at tt, the supply limit),
with the CMFB scaled with it. The noise row stays unmet with its best figure in the product.

## Stress: attempt 2 (met)

The first cut read 2.068 V (ff_cold) on the main switch's top plate to its p-well at track start. The
bootswitch and sampler were reworked (53 fF from P1EB to each top plate against P1E's kick; a local P1
complement in place of P1B; main switch 36 um): run 2 reads 1.929 to 1.936 V at 1.9 V over the five
corners, with fwd_v at most 0.19 V.

## Output common mode over the Nyquist and 5 MS/s records: attempt 2 (met, run 3)

Run 2 read hold_cm_nyquist 24.3 mV and hold_cm_5m 22.9 mV (ss_cold). The CMFB's switches were widened
where they set the refresh caps' settling (output loop 4 times, stage-1 P1 switches 3 times, PMOS-wide on
the control nodes) and the OTA's replicas made one finger of the devices they copy, with L = 2 mirrors:
run 3 reads 6.2 and 15.9 mV (ff_hot), hold_cm 6.6 mV. The replicas raised the supply at tt from 1.55 to
1.70 mA; noise moved from 211.8 to 217.8 uV to 210.0 to 214.0 uV.

## Run 4: the top's wire loads in the loop and noise benches

Not a design change: the loop and noise benches gained the wire loads that the top carries (docs,
"Design failures", Benches). noise reads 208.6 to 212.4 uV; the row stays unmet with that best figure.

## Noise: the OTA redesigned against the per-device breakdown (attempts 4 to 7)

The noise bench's track term was first corrected (it now reads the sampled charge, 55 uV at tt with Cs
3 pF), which left a hold term of 189 uV with the first-cut OTA. Its breakdown named the stage-2 NMOS loads
(84.5 uV each), the input pair (67.8), the stage-2 driver (42.4) and the nulling resistor (33.7 and its
poly part).

| attempt | change | worst out_uv (where) | largest terms, each of a pair |
|---|---|---|---|
| 4a | Cc returned to the PMOS-cascode source | 269 (tt) | input pair 120, PMOS cascode 89; PM 36 deg, not kept |
| 4b | no PMOS cascode, Cc 4.5 pF, degenerated stage-2 loads, driver 180/0.5 | 173 (tt) | input pair 55, loads 53, nulling poly 51 |
| 4c | stage 2 as a PMOS pair with a tail under the output loop, low-Vt loads 90/0.5 | 158 (tt) | nulling poly 50, driver 50, input pair 49 |
| 4 | as 4c with 1 pF on each output, tail 0.56 mA, Cc 5.2 pF | 146.8 (ff, SPEED high) | input pair 55, driver 41, nulling poly 36 |
| 5 | output loop on the stage-2 loads against a replica half-circuit, drivers 360/0.5, nulling device 11/0.5 | 149.1 (ff, SPEED high) | input pair 53, driver 43, nulling poly 31, nulling device 29 |
| 6 | output capacitors 1.5 pF, Cc 5.0 pF | 143.3 (ff, SPEED high) | not recorded |
| 7 | stage-2 loads 135/0.5 over less degeneration and 400 fF output-loop refresh plates, for the held CM | 145.0 (ff, SPEED high, run 6) | see the README's noise split |

Attempt 5 traded 2 uV of noise for an accurate output common mode and a stage-1 CM loop that is positive
at DC at every corner. The row is met from attempt 4 on (limit 150 uV); the plan's aim of 140 uV is not. Attempt 7 traded
2 uV for a held CM within 10 mV at every corner.

## Hold error at the crossing ss, 1.7 V, 100 C with resistors and capacitors low

`make crossings` on the circuit of run 6 read 12.5 mV of hold error at this crossing with the input
common mode at VCM - 50 mV. The constant-gm bias raises every current by about half when the poly
resistors are low, and the operating point (loop bench's circuit, .op at the crossing) showed the stage-1
NMOS cascode in triode (Vds 0.11 V against Vds,sat 0.19 V). The stage-1 output common mode is VR1, one
diode-connected low-Vt PMOS below VDD, which sits 1.07 V below VDD there, so the telescopic stack had 0.31 V
between the tail and O1 for two devices that need 0.34 V. Raising VR1 is the only knob that frees the
stack, because the tail follows the input common mode and the stage-1 input devices already sit 40 mV
from triode. The ceiling on VR1 is the stage-2 tail, whose Vds falls by as much as VR1 rises (0.23 V
against 0.13 V of Vds,sat at ss_cold). Each attempt was run with `signoff sim` at the crossing
(track_hold) and at ff_hot (noise, the binding row's worst corner).

| attempt | change | hold_error at the crossing | noise at ff_hot, SPEED high | notes |
|---|---|---|---|---|
| 1 | VR1 diode 2.5 to 5 um, stage-2 tail and its replicas L 1 to 0.5 um | 5.99 mV | 171.6 uV (missed) | O1 0.19 V higher at the crossing; input pair's noise 52 to 74 uV |
| 2 | VR1 diode 3.5 um, tail L back to 1 um | 6.07 mV | 154.2 uV (missed) | |
| 3 | VR1 diode 3 um | 6.29 mV | 149.4 uV | ugf 155 MHz at ff_hot against 141 before |
| 4 | as 3, nulling device 11 to 12 um | 6.29 mV | 147.5 uV | kept |

A higher stage-1 output common mode lowers the gate drive of the triode nulling device (gate at VDD,
source at O1), so the nulling resistance rises, the loop's unity-gain frequency rises with it, and the
input pair's noise, integrated over that bandwidth, grows. Attempt 4 widens the nulling device by the
ratio that its gate drive lost at ff_hot, which takes back 1.9 uV. At ss_cold the loop reads 70.3 deg of
differential phase margin and 83.1 MHz of unity-gain frequency (69.4 deg and 82.6 MHz before), and at
ff_hot 14.0 dB of gain margin (14.6 dB before).

## Model agreement

The goal model_sfdr_error_db bounds |model.sfdr64_db - sfdr_20m at tt| at 3 dB. The transistors give
88.50 dB at tt, the spur in bin 29 (HD3): `signoff sim signoff/boxhold.toml sfdr_20m --corner tt` on
commit ce368d3, extracted sampler. Each model figure below is from tools/model_bench.tcl at tt on the
same circuit. Between attempts the transistors' record was taken apart by hand on copies of the deck
that signoff wrote for sfdr_20m at tt, saving Vx, so that its HD3 splits into the sampled charge
(Vout - Vx / beta at the read) and the hold's remainder (Vx / beta). On the 88.50 dB record they are
32.7 uV at 141 deg and 18.1 uV at 14 deg (phase against three times the tone's).

| attempt | change | sfdr64_db | difference | term found missing |
|---|---|---|---|---|
| 1 | the model as planned: Ron table, DC pedestal, DC static transfer, slewing, one-pole settling | 116.64 | 28.1 dB | the hold's remainder at the read: the output overshoots and settles slowly (Vx about +0.1 mV at 0.8 V, where DC gives -0.07 mV), 14 to 15 uV of HD3 in phase, as a tone at 3/64 fs shows on the transistors (14.1 uV) |
| 2 | settle table: held output less the static solution at each DC level of the staircase | 93.36 | 4.9 dB | history: each sample of the record follows one of the other sign, while the staircase rose level by level |
| 3 | the staircase's levels alternate in sign (the pedestal and settle tables measured with that history) | 91.81 | 3.3 dB | the sampled charge's dependence on the input's slope (below) |

Attempt 3 was run on commit f24b1a1. Commit 2302699 then samples t_sample (0.503 ns) after CLK falls, as
P1E does, which moves only the record's phase: 91.84 dB, 3.34 dB from the transistors. The model's HD3
is 17.9 uV against the transistors' 26.3 uV. Neither the DC staircase
(1.3 uV of HD3 in the sampled charge) nor ramps through the sampling instant from settled levels (a grid
of five levels and five slopes up to 45 V/us on the whole circuit, whose fitted terms predict 7 uV at
-115 deg with 4.6 uV rms of scatter) reproduce the sampled charge's 33 uV, so no slope term went into the
model. The same deck at reltol 1e-5 and 1e-6 (in place of 1e-4) gives 91.29 and 91.41 dB, with the
sampled charge's HD3 at 27.0 and 26.7 uV and the hold's unchanged at 18.1 uV: the 88.50 dB figure holds
about 2.9 dB of integration error, and the model is 0.4 dB from the converged figure. The goal stayed
missed by 0.34 dB on the row as it was run on that circuit.

The OTA's next change (the stage-1 output common mode raised, under the crossing's heading above) moved
both figures, with no change to the model: in run 8 (commit e1a63bb) the transistors give 90.18 dB at tt
and the model 91.33 dB, so the goal reads 1.15 dB and is met.

## Power-up forward bias

Row power_up_fwd bounds the largest junction forward bias in the bootswitch during the 2 us supply ramp
and the samples after it, at 0.3 V. Run 6 read 1.042 V at ss_cold and 0.324 V at best, on the drain of
MPRE to its n-well at ct and on the p-well at bot to IN. Attempts 1 and 2 were judged in a scratch copy
of the power_up deck that stops at 2.4 us (the ramp and the first eight samples), with the sampler and
every other block from their schematics. The same scratch deck read the circuit of run 6 as attempt 0.
Attempt 3 is the circuit of commit cbd89ac, run through `signoff sim signoff/boxhold.toml power_up` at
each corner on the extracted sampler. Figures are fwd_v in volts.

| attempt | change | ss_cold | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 0 | circuit of run 6 (scratch deck) | 1.003 | 0.840 | 0.773 | 0.774 | 0.333 |
| 1 | low-Vt pull-ups on md and x (scratch deck) | 0.967 | 0.431 | 0.400 | 0.585 | 0.193 |
| 2 | gate discharge on the complement of x before MD takes bot, clamp of bot to ct, wide low-Vt x stack (scratch deck) | 0.275 | 0.244 | 0.216 | 0.250 | 0.172 |
| 3 | attempt 2 with the x stack narrowed and the kicks on md and x absorbed (extracted sampler) | **0.356** | 0.268 | 0.229 | 0.272 | 0.243 |

Attempt 1 made MP13, MP15, MP18 and MP19 low-Vt. It did not hold the well. While the clock generator
starts, P1 sits at about a quarter of VDD, so md only rises at about 0.85 V of the ramp at ss -40 C.
By then ct, bot and g float together near VDD, and when MD takes bot it drags ct down through CB
faster than MPRE can follow, because the gate of MPRE is g and g still sits on ct. The order of the
hold logic, not its threshold, set the figure.

Attempt 2 added the complement xb of x and M20, which pull gd to VSS once x is low, so that g falls
through a low-Vt cascode M7 and MPRE holds ct before MD pulls bot. It also made the local complement of
P1 and the x stack low-Vt (M18 and M19 4 um at L = 0.5), added MP21, which keeps bot from rising above
ct, widened MPRE to 12 um and put 27 fF from ct to VDD. Every corner was under 0.3 V in the scratch
deck, but the stress deck at ff_cold and 1.9 V (scratch copy, schematic) read 2.064 V, because the 4 um
M18 coupled each rising edge of x into md, which reached 2.05 V at every track start. It was not kept.

Attempt 3 returned M18 to 1 um, put 14 fF on x and widened MP15 to 2 um against the kicks, and settled
MPRE at 8 um, MP21 at 2 um and the capacitor from ct to VDD at 35 fF. The stress rows hold on the
extraction (1.949 to 1.956 V, fwd_bias 0.186 to 0.245 V at 1.9 V), and four corners meet power_up_fwd.
At ss_cold the extraction reads 0.356 V where the scratch deck read 0.295 V. Three events there come
within 0.06 V of one another (the sampler reference, Supply ramp): the operating point with VDD at 0
leaves bot 0.36 V above the deep n-well, MD starts to pull bot about 5 ns before the gate discharge
lets MPRE hold ct, and the first hold after the clock generator's 250 ns start-up track phase finds CB
charged for a supply 0.2 V lower.

Each further step traded one event against another in the scratch deck. A wider or faster x stack brings
the gate discharge earlier but kicks md and x past the 2.0 V row. More capacitance from ct to VDD holds
the floating group but lifts bot above OUT and lowers VB. The switches bench's worst ron_boot_spread is
2.52 % (ss_cold) against 1.356 % in run 6, mostly from that capacitor by the scratch deck's spread of
the gate-source voltage. A PMOS from bot to VSS with its gate at VDD fixes the operating
point at VDD = 0 but lowers ct during the float (0.302 V at ss_cold in the scratch deck). The row stays
unmet at ss_cold with 0.356 V. The margin that remains lies outside the bootswitch: a clock generator
that holds P1 low until its supply is valid, or a power-on signal that holds the bootswitch in hold until
VDD passes about 1 V.

### Power-on hold (attempts 4 to 6)

The plan's answer to the three events moves the hold out of the bootswitch's own logic. The clock
generator keeps P1, P1E and P2 low until RUN (PON) rises, and PONB acts inside each bootswitch.
Attempt 4 was judged in a scratch power_up deck at ss_cold that stops 8 samples after the ramp: the
extracted sampler of commit 9bf3bd5 with the new devices added to its netlist by hand, the new clock
generator, and PON and PONB from bench sources switching at 1.25 V of the ramp (PONB following VDD
below). Figures are fwd_v in volts at ss_cold.

| step | change | ss_cold |
|---|---|---|
| 4a | PONB pulls gd (1/0.15 low-Vt) and bot (0.42/1); a PMOS from bot to VSS with its gate at VDD (0.42/1) | 0.316 |
| 4b | 4a with a low-Vt hold on bot, a stronger gd pull (2 um) and a low-Vt PMOS of 1/0.35 | 0.372 |
| 4c | 4a with a 4 um gd pull and the low-Vt PMOS at 0.42/1 | 0.326 |
| 4d | 4c with bot held by a low-Vt stack on PONB and md, 6 um | 0.293 |
| 4e | 4d with a 12 um stack (the gd pull at 1/0.5 gives the same) | 0.272 |
| 4f | 4e with the PMOS taken from bot to VDD, diode-connected | 0.310 |

In 4a the operating point with VDD at 0 still left bot 0.32 V above its deep n-well. In 4b the hold on
bot, gated by PONB alone, pulled bot and through CB ct down while the gate was still up, and ct fell
0.37 V behind VDD. With the gate pulled early (4c) MPRE lifts ct by about 0.2 V within 20 ns at 0.63 V
of the ramp, and CB lifts bot 0.33 V over the top plate, which still sits near 0.27 V. Gating the bot
hold with md as well (4d, 4e) lets it act only once the gate is down, and holds bot through the lift.
Any stronger path from bot (1 um PMOS, or the diode to VDD of 4f) drags the floating group and opens
the junction at MPRE instead.

Attempt 5 is the circuit of 4e committed with its layout, judged on its own extraction in the whole
power_up deck (80 samples) with bench sources for PON and PONB at 1.25 V. Attempt 6 is the same
circuit with the first cut of the detector (commit c3c3259) in `signoff sim signoff/boxhold.toml
power_up`.

| attempt | ss_cold | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 5 | power-on hold, bench-source PON and PONB at 1.25 V (extracted) | **0.304** | 0.231 | 0.205 | 0.266 | 0.250 |
| 6 | the same with the detector's first cut (extracted) | no sample | no sample | not run | not run | not run |

The runs of attempt 5 at ss_hot, ff_cold and ff_hot stop 8 samples after the ramp, where every event
lies; at ss_cold and tt they hold the whole record, and power_up_valid reads 57 and 33. At 1.6 V the
sources give 0.304 V at ss_cold as well. In attempt 6 the detector keeps PON low through the whole
record at ss_cold and tt, so the clock never starts and the bench finds no sample. Over the ramp alone
the probes read 0.387 V at ss_cold, because PONB stays below 0.12 V until VDD passes 0.68 V and the gate
discharge comes too late, and 0.259 V at tt. The row stays open at ss_cold, 4 mV over the limit with an
ideal detector.

### The detector in the circuit (attempts 7 and 8)

With the detector of c6d6bab (PONB at about 0.8 of VDD in the macro below 0.7 V at ss -40 C) the
power_up deck reads 0.319 V at ss_cold, on the drain of MPRE over ct and on bot over OUT. The float
puts bot 0.32 V above the top plate at 0.76 V of the ramp, and md rises about 20 ns before g falls, so
the bot hold drags ct 0.31 V behind VDD before MPRE conducts. Attempt 7 was judged in a scratch copy of
the deck that stops 10 samples after the ramp, with the extracted sampler of c6d6bab and its devices
resized by hand. Figures are fwd_v in volts.

| step | change | ss_cold | tt | ff_cold |
|---|---|---|---|---|
| 7a | circuit of c6d6bab | 0.319 | 0.291 | |
| 7b | MP4 of the detector 2/0.35 (PONB within 40 mV of VDD from 0.6 V) | 0.390 | | |
| 7c | 7b with MHG 4/0.15 | 0.395 | | |
| 7d | 7c with MHB and MHM 24 um | 0.417 | | |
| 7e | MP15 6 um, detector unchanged | 0.390 | | |
| 7f | 7b with MP15 6 um | 0.320 | | |
| 7g | 7f with MHG 0.42/1 | 0.307 | | |
| 7h | 7b with MP15 10 um | **0.293** | 0.275 | 0.274 |
| 7i | 7g with MP15 10 um | 0.326 | | |
| 7j | 7h with MHB and MHM 18 um | 0.291 | | |

A PONB that follows VDD (7b) brings the gate discharge forward to 0.64 V, but g now falls 30 ns
before md rises. MPRE lifts ct by 0.17 V, CB lifts the unheld bot with it, and bot stands 0.39 V over
OUT. md is slow because MP15 (2 um) charges the gates of MD and MHM, so a wider stack (7d) only adds
load. With MP15 at 10 um (7h) md rises with g, the stack holds bot through the lift, and what remains
is the float itself, bot 0.28 V over OUT near 0.5 V of the ramp, before any device conducts. Taking
the gate discharge back to its old pace (7g, 7i) brings the drag of ct back. Without the detector's
change the wider MP15 only puts md further ahead of g (7e).

Attempt 8 is 7h committed with its layout (MP15 10/0.35 in two fingers). The switches bench on its
extraction read 46.1 ohm and a spread of 44.7 % at ss_hot, because with gd at VDD less a threshold in
track the wide low-Vt MP15 conducts against M16 (0.42/0.5) and md lifts, so M16 went to 3/0.5. The
figures below are on the extraction of that circuit: ss_cold from `signoff sim` before the M16 change
(the scratch deck with M16 at 3 um reads the same 0.293 V), tt and ff_cold from the scratch deck.

| attempt | change | ss_cold | tt | ff_cold | stress at 1.9 V |
|---|---|---|---|---|---|
| 8 | MP15 10/0.35, M16 3/0.5, detector's MP4 2/0.35 | **0.293** | 0.274 | 0.273 | 1.951 V, fwd_bias 0.261 V |

At ss_cold the float near 0.5 V of the ramp sets the figure (bot over OUT), 7 mV inside the row, and
the power_up deck at 1.9 V (before the M16 change) reads 0.297 V with max_v at 1.953 V. That run finds
only 18 of its 80 samples at ss_cold, so its rows get no figure (Power-on hold, in the failure record).
The stress column is the stress bench at ff_cold and ss_cold. The switches bench reads ron_boot of
15.8 to 32.9 ohm and a spread of 1.84 to 2.62 % over the five corners, and DRC and LVS pass.

The clock starts late because PON rises 3.09 us after the end of the 2 us ramp at ss_cold (1.76 us at
1.9 V): the detector crosses near 50 nA, and its output node moves slowly. The controller counts from
PON's rise, so the power_up deck now does too, and waits up to 4 us for it. On commit 33eab2a
(`signoff sim signoff/boxhold.toml power_up --corner ss_cold`, extracted sampler) the three rows are met
at ss_cold: power_up_fwd 0.293 V, power_up_valid 3 samples after PON's rise, power_up_stress 1.951 V.

## VCMX ripple at the sampling instants

The plan asks for at most 1 mV peak to peak of VCMX at the sampling instants over the 64 held samples of
the 31/64 fs record, at every corner, for at most 0.15 mA. sfdr_20m prints it as vcmx_ripple_mv, VCMX
read 0.5 ns before each P1E fall (its 50 % point), as the bottom-plate switches open. The figures below
come from `signoff sim signoff/boxhold.toml sfdr_20m` at the corner named, with the extracted sampler,
except where a scratch run is named: a copy of that deck cut to 24 or 34 samples, read the same way.

| attempt | VCMX source | ss_hot ripple | tt ripple | ss_hot sfdr_db | current over the divider |
|---|---|---|---|---|---|
| 0 | the divider with 5.4 pF (main at 9bf3bd5) | 8.8 mV (from its record) | | 67.83 | |
| 1 | a five-transistor follower, tail 0.12 mA from IB, the same 5.4 pF | 13.3 mV at the P1E 50 % point, 10.2 mV 0.5 ns before (scratch) | | 69.13 | 0.12 mA |
| 2 | a flipped follower (MF1, MF2, 20 uA and 80 uA from IB) with a lead network on its inner node and a slow PMOS-input trim of its level to the divider tap, 5.4 pF | 1.55 mV | 3.73 mV | 70.63 | 0.10 mA |
| 3 | attempt 2 with 16.2 pF on VCMX | 3.81 mV (3.20 at ss_cold) | 0.34 mV (scratch, 30 samples) | 70.35 | 0.10 mA |

An ideal 1 nF on VCMX gives 70.8 dB at ss_hot, so from attempt 2 on VCMX no longer limits the SFDR.
What is left is a slow pattern that follows the envelope of the near-Nyquist record (a period of 32
samples). At the start of each track the top plates swing by up to 1.4 V differentially, and the part of
that charge that runs through the two bottom-plate switches to VCMX, rather than through the one across
XP and XN, is split unevenly by their signal-dependent resistance. VCMX takes a kick of up to 40 mV that
grows with the square of the sample. The trim integrator holds the average of VCMX at the tap, so a
change in the kick's area moves the settled level at the sampling instant by about the area over the
period, a few mV. Without the trim (its input capacitor made ideal and large, scratch, tt) the pattern
stays at 3.36 mV, because the follower's own output resistance (60 to 100 ohm below 1 MHz, 300 ohm
near 20 MHz) leaves the same order. A follower with a 230 kohm inner node and a replica for its level
reached 40 ohm at 1 MHz but peaked at 1.27 kohm near 22 MHz in its small-signal test and was not taken
further. Attempt 2 is kept. The charge itself is the remaining lever: a wider switch across XP and XN
carries more of the differential charge, but it changes the drawn sampler.

## SFDR at ss_hot: headroom of stage 2

sfdr_20m read 67.83 dB at ss_hot, the worst corner, where the release aims at 75 dB together with a
quieter VCMX. Its HD3 was split at each read instant into the sampled charge (Vout - Vx/beta) and the
hold's remainder (Vx/beta, beta 0.889 by fit), from a scratch copy of the deck that `signoff sim` wrote,
saving Vx. Every figure is from `signoff sim` on the extracted sampler. The margin is stage2_margin_mv of
the loop bench at ss_hot, SPEED high; noise is at ff_hot, SPEED high, 100 C; ugf_hold is at ss_cold.

| attempt | change | sfdr_20m ss_hot | remainder HD3 | sampled HD3 | stage2 margin | noise ff_hot | ugf_hold ss_cold |
|---|---|---|---|---|---|---|---|
| 0 | main at 9bf3bd5 | 67.83 dB | 188 uV | 101 uV | 27 mV | 147.5 uV | 83.1 MHz |
| 1 | tail 2880/1, XMR1 3.6 um, loads 360/0.35 on 6 % less resistance, nulling poly 4 um, VCM 3/7 VDD | 70.41 dB | 127 uV | 89 uV | 100 mV | 148.5 uV | 83.4 MHz |
| 2 | attempt 1 with loads 234/0.25 (kept) | 70.24 dB | 137 uV | 85 uV | 100 mV | 147.7 uV | 83.4 MHz |
| 3 | attempt 2 with XMR1 3.8 um and nulling poly 3.8 um (driver 112 mV) | 70.12 dB | | | 100 mV | 147.9 uV | 83.6 MHz |

Attempt 1 moved the held output common mode to 15.3 mV at ss_cold (track_hold), and attempt 2 took the
loads' gate area below its first size (5.4 mV). sfdr_20m at ss_cold read 71.77 dB in attempt 1 and 71.61
dB in attempt 2, against 72.02 dB before (the same deck with the bias and OTA of 9bf3bd5 and VCM at 4/9
VDD). In attempt 2 the static transfer, taken from the loop bench's operating points between -0.7 and 0.7
V, leaves 3.3 uV of HD3 in the remainder, so what remains at the read is the tail of the settling: the
remainder's HD3 falls by about 1.5 times a nanosecond over the last 8 ns of the hold (1.4 times before
the change). Attempt 3 raised the driver's margin alone and changed nothing, which confirms it. The aim
is missed: with the sampled charge's HD3 removed by a quiet VCMX, attempt 2 would read about 74 dB. The
margin left lies in a faster hold at ss_hot (one more nanosecond of settling at this rate gives about 77
dB without the sampled charge), and the bandwidth that it needs widens the loop at ff_hot, where the
noise reads 147.7 uV against 150 uV.

### Both changes together

The stage-2 change of attempt 2 above and the VCMX follower (attempt 2 of "VCMX ripple at the sampling
instants") together read 72.79 dB at ss_hot, 78.04 dB at ss_cold, 90.47 dB at tt, 96.70 dB at ff_cold
and 98.12 dB at ff_hot (sfdr_20m in `signoff run --release signoff/boxhold.toml` on commit fee3cb6,
extracted sampler, a run stopped before its faults; the bootswitch's MP15 and M16 were widened after it).
The 75 dB aim at the worst corner is missed by 2.2 dB after the three recorded attempts on the hold
and the three on VCMX; the own row sfdr_20m_margin holds every corner at 70 dB or more.
