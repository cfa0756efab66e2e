# boxhold: 10-bit pipeline front-end sample-and-hold

boxhold is a bootstrapped, fully differential flip-around sample-and-hold for the front of a 10-bit
pipeline ADC in a radio receiver's baseband, on SKY130 at 1.8 V. It samples 1.4 Vpp differential at
20 MS/s with at least 60 dB SFDR near Nyquist, and at 5 MS/s with a quarter of the bias current when
SPEED is low. Each output drives the first pipeline stage, 1 pF a side. The macro is analog IP in
hand-written SPICE on the PDK's devices, with the sampling network drawn in Magic. A synchronous
controller, boxhold_ctl, sequences SPEED and flags valid samples with READY, and a real-number model
repeats the macro's transfer for long records.

## Block diagram

```
                 +--------------------- clkgen ---------------------+
 CLK, RUN ------>| NAND non-overlap, delay chains, sized drivers     |--> P1 P1B P1E P1EB P2 P2B
                 +--------------------------------------------------+         |
                                                                              v
 INP -50R-->+------------- sampler (drawn) ------------------+  XP  +---------- ota -----------+
            | bootswitch p --> Cs_p ==+== bottom plate (P1E)  |----->| telescopic stage 1,      |--> OUTP --1pF
 INN -50R-->| bootswitch n --> Cs_n ==+== to VCMX             |----->|   cascoded tail          |--> OUTN --1pF
            | flip switches (P2): Cs_p to OUTP, Cs_n to OUTN  |<-----| PMOS-pair stage 2,       |
            +-------------------------------------------------+  XN  |   Miller Cc, P1 shorts   |
                                                                    +--^--^------^--^---^--^-+
                                                     O1P O1N VCTL1 VCTL2 VCB1 VCB2 VR1  | IB
                          OUTP OUTN, VCM, P1/P2 --> cmfb (two SC loops) <---------+      |
 SPEED ---------------> bias: beta-multiplier + start-up, legs x1 or x1/4 ----------------+--> VCM (pin), VCMX (follower)

 VDD ---> por ---> PON (pin, RUN of clkgen), PONB (bootswitches)

 speed_req, rst_n, PON ---> boxhold_ctl (CLK domain) ---> SPEED, READY
```

In track (CLK high, phase P1) each bootstrapped switch joins its hold capacitor's top plate to the input
with a constant gate-source voltage, and the bottom plates sit at VCMX. The sample is taken when P1E
opens the bottom plates, just before P1 opens the bootstrapped switches, so the switches' charge
injection does not depend on the signal. In hold (CLK low, phase P2) each top plate flips to the output
of its own side and the OTA forces its inputs equal, so OUTP - OUTN equals the sampled INP - INN (gain
+1). Both OTA outputs and both stage-1 outputs are shorted in P1, so every hold starts from the common
mode with the Miller capacitors reset.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| CLK | input | sample clock: high tracks, the falling edge samples, low holds |
| SPEED | input | 1 for 20 MS/s, 0 for 5 MS/s at a quarter of the bias current; from boxhold_ctl |
| INP, INN | input | 1.4 Vpp differential on VCM (within 50 mV), from 50 ohm |
| OUTP, OUTN | output | the held sample, valid at the end of hold, for 1 pF a side |
| VCM | output | 3/7 VDD, the common-mode reference for the input driver (11.2 kohm, 3.6 pF on chip) |
| PON | output | power-on: low until VDD passes the detector's rising threshold (1.25 to 1.6 V), and again once VDD stays below its falling threshold (1.19 to 1.31 V on a slow fall). A dip below it lasting about a microsecond can leave PON high. The clock phases run only while it is high |

The controller's pins are in the section on boxhold_ctl below.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.7 | 1.8 | 1.9 | V |
| junction temperature | -40 | 27 | 100 | C |
| CLK, SPEED high | | 20 | 20 | MHz |
| CLK, SPEED low | | 5 | 5 | MHz |
| CLK duty cycle | | 50 | | % |
| CLK edges (10 to 90 %) | | 0.2 | | ns |
| input, differential | | | 1.4 | Vpp |
| input common mode | VCM - 50 mV | VCM | VCM + 50 mV | |
| source resistance, each input | | 50 | | ohm |
| load, each output | | 1 | | pF |

At power-up the macro holds itself: PON stays low until VDD passes the detector's rising threshold (1.35
to 1.47 V over the corners), and while it is low the clock phases stay low and the bootstrapped switches
are held in hold through PONB. The first phase after PON rises is P2, taken at a falling CLK edge, so the
first track phase is whole. PON falls again below the falling threshold (1.19 to 1.31 V) on a slow supply
fall. A 1 us dip to 1.0 V at tt leaves PON high, so READY stays high on the samples held during the dip,
which are wrong. PON goes to boxhold_ctl, where it acts as a reset. Reset must still be held until VDD is
within range, because the detector releases below the minimum supply. The held output is valid from the
count of samples after reset release and after every SPEED change that boxhold_ctl waits for. CLK must
run at 5 MHz while SPEED changes. SPEED low with CLK above 5 MHz is the one unsafe state: the OTA then
settles at a quarter of its bandwidth in a quarter of the time.

## Electrical characteristics

Over the five corners (tt at 1.8 V and 27 C; ss at 1.7 V, -40 C and 100 C, with resistors and capacitors
high; ff at 1.9 V, -40 C and 100 C, with them low), 30 fixed-seed mismatch samples at tt for the offset.
The sampler is simulated from its extraction (capacitance only) and the other blocks from their
schematics; rows marked model come from the real-number model with parameters from block benches at tt.
Min and max are over every corner and condition that the row runs, and typ is the tt value (the larger,
where tt runs at two conditions).

