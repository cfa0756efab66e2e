# Sampler

The sampler is the drawn part of boxhold. It contains one bootstrapped switch for each input, the two
hold capacitors Cs_p and Cs_n, the bottom-plate switches and the flip switches. Cs is 3 pF a side, set
by the track-noise budget, and is built from six 0.5 pF MIM units a side in a common-centroid array
with a ring of dummies. The netlist is blocks/sampler.spice with blocks/bootswitch.spice, and the
layout is drawn by layout/sampler.tcl.

## Ports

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

## Operation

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

## Bootstrapped switch

The main switch MS (low-Vt NMOS, 36 um by 0.15 um) has its gate g held one bootstrap voltage VB above
the input in track, so its on-resistance does not move with the signal. VB is the supply stored on the
bootstrap capacitor CB (1.6 pF), reduced by charge sharing with the parasitic capacitance on g and ct,
to about 0.93 VDD at the full supply. MS sits in an isolated p-well, which is the bottom plate of CB
(node bot), so the well is switched to the input exactly as the plate is lifted.

### Nodes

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

The complement of P1 is made inside the cell (p1n) because P1B from the clock generator overshoots VDD
by up to 51 mV as P1 rises. Every NMOS on P1B has VSS on its bulk, so P1B alone would break the
terminal-pair budget. XCI holds the kicks that p1n gives x, nx and gd to about 25 mV.

### Track start

When P1 rises, M9 pulls ng down slowly and MT joins ct to g. The gate rises to about VB while MD still
holds bot at VSS, because md stays high until gd, the copy of g, is up. The charge that CB gives to g
therefore cannot drag bot below VSS. MD then lets go, and MB, gated by g, lifts bot, the p-well, ct
and g by the input. MB is weak on purpose, so that bot rises with a time constant of about 0.5 ns,
longer than the 0.15 ns in which OUT follows IN through 50 ohm and MS. OUT has followed IN before g
reaches IN + VB and before the well reaches IN, so the gate-drain voltage of MS stays at most VB and no
drain junction of MS is forward-biased, even when a track starts with OUT 0.7 V from IN near Nyquist.

### Hold start

When P1 falls, md rises over about 0.3 ns through the weak MP13, and MD slides bot down at about
8 V/ns. MT is still on, so ct and g slide down with bot and g - bot stays near VB. M10 and M11 (p1n and
md) discharge g into bot, never below it. Only once md is up does x fall, so MP12 raises ng and turns
MT off. Raising ng earlier would lift the floating stack through the gate of MT. The complement xb
then rises and M20 pulls gd to VSS, which completes the discharge of g. M20 is weak, so that it acts
after MT is off. MPRE, with its gate on g, tops ct up to VDD for the next track.

### Stress

The design target is 1.95 V on every terminal pair of every device, bulk included, at VDD = 1.9 V
(the stress row allows 2.0 V). Many pairs carry the full supply in the static states, so the ordering
above is what keeps the transients inside the budget: bot is lifted after OUT, MT is turned off after
MD has taken bot, g is discharged no lower than bot while MT is on, and the edges of md, ng and p1n are
slowed where a faster edge would kick a node past a rail. The cascode M7 keeps the boosted gate off the
discharge devices.

### Wells

| well | tied to | devices |
|---|---|---|
| isolated p-well in deep n-well | bot | MS, MB |
| isolated p-well in deep n-well | gd | M7 |
| n-well | ct | MT, MPRE, MP12b, MP21 |
| n-well | VDD | every other PMOS |
| substrate | VSS | every other NMOS |

Each deep n-well is tied to VDD in the layout. The n-well at ct rises to IN + VB over the substrate in
track, nearly 3 V at 1.9 V. It is a reverse-biased well junction, not a device terminal pair, and the stress bench
prints it as nwell_v without bounding it.

### Supply ramp

While VDD ramps up with the clock and the input already running, the switch must keep every junction
within 0.3 V of forward bias (row power_up_fwd). The hazards are the precharge device MPRE, whose drain
at VDD sits in the n-well at ct, and the p-well at bot, whose junctions face IN, OUT and the deep
n-well at VDD. At the full supply ct never falls more than VDD - VB below VDD, and bot is held at VSS
in hold. During the ramp neither holds unless the hold logic works at low supply, and no device
conducts much below about 0.5 V at ss -40 C.

The circuit therefore works in two regimes. Below about 0.6 V, CB is not charged and ct, bot and g
float together. MP21, a PMOS from bot to ct with its gate on ct, keeps bot from rising above ct, and
XCV (35 fF from ct to VDD) keeps the group close to VDD as the input swings. Above about 0.6 V the hold
logic takes over in this order: md and p1n rise through low-Vt pull-ups (MP13, MP15, MPI), x falls
through the low-Vt stack M18 and M19, xb rises, and M20 with the low-Vt cascode M7 pulls g to VSS.
MPRE then holds ct at VDD while MD takes bot to VSS and CB charges. The gate must come down before MD
pulls bot, because MPRE with its gate on ct cannot hold ct against the pull.

The remaining margin is set at ss -40 C, where the logic wakes up latest. Three events come close to
the limit there (power_up bench at ss_cold, extracted sampler, commit cbd89ac):

| time | event | junction | forward bias |
|---|---|---|---|
| start of ramp | the operating point with VDD at 0 leaves bot at 0.36 V, leaning towards the driven input | p-well at bot over the deep n-well | 0.356 V |
| about 0.9 us (VDD 0.76 V) | MD starts to pull bot about 5 ns before xb discharges g | VDD over ct at MPRE | 0.353 V |
| about 1.35 us (VDD 1.15 V) | first hold after the clock generator's 250 ns start-up track phase, with CB charged for a supply 0.2 V lower | VDD over ct at MPRE | 0.342 V |

### Probed nodes

The stress and power_up benches read every terminal pair and every junction of both bootswitches, and
the wells that are not device terminals. Their probe and save lists (benches/stress_probes.spi and
benches/stress_saves.spi) are generated by `make probes` from the stress bench, the top, the sampler and
the bootswitch. In the extracted sampler the inner nets are named after the instance, as
v(xdut.xsamp.xbsp_ct) for ct of XBSP. The lists must be generated again after any change to these
netlists.