<!-- characteristics generated by tools/datasheet_tables.tcl from run 13 (signoff run --release, commit 83534ae): do not edit by hand -->
| parameter | conditions | min | typ | max | unit |
|---|---|---|---|---|---|
| Hold error | 1.4 Vpp at 7/64 fs, input CM VCM +-50 mV, 20 MS/s | 2.78 | 3.67 | 5.00 | mV |
| SFDR, 20 MS/s | 1.4 Vpp at 31/64 fs, 64 samples | 74.1 | 90.5 | 99.4 | dB |
| SFDR, 5 MS/s | 1.4 Vpp at 31/64 fs, 64 samples, SPEED low | 87.4 | 110 | 119 | dB |
| Output noise | 100 C, both speeds, .noise estimate | 121 | 141 | 148 | uVrms |
| Offset (sigma) | 30 mismatch samples, tt |  | 1.33 |  | mV |
| Offset (mean) | 30 mismatch samples, tt |  | -0.150 |  | mV |
| Supply current, 20 MS/s | tt, averaged over the SFDR record |  | 2.57 |  | mA |
| Supply current, 5 MS/s | tt, SPEED low |  | 0.734 |  | mA |
| Output CM error at end of hold | 7/64 fs record, input CM VCM +-50 mV | 2.59 | 4.0 | 7.00 | mV |
| Output CM error at end of hold | 31/64 fs record, 20 MS/s | 2.55 | 3.37 | 5.65 | mV |
| Output CM error at end of hold | 31/64 fs record, 5 MS/s | 1.87 | 4.44 | 7.59 | mV |
| Phase margin, differential | hold network, both speeds | 68.9 | 84.3 | 87.9 | deg |
| Phase margin, CM loops | hold network, both speeds | 67.7 | 87.5 | 90.5 | deg |
| Gain margin, differential | hold network, both speeds | 14.1 | 25.1 | 25.6 | dB |
| Loop unity-gain frequency | hold network, 20 MS/s | 83.0 | 114 | 148 | MHz |
| Bootstrapped switch Ron | over the input range | 15.8 | 22.6 | 32.9 | ohm |
| Bootstrapped switch Ron spread | over the input range | 1.84 | 2.38 | 2.62 | % |
| Bootstrap device stress | VDD 1.9 V, any terminal pair | 1.95 | 1.95 | 1.95 | V |
| Junction forward bias | VDD 1.9 V, running | 0.198 | 0.223 | 0.261 | V |
| Samples to valid after reset | 2 us supply ramp, 20 MS/s | 3 | 3 | 3 |  |
| Junction forward bias, ramp | 2 us supply ramp | 0.234 | 0.274 | 0.293 | V |
| Power-on threshold, rising | slow supply ramp | 1.34 | 1.39 | 1.43 | V |
| Power-on hysteresis | slow supply ramp, up and down | 122 | 142 | 174 | mV |
| Samples to valid after SPEED | CLK 5 MHz, either edge | 3 | 3 | 4 |  |
| Samples lost at CLK 5 to 20 MHz | SPEED high | 0 | 0 | 0 |  |
| Phase non-overlap, shorter way | P1 to P2 and back, 50 % crossings | 0.465 | 0.589 | 0.742 | ns |
| P1E lead on P1 | 50 % crossings | 0.810 | 1.17 | 1.61 | ns |
| SFDR, 20 MS/s, model | 64 samples, noise off, tt |  | 92.9 |  | dB |
| SNDR, 20 MS/s, model | 4096 samples, noise on, tt |  | 72.3 |  | dB |
<!-- end of generated characteristics -->

Noise is an estimate from .noise at the DC switch states of track and hold, since ngspice has no
periodic noise analysis and its devices are silent in transient. Supply current includes the clock
generator, the bias and both dividers.

## Timing

The clocks bench gives the phase figures over the five corners (run 13, whole circuit).

| parameter | value | notes |
|---|---|---|
| sampling instant | P1E falling | 0.53 ns after CLK falls at tt (the model bench's t_sample, run 13) |
| P1E lead on P1 | 0.81 ns min | P1 opens the bootstrapped switches after P1E, every corner |
| P1 and P2 non-overlap | 0.46 to 0.82 ns | both ways, 50 % crossings, every corner |
| clock phase edges | 0.25 ns max | 10 to 90 %, at the switches' gates |
| output valid | 1 ns before CLK rises | every row reads the held sample there |

READY and SPEED come from boxhold_ctl on the rising edge of CLK, the start of a track phase, so a whole
sample (track and the hold that follows) runs at one SPEED.

## Noise

The noise bench estimates the output noise from .noise at the DC switch states (ngspice has no periodic
noise analysis). The track term is the noise charge left on the bottom plates when P1E opens, referred
to the output over beta Cs. The hold term is the OTA's, the common-mode loops' and the flip switches'
noise at the outputs. Both are summed. At tt, 100 C, SPEED high (run 13, sampler from its extraction) the
output noise is 141.0 uVrms, of which 55.4 uV is the track term and 129.7 uV the hold term, with beta
0.844. The worst corner is ff at 100 C with SPEED high, 147.7 uVrms, against the specification's 150.

| device | block | uVrms at the output, each of a pair |
|---|---|---|
| XM1A, XM1B | OTA input pair | 54.2 |
| XM9P, XM9N | OTA stage-2 drivers | 39.6 |
| XRZP, XRZN | nulling resistor, poly part | 33.0 |
| XRSP, XRSN | stage-2 load degeneration | 25.9 |
| RDPB, RDNB | the bench's 50 ohm sources, in the track term | 21.8 |
| two extracted sampler devices (x73, x111) | sampler, in the track term | 9.7 |

## Blocks

| file | block |
|---|---|
| blocks/boxhold.spice | the top: wires the blocks and carries the estimated wire loads between them |
| blocks/bootswitch.spice | constant-Vgs bootstrapped NMOS switch, its p-well switched with the bootstrap capacitor's bottom plate |
| blocks/sampler.spice | two bootswitches, Cs = 3 pF a side (six 0.5 pF MIM units), bottom-plate and flip switches |
| blocks/ota.spice | two-stage fully differential OTA |
| blocks/cmfb.spice | two switched-capacitor common-mode loops |
| blocks/bias.spice | beta-multiplier with start-up, SPEED-selected output legs, VCM and VCMX dividers |
| blocks/clkgen.spice | non-overlapping clock generator with the early phase P1E |
| rtl/boxhold_ctl.sv | the controller |
| model/boxhold_model.sv | the real-number model |

### Sampler

The sampler is the drawn part of boxhold. It contains one bootstrapped switch for each input, the two
hold capacitors Cs_p and Cs_n, the bottom-plate switches and the flip switches. Cs is 3 pF a side, set
by the track-noise budget, and is built from six 0.5 pF MIM units a side in a common-centroid array
with a ring of dummies. The netlist is blocks/sampler.spice with blocks/bootswitch.spice, and the
layout is drawn by layout/sampler.tcl.

#### Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | input | the inputs, from the 50 ohm source |
| XP, XN | output | bottom plates of Cs_p and Cs_n, to the OTA inputs |
| OUTP, OUTN | input | OTA outputs, to which the top plates flip in hold |
| VCMX | input | bottom-plate level in track |
| P1, P1B | input | track phase and its complement (P1B is not used inside the bootswitch) |
| P1E, P1EB | input | early track phase, opens the bottom plates, and its complement |
| P2, P2B | input | hold phase and its complement, for the flip switches |
| PONB | input | complement of PON from the detector, high while the supply ramps; low in operation |

#### Operation

In track (P1 and P1E high) each bootstrapped switch joins the top plate of its Cs (TPP, TPN) to its
input, and the bottom-plate switches hold XP and XN at VCMX and shorted together. The sample is taken
when P1E falls and opens the bottom plates. P1 falls after P1E, so the charge that the bootstrapped
switches inject when they open lands on plates that no longer take charge, and does not depend on the
signal. In hold (P2 high) the flip switches join each top plate to the OTA output of its own side
(Cs_p to OUTP), and the OTA drives XP and XN equal. OUTP - OUTN then equals the sampled INP - INN.

The three bottom-plate switches are alike, so their charge lands on XP and XN as a common-mode step.
They have no dummies, because dummies would add about 0.25 pF to each OTA input and reduce the
feedback factor. When P1E rises, the overlap of the bottom-plate switches pushes charge onto the
floating top plates. P1EB falls at the same time and takes it back through XCKP and XCKN (53 fF each),
which keeps the bootstrapped switch inside its stress budget at the start of track.

#### Bootstrapped switch

The main switch MS (low-Vt NMOS, 36 um by 0.15 um) has its gate g held one bootstrap voltage VB above
the input in track, so its on-resistance does not move with the signal. VB is the supply stored on the
bootstrap capacitor CB (1.6 pF), reduced by charge sharing with the parasitic capacitance on g and ct,
to about 0.93 VDD at the full supply. MS sits in an isolated p-well, which is the bottom plate of CB
(node bot), so the well is switched to the input exactly as the plate is lifted.

#### Nodes

| node | track (P1 high) | hold (P1 low) | function |
|---|---|---|---|
| g | bot + VB | VSS | gate of MS and of the well lift MB |
| ct | IN + VB | VDD | top plate of CB, n-well of MT, MPRE, MP12b and MP21 |
| bot | IN | VSS | bottom plate of CB, p-well of MS and MB |
| ng | bot | VDD | gate of the top-plate switch MT |
| gd | VDD less a threshold | VSS | source and p-well of the cascode M7, a VDD-level copy of g |
| gd2 | floating | VSS | between M10 and M11 |
| md | VSS | VDD | gate of MD, NAND(P1, gd) |
| n1 | | | inside the pull-down of md |
| x | VDD | VSS | gate of MP12, NAND(p1n, md) |
| nx | | | inside the pull-down of x |
| xb | VSS | VDD | complement of x, gate of M20 |
| p1n | VSS | VDD | local complement of P1 |
| hb | floating | VSS | inside the power-on hold of bot |

The complement of P1 is made inside the cell (p1n) because P1B from the clock generator overshoots VDD
by up to 51 mV as P1 rises. Every NMOS on P1B has VSS on its bulk, so P1B alone would break the
terminal-pair budget. XCI holds the kicks that p1n gives x, nx and gd to about 25 mV.

#### Track start

When P1 rises, M9 pulls ng down slowly and MT joins ct to g. The gate rises to about VB while MD still
holds bot at VSS, because md stays high until gd, the copy of g, is up. The charge that CB gives to g
therefore cannot drag bot below VSS. MD then lets go, and MB, gated by g, lifts bot, the p-well, ct
and g by the input. MB is weak on purpose, so that bot rises with a time constant of about 0.5 ns,
longer than the 0.15 ns in which OUT follows IN through 50 ohm and MS. OUT has followed IN before g
reaches IN + VB and before the well reaches IN, so the gate-drain voltage of MS stays at most VB and no
drain junction of MS is forward-biased, even when a track starts with OUT 0.7 V from IN near Nyquist.

#### Hold start

When P1 falls, md rises over about 0.3 ns through the weak MP13, and MD slides bot down at about
8 V/ns. MT is still on, so ct and g slide down with bot and g - bot stays near VB. M10 and M11 (p1n and
md) discharge g into bot, never below it. Only once md is up does x fall, so MP12 raises ng and turns
MT off. Raising ng earlier would lift the floating stack through the gate of MT. The complement xb
then rises and M20 pulls gd to VSS, which completes the discharge of g. M20 is weak, so that it acts
after MT is off. MPRE, with its gate on g, tops ct up to VDD for the next track.

#### Stress

The design target is 1.95 V on every terminal pair of every device, bulk included, at VDD = 1.9 V
(the stress row allows 2.0 V). Many pairs carry the full supply in the static states, so the ordering
above is what keeps the transients inside the budget: bot is lifted after OUT, MT is turned off after
MD has taken bot, g is discharged no lower than bot while MT is on, and the edges of md, ng and p1n are
slowed where a faster edge would kick a node past a rail. The cascode M7 keeps the boosted gate off the
discharge devices.

#### Wells

| well | tied to | devices |
|---|---|---|
| isolated p-well in deep n-well | bot | MS, MB |
| isolated p-well in deep n-well | gd | M7 |
| n-well | ct | MT, MPRE, MP12b, MP21 |
| n-well | bot | MHL |
| n-well | VDD | every other PMOS |
| substrate | VSS | every other NMOS |

Each deep n-well is tied to VDD in the layout. The n-well at ct rises to IN + VB over the substrate in
track, nearly 3 V at 1.9 V. It is a reverse-biased well junction, not a device terminal pair, and the stress bench
prints it as nwell_v without bounding it.

#### Supply ramp

While VDD ramps up with the clock and the input already running, the switch must keep every junction
within 0.3 V of forward bias (row power_up_fwd). The hazards are the precharge device MPRE, whose drain
at VDD sits in the n-well at ct, and the p-well at bot, whose junctions face IN, OUT and the deep
n-well at VDD. At the full supply ct never falls more than VDD - VB below VDD, and bot is held at VSS
in hold. During the ramp neither holds unless something conducts, and at ss -40 C no low-Vt device
conducts much below about 0.6 V.

The power-on detector holds the switches in hold until VDD is valid. PON is RUN of the clock
generator, so P1, P1E and P2 stay low through the ramp, and PONB, which should follow VDD from the
lowest supply at which a gate conducts, acts inside each bootswitch:

| device | gate | action |
|---|---|---|
| MHG | PONB | pulls gd to VSS, so the cascode M7 discharges g as soon as it conducts and MPRE can hold ct |
| MHB, MHM | PONB, md | hold bot at VSS once md is high, that is once the gate is down |
| MHL | VDD | a low-Vt PMOS from bot to VSS, conducting only while bot is above VDD: with VDD at 0 it drains the input's leakage into the p-well |

Up to about 0.6 V at ss -40 C, ct, bot and g float together. MP21 keeps bot from rising above ct, and
the deep n-well and XCV carry the group up with VDD, about 0.15 V behind it. Nothing may pull bot in
this range, because ct would follow through CB and open the junction at MPRE, so the bot hold waits
for md. At about 0.63 V gd falls, g follows through M7, md rises and MPRE lifts ct to VDD within about
20 ns. CB pushes bot up with ct, towards the top plate, which still sits near 0.27 V, while MHB and MHM
pull it down. That lift and the operating point with VDD at 0 set the remaining forward bias.

With the detector in the top and MP15 at 10 um, so that md rises together with the gate discharge, the
power_up bench on the extracted sampler reads 0.293 V at ss_cold (`signoff sim` on commit 33eab2a), set
by the float near 0.5 V of the ramp, where bot sits about 0.28 V over OUT before any device conducts.
The detector releases PON 3.09 us after the end of the 2 us ramp there (1.76 us at 1.9 V), and the
held samples are counted from PON's rise, as the controller counts them. With PON and PONB from bench
sources at 1.25 V of the ramp and the 2 um MP15, the earlier circuit read 0.304 V at ss_cold, 0.231 V at
tt, 0.205 V at ss_hot, 0.266 V at ff_cold and 0.250 V at ff_hot. The operating point with VDD at 0 leaves
bot 0.27 V above its deep n-well at ss_cold.

#### Probed nodes

The stress and power_up benches read every terminal pair and every junction of both bootswitches, and
the wells that are not device terminals. Their probe and save lists (benches/stress_probes.spi and
benches/stress_saves.spi) are generated by `make probes` from the stress bench, the top, the sampler and
the bootswitch. In the extracted sampler the inner nets are named after the instance, as
v(xdut.xsamp.xbsp_ct) for ct of XBSP. The lists must be generated again after any change to these
netlists.

### OTA

Stage 1 is a telescopic cascode with an NMOS input pair (100/0.5 low-Vt a side) on a cascoded tail, so
the stage-1 common-mode loop keeps its sign while the input common mode follows the output in hold.
Stage 2 is a PMOS differential pair on a fixed tail over low-Vt NMOS loads degenerated by poly
resistors, so the stage-1 common mode can't move the outputs, and the output common-mode loop drives the
loads' gates (VCTL2). The NMOS cascode gate sits at 9/11 VDD and the tail cascode gate at 5/11 VDD, both
ratioed to the supply. Replicas fed from IB set VR1 (the stage-1 output common mode, a driver finger),
VCB1 (one finger of the cascoded tail) and VCB2 (one finger each of the stage-2 tail, a driver and a
load), so the control biases follow corner and SPEED. Miller compensation uses 5 pF MIM from each output
to a nulling resistor (poly in parallel with a triode NMOS whose gate is at VDD) on the stage-1 output,
and each output carries 1.5 pF more MIM to lower the stage-2 and nulling-resistor noise. Low-Vt switches
short OUTP to OUTN and O1P to O1N in P1.

Stage 2 is sized for its headroom at the 0.35 V peak a side at 1.7 V. The driver keeps its Vds above
Vdsat while O1 stays within about a PMOS threshold of the high output, so VR1 (from a 3.6/0.5 low-Vt
diode at twice IB) sits high, and the tail (2880/1) runs at a low Vdsat to leave room for it. The loads
(234/0.25) run near weak inversion, so their own Vdsat leaves room for the degeneration, whose drop
follows IB R and is largest at 100 C. VCM at 3/7 VDD shares what is left between the high and the low
side. The loop bench prints the smallest Vds - Vdsat of the drivers and loads (stage2_margin_mv), of the
stage-2 tail (tail2_margin_mv) and of stage 1 (stage1_margin_mv) at an operating point whose outputs
are held 0.35 V either side of their common mode. In mV, with SPEED high (SPEED low in parentheses):

| corner | stage2_margin_mv | tail2_margin_mv | stage1_margin_mv |
|---|---|---|---|
| tt | 189 (323) | 113 (72) | 96 (139) |
| ss_cold | 210 (308) | 79 (52) | 79 (136) |
| ss_hot | 100 (259) | 127 (78) | 55 (106) |
| ff_cold | 272 (385) | 98 (61) | 133 (168) |
| ff_hot | 79 (331) | 149 (97) | 73 (131) |

### Common-mode feedback

Two switched-capacitor loops close through one inversion each. The output loop senses OUTP and OUTN on
100 fF plates against VCM and drives VCTL2 from VCB2, with 400 fF refresh plates charged in P1 and
shared in P2. The stage-1 loop senses O1P and O1N against VR1 and drives the stage-1 tail (VCTL1) from
VCB1, with 600 fF refresh plates.

### Bias

A beta-multiplier core (NMOS 1 : 4 with a res_high_po source resistor, PMOS 1:1 mirror) sets 5 uA a
branch at tt with gm of the unit device equal to 1/RS, so IB follows 1/(mu RS^2) and the OTA's bandwidth
holds over the corners. A start-up device pours current into the core while its gate node is low and
is off once the core runs, at a lasting cost of about 0.35 uA. Four PMOS output legs, unit copies of the
core's mirror, source IB (20 uA with SPEED high, 5 uA with SPEED low) through series switches. The
drains are switched, never the gates or the core, so a SPEED edge can't stop the core. VCM (3/7 VDD,
11.2 kohm and 3.6 pF) comes from its own poly string, so the bottom-plate switches' kick on VCMX stays
off the VCM pin.

VCMX (5/9 VDD) is driven by a flipped source follower. MF1, a low-Vt PMOS with its well on VCMX, carries
a fixed current from IB into the inner node FX, and MF2 shunts VCMX to VSS from FX, so the output
resistance is 1/gm divided by the inner loop's gain, 60 to 100 ohm below 1 MHz. A PMOS source from IB
supplies VCMX, and every current of the follower scales with SPEED. A series 19.5 kohm and 0.8 pF on FX
keep the loop stable against the 5.4 pF on VCMX. The follower's level is trimmed to a tap of a
high-impedance poly string by a slow PMOS-input integrator, which sees VCMX through a 100 ns RC filter.
The follower draws about 0.1 mA with SPEED high. The bias draws about 0.16 mA at tt with SPEED high.

### Clock generator

A cross-coupled NAND latch makes P1 from CLK high and P2 from CLK low. Each NAND is enabled by the other
phase's driven complement, so the non-overlap includes the drivers. P1E is the NOR of the node before
the P1 delay chain and the node after it: it rises one gate after P1 and falls one chain delay before
P1. The chain is skewed so that only the edge that ends P1 is slow, which sets the P1E lead and keeps
the P2 to P1 gap short at the slow corners. Every true and complement pair comes from one node through an
inverter on one side and an always-on transmission gate on the other, then two equal drivers, so both
edges of a pair cross together.

The phases run only while RUN (PON in the top) is high. A latch set by the falling CLK edge after RUN
rises, and cleared at once by RUN low, gates both halves of the buffered clock, so P1, P1E and P2 stay
low while RUN is low. The first phase after RUN rises is P2, and the first P1 is whole. A fall of RUN
in the middle of P1 ends it through the normal sequence, P1E first.

### Power-on detector

por holds PON low from VDD = 0 until VDD passes its rising threshold, and drops it again below a
falling threshold about 0.14 V lower. PONB is its complement, at VDD from the lowest supply at which a
gate conducts, so the bootstrapped switches are held in hold before the detector itself works. Two
copies of an HVT PMOS with their gates on VSS switch on as VDD rises. One runs alone, the other, of
twice the width, behind a 2.9 Mohm poly resistor, and an NMOS mirror compares their currents. PON
rises where they cross, near 50 nA. The resistor sets the overdrive at the crossing, which rises with
temperature while Vt falls, so the threshold stays within about 0.09 V over the corners. A switched
mirror leg adds the hysteresis while PON is high. MIM capacitors hold the internal nodes and PONB below
about 0.6 V, where nothing conducts on a fast ramp.

| corner | rising threshold (V) | falling threshold (V) | hysteresis (mV) | current, PON high (uA) |
|---|---|---|---|---|
| tt | 1.391 | 1.249 | 142 | 0.288 |
| ss_cold | 1.433 | 1.312 | 122 | 0.177 |
| ss_hot | 1.345 | 1.203 | 142 | 0.247 |
| ff_cold | 1.422 | 1.284 | 138 | 0.383 |
| ff_hot | 1.363 | 1.188 | 174 | 1.469 |

The figures come from the por bench on the schematic in run 15 (`.ci/run` on commit bcb0617, whose
circuit is that of run 13), with the thresholds read on a triangle of about 0.09 mV/us each way. The
leakage of MP4, the low-Vt PONB pull-up at 2/0.35 so that the bootswitches' gate discharge comes early,
sets the current at ff 100 C. The four crossings of the ranges give 1.356 to 1.468 V rising. Ten
fixed-seed mismatch samples at tt in a scratch copy of the deck gave a rising-threshold sigma of 11 mV. A
supply dip to 1.5 V does not trip the detector, so READY stays high through it; the macro's samples
recovered within two samples of the dip's end at tt (supply_dip bench, `make supply-dip`, on commit
0c9b2e4 with the detector's first cut). Below the falling threshold the detector trips only after
microseconds, because it crosses near 50 nA with its nodes on MIM capacitors, so a dip of about a
microsecond can leave PON high. A dip to 0.9 V for 1 us leaves PON high through the dip, because the
detector's nodes hold their charge when nothing conducts, and gives a 1.3 us PON low pulse on recovery
(scratch deck, tt).

## Controller

boxhold_ctl (rtl/boxhold_ctl.sv) is synchronous logic placed beside the analog macro and clocked by
CLK. It brings the system's asynchronous speed request into the CLK domain, changes SPEED only at a
rising edge of CLK, and holds READY low for a fixed count of samples after reset and after every SPEED
change. A rising edge of CLK starts track, so every sample is taken and held at one SPEED. READY low
marks the held sample of that period as invalid.

### Ports

| port | direction | function |
|---|---|---|
| clk | input | CLK, the sample clock |
| rst_n | input | reset, active low; asserted at once, released through two flip-flops on CLK. The system holds it low until VDD is within range |
| pon | input | the macro's PON; low acts as rst_n low, so a supply that trips the detector clears READY at once (a dip shorter than the detector's response does not trip it, see Power-on detector) and the count after reset starts from PON's rise |
| speed_req | input | 1 for 20 MS/s, 0 for 5 MS/s; asynchronous, taken through two flip-flops on CLK |
| speed | output | drives the macro's SPEED pin; 1 in and after reset |
| ready | output | high when the sample held in the present CLK period is valid; low in reset |

### Counts

Each count is the worst figure of a transistor bench over the five corners, plus margin. Both benches
simulate the whole circuit with the drawn sampler from its extraction and the other blocks from their
schematics (run 13).

| parameter | value | taken from | worst (where) | row bound |
|---|---|---|---|---|
| RESET_SAMPLES | 80 | power_up first_valid, 2 us supply ramp, 20 MS/s, counted from the later of the ramp's end and PON's rise | 3 (every corner; 58 at ss -40 C in run 8, before the power-on hold, counted from the ramp's end) | 70 |
| CHANGE_SAMPLES | 10 | speed_step settle_samples, CLK at 5 MHz | 4 (ss 100 C) | 7 |

The count after reset was measured at 20 MS/s. At 5 MS/s the same count lasts four times as long, so it
holds at either rate. The count after a change was measured at 5 MHz, the rate at which every change
takes place.

### Operation

Reset (rst_n low or pon low) is released through a synchroniser of two flip-flops, and READY rises at the 82nd rising edge of
CLK after release (RESET_SAMPLES + 2). A request reaches SPEED at the third rising edge after it
changes. When SPEED changes at rising edge k, READY is low from edge k and rises at edge
k + CHANGE_SAMPLES. A request that changes again while a count runs restarts the count from its own
SPEED edge. A SPEED change during the count after reset reloads the count only when fewer than
CHANGE_SAMPLES samples are left, so it never shortens the count after reset.

### Sequence

SPEED high is valid with CLK at 5 MHz or 20 MHz. The unsafe state is SPEED low with CLK above 5 MHz,
and the system avoids it as follows.

1. At power-up the system holds rst_n low until VDD is within range, then releases it. SPEED is high.
2. To change to 5 MS/s, the system first slows CLK to 5 MHz, then lowers speed_req.
3. To change to 20 MS/s, the system raises speed_req with CLK at 5 MHz and raises CLK to 20 MHz only
   once speed is high and ready is high.

READY describes the old SPEED until the new request has passed the synchroniser. The system must hold
speed_req steady for three CLK periods before it acts on ready, and must then see speed equal to its
request.

### Verification

The self-checking bench (benches/ctl_bench.sv) drives the controller and the real-number model
(model/boxhold_model.sv) in Icarus. The controller's speed drives the model's SPEED, and one reset
drives rst_n and the model's enable. The model's parameters come from a test input,
tests/cases/ctl_model.txt, with flat switch tables, a linear OTA transfer and bias timing set so that
the first valid sample after enable at 20 MS/s falls near the power_up bench's worst count (57 in run 6, 58 in run 8).

The bench drives the following.

- A power-up reset at 20 MS/s, resets at 20 MS/s and at 5 MS/s (also during a count after a SPEED change,
  with 5 MS/s requested, and one of 1 ns in hold).
- Requests in both directions at 20 offsets across one 5 MHz period, 10 ns apart, starting at the
  rising edge itself.
- Requests reversed 1, 4 and 9 samples after a SPEED edge, while READY is low.
- Request pulses of 30 ns, one between edges and one across an edge.
- The system's CLK changes in the order given under Sequence.

Every held sample is read 1 ns before CLK rises and compared with the differential input at the falling
edge of CLK. A sample with an error over 10 mV or an output common mode more than 20 mV from VCM is
invalid, and READY high on an invalid sample is a failure. At every rising edge the bench checks READY
against its own counts (80 and 10, and two edges of reset synchroniser), that SPEED has followed a
request held for three edges, and that READY is low and SPEED high in reset. It also checks that SPEED
changes only at a rising edge of CLK and that READY is never high with SPEED low and CLK faster than
5 MHz. It prints `failures` and `checks`.

The reset test (benches/ctl_reset.sv) starts with every input and register unknown, asserts reset before
CLK runs, and looks at the outputs in reset and for 100 rising edges after release. It prints
`reset_unknown`, the number of outputs that were unknown at any look.

Results of the ctl_sim command bench in run 13 (the model on the test input's parameters; the bench now also trips the detector at 20 and 5 MS/s):

| figure | value |
|---|---|
| failures | 0 |
| checks | 7521 |
| reset_unknown | 0 |
| held samples, with READY high | 1894, 740 (from the bench's log) |
| largest hold error with READY high | 0.90 mV (from the bench's log) |
| first sample of the valid run after enable, 20 MS/s | 57 |
| first sample with READY high after enable, 20 MS/s | 82 |

Note that in the model the bias moves monotonically to its new target after a SPEED change, so a change
with CLK at 5 MHz costs no sample there. The count after a change is therefore checked against the
bench's own count, and the model checks the samples held with READY high.

### Implementation

flow/run.tcl runs the stock OpenROAD flow ($FLOW_HOME, sky130hd) on the controller with flow/config.mk
and flow/constraint.sdc, under the given work folder. CLK is constrained at 50 ns (20 MHz) with
0.25 ns of uncertainty, the outputs with 10 ns of output delay, and the asynchronous inputs as false
paths into their synchronisers. The flow repairs at two corners, with a hold margin of 0.2 ns. The
routed netlist is then timed by OpenSTA one corner at a time with the routed parasitics and a 5 %
derate (0.95 early, 1.05 late). Every driven net must carry parasitics.

| corner | Liberty |
|---|---|
| slow | ss, -40 C, 1.60 V (the nearest library below the 1.7 V supply, slower here than ss at 100 C) |
| fast | ff, -40 C, 1.95 V |

The die is 80 x 80 um. The routed design holds 13 flip-flops, 13 timing-repair buffers and 119 standard
cells in all (taps included, fill left out), 885 um2 (the flow's report in run 13).

Results of the ctl_flow command bench in run 13:

| figure | slow | fast | row |
|---|---|---|---|
| setup slack | 37.19 ns | 39.00 ns | 37.19 ns (at least 0) |
| hold slack | 0.827 ns | 0.161 ns | 0.161 ns (at least 0) |
| detailed router violations | | | 0 (at most 0) |

### Commands

- `make ctl-sim`: the bench and the reset test in build/ctl_sim (needs model/boxhold_model.sv).
- `make ctl-flow`: the flow and both timing runs in build/ctl_flow, about 2 minutes on 2 cores.
- The planted fault tests/faults/ctl_ready_early.patch raises READY one sample early. signoff applies
  it to a copy in every whole run, and ctl_failures catches it (run 13).

## Model

model/boxhold_model.sv is a real-number SystemVerilog model of the whole sample-and-hold for Icarus
(`iverilog -g2012`). It takes its parameters from a plain text file, which the command bench "model"
writes from block simulations at the corner it runs at, and it runs the long records that the
transistor benches cannot: the 4096-point spectrum, and the controller's bench.

### Ports

| port | direction | function |
|---|---|---|
| clk | input | CLK: high tracks, the falling edge samples, low holds |
| speed | input | SPEED: 1 for 20 MS/s, 0 for 5 MS/s at a quarter of the bias |
| enable | input | supply in range and reset released; low turns the bias off and puts both outputs at vcm |
| inp, inn | input, real | the input at each pin, V |
| outp, outn | output, real | the held output, V, valid while clk is low |

The parameters are PARAMS (the parameter file), SEED (for the noise draws) and NOISE (1 adds noise).
Icarus 13 does not pass a parameter expression to a string parameter, so PARAMS must be given as a
literal or a macro (model/model_tb.sv takes it from `-DPARAMS='"file"'`).

### Equations

In track each plate follows its own input through the switch:

    dVc/dt = (Vin - Vc) / ((Rs + Ron(Vin)) Cs)

It is integrated over 250 steps of the previous track phase, exactly for an input that is linear within
a step. Each track phase starts with the plate at its own output, as the flip leaves it.

At the sampling instant, t_sample after CLK falls, the sampled differential value is

    Vs = Vc,p - Vc,n + pedestal(Vc,p - Vc,n)

In hold the charge on X gives Vout = Vs + Vx / beta, and the OTA gives Vout = T(Vx), where T is the
static transfer. The model solves both for the final value and adds the hold's remainder at the read:

    Vfinal = T(Vx) + settle(Vs)

Every hold starts from zero (the outputs are shorted in track). The output slews at SR b until SR b tau
is left, then settles with

    tau = 1 / (2 pi beta UGF b)

where b is the normalised bias current. It is 0 until t_start after enable rises, then follows its
target (1 with SPEED high, 0.25 with SPEED low) with the time constant tau_bias, also after a SPEED
change. With NOISE = 1 each sample gets a normal draw of noise_track at the sampling instant and one of
noise_hold on the held value.

### Parameters

The file holds `#` comments, scalars as `name value` in SI units and tables as `table NAME N` followed by
exactly N rows `x y` with x rising. Tables are linear between rows and flat past their ends. A missing,
short or garbled file, table or scalar stops the simulation with $fatal and a message that names it.
The table settle and the scalar t_sample may be left out, and then read 0. Other names are read past.

| name | unit | meaning | measured by | tt, run 13 |
|---|---|---|---|---|
| rs | ohm | source resistance of the driver | the benches' source resistor | 50 |
| cs | F | capacitance that each input charges in track | model_switch: charge for a 0.1 V step | 3.736 pF |
| beta | | feedback factor in hold | noise: Vx over the driven top plates at 1 MHz | 0.8456 |
| vcm | V | held output common mode | model_steps: mean over the levels | 0.7729 |
| ugf | Hz | OTA unity-gain frequency, SPEED high | loop: loop-gain crossover over beta | 135.2 MHz |
| sr | V/s | slew rate of the differential output | model_steps: largest slope from 2 ns after P2 rises | 99.2 V/us |
| noise_track | V rms | sampled noise at the output | noise: track term | 49.3 uV (27 C) |
| noise_hold | V rms | hold noise at the output | noise: hold term | 110.1 uV (27 C) |
| t_start | s | enable to the bias starting | model_bias: 63 % of the OTA current after a 2 us ramp, less tau_bias | 1.456 us |
| tau_bias | s | bias settling after a SPEED change | model_bias: 63 % after each SPEED step, the slower | 39.8 ns |
| t_sample (optional) | s | CLK falling to the sampling instant | model_steps: P1E's fall after CLK's, at 50 % | 0.529 ns |
| ron (table) | V to ohm | bootstrapped switch on-resistance against its input | model_switch: nine levels, 0.1 V across the switch in series with the flip switch | 22.16 to 22.78 ohm |
| pedestal (table) | V to V | sampled differential value less the input, at DC | model_steps: Vout - Vx / beta at the read, 17 levels | 0.051 to 0.160 mV |
| transfer (table) | V to V | OTA static transfer, differential X to differential output | model_transfer: DC sweep of X, common-mode loops closed at DC | A0 81.8 dB |
| settle (table, optional) | V to V | held output less the static solution, at the read | model_steps, against the transfer table | -0.25 to 0.24 mV |

The staircase of model_steps holds each level for one period and orders the levels so that each follows
one of the other sign, as the samples of a tone near Nyquist do. Both tables it gives depend on that
history: from ascending levels they differ by up to 26 uV.

### The command bench

`make model` runs `signoff sim signoff/boxhold.toml model --corner tt`. tools/model_bench.tcl runs the
decks model_switch, model_transfer, model_steps and model_bias and the project's noise and loop benches
on the corner's models and netlists (the sampler from its extraction), writes params.txt in the run
folder and runs the model twice. The first run is the record of sfdr_20m (31/64 fs, 1.4 Vpp differential,
4 warm-up and 64 held samples, read 1 ns before CLK rises, the input column at the sampling instant)
without noise and prints sfdr64_db. The second
is a 4096-point record at 1983/4096 fs with noise and prints sndr4096_db and sfdr4096_db. tools/spectrum.tcl
reads both records, and held4096.txt stays in the run folder. At tt the command takes about 10 minutes alone (15 beside the other runs of run 13).

### Results

From run 13, in which the model's parameters come from block benches at tt on the extracted sampler and
the schematics of the other blocks, and sfdr_20m at tt runs in the same run:

| figure | model | transistors |
|---|---|---|
| SFDR, 64 samples at 31/64 fs | 92.93 dB (bin 29) | 90.48 dB (sfdr_20m at tt) |
| SNDR, 4096 samples with noise | 72.27 dB | |
| SFDR, 4096 samples with noise | 92.63 dB | |

The goal model_sfdr_error_db reads 2.45 dB against a bound of 3 dB (1.15 dB in run 8, on the OTA before
the stage-2 change). Before the OTA's change of run 8 (a higher stage-1 output common mode) it read 3.34 dB, after three recorded attempts ("Attempts on missed
rows", section "Model agreement"). The transistors' figure depends on the integration tolerance of the
sfdr_20m deck (reltol 1e-4). On that earlier circuit the deck gave 88.50 dB, 91.29 dB at 1e-5 and
91.41 dB at 1e-6, within 0.4 dB of the model. The part that the model leaves out is a dependence of the
sampled charge on the input's slope. On those runs it is 27 uV of HD3 in the sampled charge (Vout -
Vx / beta at the read), nearly in quadrature with the tone, while the DC levels give 1 uV and a tone at
3/64 fs gives an HD3 of 14.1 uV in phase, as the hold's remainder alone does.

### Tests

tests/run.tcl runs the model on its own tone bench with parameter files from tests/cases (written by
tests/cases/make_cases.tcl):

| case | expected |
|---|---|
| flat tables, a linear OTA | SFDR above 100 dB |
| Ron = R0 (1 + a u^2) each side, R0 = 20 ohm, a = 4 /V^2 | HD3 = Cs R0 a A^2 w / 16 (66.99 dB for Cs = 3 pF, A = 0.7 V), in bin 29, within 1 dB |
| a table missing, a table short of its count, a garbled row, a scalar missing, no file | the model stops with a message naming it and writes no record |

The HD3 follows from the track lag: each plate lags by (Rs + Ron) Cs du/dt, so the differential value
carries 2 Cs R0 a u^2 du/dt, and u^2 du/dt for u = (A/2) sin wt has a third harmonic of A^3 w / 32.

## Layout

The sampler is drawn by layout/sampler.tcl in Magic from the PDK's device generators: the two
bootstrapped switches mirrored about the centre line, Cs_p and Cs_n as 0.5 pF MIM units in common
centroid inside a ring of dummies, deep n-well around the bulk-switched devices, and the bottom-plate and
flip switches beside the plates they serve. It is 319.6 by 147.1 um (47001 um2, from run 13).

![sampler layout](layout.png)

## Curves

The plots are drawn by tools/plots.tcl (gnuplot, `make plots`) from run 8's folder, where the sfdr_20m,
loop and model runs at tt simulate the sampler from its extraction and the other blocks from their
schematics, and from `make cm-sweep` on the same commit. They are generated files, committed with their
generator.

![20 MS/s spectrum](spectrum_20m.png)

The held output's spectrum at 20 MS/s, the record of sfdr_20m (64 held samples of a 1.4 Vpp tone at
31/64 fs). The largest spur is the third harmonic, which folds to bin 29.

![model spectrum](spectrum_model_4096.png)

The model's 4096-point record at 1983/4096 fs with noise, parameters from the block benches at tt.

![loop gain](loop_gain.png)

The differential loop gain in hold at 20 MS/s (loop bench, broken by the Tian method), magnitude and
phase.

![SFDR against input common mode](sfdr_cm.png)

SFDR at 20 MS/s against the input common mode over the driver's allowed +-50 mV (`make cm-sweep`).

## Open items

- VCMX at the sampling instants moves by 1.4 to 4.4 mV peak to peak over the 31/64 fs record at
  20 MS/s (vcmx_ripple_mv of sfdr_20m), against the plan's 1 mV. It follows the record's envelope, from
  the kick of the top plates' charge at each track start. Before the stage-2 change an ideal VCMX gave
  70.8 dB at ss_hot against 70.35 to 70.63 dB with the follower, so it no longer limits the SFDR; the
  attempts are recorded.
- SFDR at 20 MS/s at the worst corner (ss_hot) is 72.8 dB, against the plan's aim of 75 dB after the
  stage-2 headroom and the VCMX follower. What remains is the hold's settling tail at the read, and a
  faster hold would widen the loop at ff_hot, where the noise is 147.7 uVrms against 150.
- The detector releases PON up to about 3.1 us after a 2 us supply ramp ends (ss_cold), because it
  crosses near 50 nA. A supply dip to 0.9 V for 1 us leaves PON high through the dip (scratch deck, tt).
  A 1 us dip to 1.0 V at tt, with 0.2 us edges, leaves PON within 8 mV of VDD and READY high, while 27 of
  the 28 samples held from the dip's start to its end differ from the same record without the dip by up
  to 0.71 V. From the first sample after the dip the held difference is within 0.5 mV of that record, and
  the output common mode is 56 mV off on that first sample (run 16, sampler extracted).
- Output noise meets the specification's 150 uVrms at every corner, but not the plan's aim of 145 uVrms
  (worst in the table above).
- The model leaves out a dependence of the sampled charge on the input's slope. Its SFDR agrees with the
  transistors' within the 3 dB that the specification allows (model section above).
