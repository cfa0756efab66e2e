# boxhold

boxhold is a bootstrapped, fully differential flip-around sample-and-hold for the front of a 10-bit
pipeline ADC in a radio receiver's baseband, on SKY130 at 1.8 V (1.7 to 1.9 V, -40 to 100 C). It samples
1.4 Vpp differential at 20 MS/s for 60 dB SFDR near Nyquist, and at 5 MS/s with a quarter of the bias
current when pin SPEED is low. Each output drives 1 pF, the first pipeline stage. It is analog IP:
hand-written SPICE subcircuits of the kit's devices, one block a file, plain ngspice benches, and the
sampling network drawn in Magic from the kit's device generators.

```
                 +--------------------- clkgen ---------------------+
 CLK ----------->| NAND non-overlap, delay chains, sized drivers     |--> P1 P1B P1E P1EB P2 P2B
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
 SPEED ---------------> bias: beta-multiplier + start-up, legs x1 or x1/4 ----------------+--> VCM (pin), VCMX
```

In track (CLK high, P1) each bootstrapped switch ties its hold capacitor's top plate to the input with a
constant gate-source voltage, and the bottom plates sit at VCMX. The sample is taken when P1E opens the
bottom plates, just before P1 opens the bootstrapped switches, so the switches' charge injection does not
depend on the signal. In hold (CLK low, P2) each top plate flips to the output of its own side and the
OTA forces its inputs equal, so OUTP - OUTN equals the sampled INP - INN (gain +1). Both OTA outputs and
both stage-1 outputs are shorted in P1, so every hold starts from the common mode with Cc reset.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| CLK | input | sample clock: high tracks, the falling edge samples; 20 MHz with SPEED high, 5 MHz with SPEED low |
| SPEED | input | 1 for 20 MS/s, 0 for 5 MS/s at a quarter of the bias current; CLK must run at 5 MHz while SPEED changes |
| INP, INN | input | 1.4 Vpp differential on VCM (within 50 mV), from 50 ohm |
| OUTP, OUTN | output | the held sample, valid in hold (CLK low), for 1 pF a side |
| VCM | output | 4/9 VDD, the common-mode reference for the input driver |

Reset must be held until VDD is within range. The held output is valid from the power_up bench's
first_valid sample after that, and a speed_step bench's settle_samples after each SPEED change.

## Blocks

| file | block |
|---|---|
| blocks/boxhold.spice | the top: wires the blocks and carries the estimated wire loads between them |
| blocks/bootswitch.spice | constant-Vgs bootstrapped NMOS switch, its p-well switched with the bootstrap capacitor's bottom plate |
| blocks/sampler.spice | two bootswitches, Cs = 3 pF a side (six 0.5 pF MIM units), bottom-plate and flip switches |
| blocks/ota.spice | two-stage fully differential OTA: telescopic stage 1 with a cascoded tail, PMOS-pair stage 2 over degenerated low-Vt loads, Miller Cc with a nulling resistor, 1.5 pF on each output, P1 shorts |
| blocks/cmfb.spice | two switched-capacitor common-mode loops: the outputs onto the stage-2 loads, the stage-1 outputs onto the stage-1 tail |
| blocks/bias.spice | beta-multiplier with start-up; SPEED selects the output legs; VCM and VCMX dividers |
| blocks/clkgen.spice | non-overlapping clock generator with the early phase P1E |
| layout/sampler.tcl | the sampler drawn in Magic: bootswitches mirrored about the centre line, Cs_p and Cs_n in common centroid with a ring of dummies |

![sampler layout](doc/layout.png)

## Results

All figures below come from run 6: `.ci/run` on a fresh clone of commit 0a46c57 on 2026-12-21, which ran
`signoff run` on both configurations over the five corners (tt 1.8 V 27 C; ss 1.7 V at -40 and 100 C with
resistors and capacitors high; ff 1.9 V at -40 and 100 C with them low) and 30 fixed-seed mismatch samples
at tt. Every whole-circuit bench simulates the drawn sampler from its extraction (capacitance only) and the
other blocks from their schematics; the startup row runs the bias and OTA schematics alone. signoff's table
labels these rows "on the schematic", and its notes name clkgen, bias, ota and cmfb as simulated from their
SPICE netlists with no layout extracted. Noise is an
estimate from .noise at DC switch states, since ngspice has no periodic noise analysis and its devices are
silent in transient. Worst and best are over every corner and condition that the row runs. Run 7, the
same on commit a2c7430 (a refactor of the record reader and comments since), gave the same verdicts and
the same 247 figures.

Verdicts: `signoff run signoff/boxhold.toml` ended SIGNOFF OPEN (everything that failed is in
signoff/pending, and the planted circuit fault was caught); `signoff run signoff/sampler.toml` ended
SIGNOFF PASS (DRC clean in KLayout and Magic, LVS match, the switches rows on the extraction, and the
planted layout fault caught by LVS). The sampler is 263.8 x 147.1 um (38803 um2).

| row | figure | limit | worst (where) | best | status |
|---|---|---|---|---|---|
| hold_error_tt | track_hold.hold_error_mv | at most 10 mV | 5.217 mV (tt) | 4.788 mV | met |
| hold_error | track_hold.hold_error_mv | at most 10 mV | 6.374 mV (ss_hot) | 4.196 mV | met |
| sfdr_20m | sfdr_20m.sfdr_db | at least 60 dB | 67.14 dB (ss_hot) | 97.52 dB | met |
| sfdr_20m_tt | sfdr_20m.sfdr_db | at least 60 dB | 88.5 dB (tt) | 88.5 dB | met |
| sfdr_5m | sfdr_5m.sfdr_db | at least 64 dB | 88.52 dB (ss_cold) | 111.6 dB | met |
| noise | noise.out_uv | at most 150 uVrms | 145 uVrms (ff_hot speed=1 temp=100) | 123.1 uVrms | met |
| stress | stress.max_v | at most 2.0 V | 1.949 V (ss_cold vdd=1.9) | 1.935 V | met |
| offset | offset.offset_mv | at most 4 mV | 1.092 mV (tt, sigma of 30 samples) | | met |
| idd_20m | sfdr_20m.idd_ma | at most 3 mA | 2.455 mA (tt) | 2.455 mA | met |
| pm_diff | loop.pm_diff_deg | at least 60 deg | 69.44 deg (ss_cold speed=0) | 86.21 deg | met |
| pm_cm | loop.pm_cm_deg | at least 60 deg | 73.67 deg (ss_cold speed=0) | 93.07 deg | met |
| startup | startup.iref_ratio | at least 0.95 and at most 1.05 | 1 (tt speed=0) | 1 | met |
| model_sfdr_20m | model.sfdr64_db | none (stretch) | | | not built yet (the model) |
| model_sndr_20m | model.sndr4096_db | at least 62 dB (stretch) | | | not built yet (the model) |
| idd_5m | sfdr_5m.idd_ma | at most 0.8 mA (stretch) | 0.725 mA (tt) | 0.725 mA | met |
| ctl_failures | ctl_sim.failures | at most 0 | | | not built yet, listed in signoff/pending |
| ctl_checks | ctl_sim.checks | at least 100 | | | not built yet, listed in signoff/pending |
| ctl_reset_unknown | ctl_sim.reset_unknown | at most 0 | | | not built yet, listed in signoff/pending |
| ctl_setup_slack | ctl_flow.setup_slack_ns | at least 0 ns | | | not built yet, listed in signoff/pending |
| ctl_hold_slack | ctl_flow.hold_slack_ns | at least 0 ns | | | not built yet, listed in signoff/pending |
| ctl_route_violations | ctl_flow.route_violations | at most 0 | | | not built yet, listed in signoff/pending |
| hold_cm | track_hold.hold_cm_mv | at most 20 mV | 9.358 mV (ss_hot) | 3.949 mV | met |
| hold_cm_nyquist | sfdr_20m.hold_cm_mv | at most 20 mV | 10.01 mV (ss_hot) | 4.274 mV | met |
| hold_cm_5m | sfdr_5m.hold_cm_mv | at most 20 mV | 6.962 mV (ff_cold) | 3.966 mV | met |
| fwd_bias | stress.fwd_v | at most 0.3 V | 0.2245 V (ff_cold vdd=1.9) | 0.1758 V | met |
| pm_cm1 | loop.pm_cm1_deg | at least 60 deg | 73.67 deg (ss_cold speed=0) | 93.07 deg | met |
| pm_cm2 | loop.pm_cm2_deg | at least 60 deg | 99.46 deg (ss_hot speed=0) | 123 deg | met |
| ugf_hold | loop.ugf_mhz | at least 80 MHz | 82.56 MHz (ss_cold speed=1) | 140.7 MHz | met |
| ron_boot | switches.ron_boot_max_ohm | at most 45 ohm | 31.75 ohm (ss_hot) | 15.38 ohm | met |
| ron_boot_spread | switches.ron_boot_spread_pct | at most 5 % | 1.356 % (ss_hot) | 0.9138 % | met |
| ron_bp | switches.ron_bp_ohm | at most 100 ohm | 88.12 ohm (ss_hot) | 31.63 ohm | met |
| ron_flip | switches.ron_flip_ohm | at most 150 ohm | 138.4 ohm (ss_cold) | 48.28 ohm | met |
| clk_edge | clocks.clk_edge_ns | at most 0.3 ns | 0.2463 ns (ss_hot) | 0.1401 ns | met |
| nonoverlap_min | clocks.gap_min_ns | at least 0.3 ns | 0.4635 ns (ff_cold) | 0.7408 ns | met |
| nonoverlap_max | clocks.gap_max_ns | at most 1.5 ns | 0.826 ns (ss_hot) | 0.5007 ns | met |
| p1e_lead | clocks.p1e_lead_ns | at least 0.3 ns | 0.811 ns (ff_cold) | 1.616 ns | met |
| power_up_valid | power_up.first_valid | at most 70 | 57 (ss_cold) | 21 | met |
| power_up_stress | power_up.max_v | at most 2.0 V | 1.984 V (ss_cold vdd=1.9) | 1.935 V | met |
| speed_settle | speed_step.settle_samples | at most 7 | 4 (ss_hot) | 3 | met |
| clock_step | speed_step.clock_step_samples | at most 0 | 0 (tt) | 0 | met |
| power_up_fwd | power_up.fwd_v | at most 0.3 V | 1.042 V (ss_cold) | 0.324 V | **missed**, listed in signoff/pending |
| gm_diff | loop.gm_diff_db | at least 10 dB | 14.61 dB (ff_hot speed=1) | 25.29 dB | met |
| cm1_overshoot | cm_step.cm1_overshoot_pct | at most 10 % | 4.446 % (ss_cold speed=1) | 8.757e-08 % | met |
| cm2_overshoot | cm_step.cm2_overshoot_pct | at most 10 % | 1.355 % (ss_cold speed=1) | 0.04055 % | met |
| cm1_settle_20m | cm_step.cm1_settle_ns | at most 100 ns | 46.37 ns (ss_cold speed=1) | 18.14 ns | met |
| cm2_settle_20m | cm_step.cm2_settle_ns | at most 100 ns | 29.65 ns (ss_hot speed=1) | 19.94 ns | met |
| cm1_settle_5m | cm_step.cm1_settle_ns | at most 400 ns | 96.7 ns (ss_cold speed=0) | 47.87 ns | met |
| cm2_settle_5m | cm_step.cm2_settle_ns | at most 400 ns | 63.22 ns (ss_cold speed=0) | 40.35 ns | met |
| cm1_loop_sign | loop.t0_cm1_sign | at least 1 | 1 (ff_cold speed=0) | 1 | met |

The model's rows and the controller's rows are not built yet; their parts are listed in signoff/pending.

### Noise split

At tt, 100 C, SPEED high (run 6, noise bench, extracted sampler): out_uv 138.7 uV, of which the track term
(the noise charge sampled onto the bottom plates, over Cs) is 55.2 uV and the hold term 127.2 uV, with beta
0.846. The largest contributors, each device of a matched pair:

| device | block | uV at the output |
|---|---|---|
| XM1A, XM1B | OTA input pair | 52.3 each |
| XM9P, XM9N | stage-2 drivers | 39.6 each |
| XRZP, XRZN | nulling resistor, poly part | 29.1 each |
| XMZP, XMZN | nulling resistor, triode part | 27.2 each |
| driver source resistance | the bench's 50 ohm, in the track term | 21.9 each |

The worst corner is ff at 100 C, SPEED high: 145.0 uV (limit 150; the plan's aim of 140 uV is not met).

### Well junctions

The stress bench also prints nwell_v, the n-well of the boosted PMOS devices (node ct) over the substrate:
2.89 to 2.97 V at 1.9 V (run 6). It is a reverse-biased well junction, not a device terminal pair, so the
stress row does not bound it. The deep n-wells at VDD over their p-wells are folded into the stress and
forward-bias rows.

### Recorded runs

Crossings (`make crossings`, on commit 0a46c57, the circuit of run 6): each block's shortest bench at the
corners that the ranges allow and the five leave out. ss_cold_hv is ss at -40 C and 1.9 V, ff_hot_lv is
ff at 100 C and 1.7 V, ss_rc_low is ss at 100 C and 1.7 V with resistors and capacitors low, ff_rc_high is
ff at -40 C and 1.9 V with them high. The noise row runs at 100 C and the stress row at 1.9 V wherever it
runs. One row is missed, at ss_rc_low, and is listed in signoff/pending.

| row | limit | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| ron_boot | at most 45 | 17.95 ohm | 26.65 ohm | 32.64 ohm | 15.13 ohm |
| ron_boot_spread | at most 5 | 0.7606 % | 1.77 % | 1.841 % | 0.6678 % |
| ron_bp | at most 100 | 43.54 ohm | 63.73 ohm | 88.12 ohm | 31.63 ohm |
| ron_flip | at most 150 | 77.55 ohm | 70.92 ohm | 103 ohm | 48.28 ohm |
| pm_diff | at least 60 | 71.62 deg | 74.43 deg | 71.9 deg | 78.72 deg |
| pm_cm | at least 60 | 82.09 deg | 87.8 deg | 76.62 deg | 95.66 deg |
| pm_cm1 | at least 60 | 82.09 deg | 87.8 deg | 76.62 deg | 95.66 deg |
| pm_cm2 | at least 60 | 104.1 deg | 105.5 deg | 98.36 deg | 110.7 deg |
| ugf_hold | at least 80 | 87.37 MHz | 122.9 MHz | 113.5 MHz | 102.9 MHz |
| gm_diff | at least 10 | 19.84 dB | 15.06 dB | 16.26 dB | 16.94 dB |
| cm1_loop_sign | at least 1 | 1 | 1 | 1 | 1 |
| startup | at least 0.95, at most 1.05 | 1 | 1 | 1 | 1 |
| clk_edge | at most 0.3 | 0.2004 ns | 0.1806 ns | 0.2156 ns | 0.1605 ns |
| nonoverlap_min | at least 0.3 | 0.5531 ns | 0.5973 ns | 0.7405 ns | 0.4637 ns |
| nonoverlap_max | at most 1.5 | 0.5917 ns | 0.6754 ns | 0.8264 ns | 0.4992 ns |
| p1e_lead | at least 0.3 | 1.039 ns | 1.26 ns | 1.616 ns | 0.8107 ns |
| noise | at most 150 | 132.9 uVrms | 143.4 uVrms | 142 uVrms | 137.6 uVrms |
| stress | at most 2 | 1.949 V | 1.935 V | 1.939 V | 1.938 V |
| fwd_bias | at most 0.3 | 0.1966 V | 0.2045 V | 0.2203 V | 0.1804 V |
| hold_error | at most 10 | 5.156 mV | 5.42 mV | **12.47 mV (missed)** | 4.723 mV |
| hold_cm | at most 20 | 11.13 mV | 10.85 mV | 13.16 mV | 13.85 mV |

SFDR against the input common mode (`make cm-sweep`, sfdr_20m at tt, on commit 0a46c57):

| input common mode | sfdr_db |
|---|---|
| VCM - 50 mV | 91.8 dB |
| VCM - 25 mV | 91.1 dB |
| VCM | 88.5 dB |
| VCM + 25 mV | 89.5 dB |
| VCM + 50 mV | 89.7 dB |

The whole circuit from a 100 us supply ramp at tt (`make power-up-slow`) was run once, on the circuit
before the OTA redesign and the drawn sampler (first-cut OTA, Cs 3 pF, sampler schematic): first_valid 0 and max_v 1.832 V at 1.8 V,
in about 44 minutes. It was not run again on the present circuit.

## Commands

- `make check`: what CI runs (`.ci/run` installs what it needs and calls it). It builds the stress probes
  and the drawn sampler, runs the measurement routines' tests, then `signoff run` on every configuration
  in signoff/ and prints signoff/pending.
- `make demo`: the whole circuit at 20 MS/s at the typical corner (track_hold and sfdr_20m).
- `make test`: the tests of tools/ (spectrum, settling, noise split, stress probe generator).
- `make layout`: the sampler's GDS in build/layout; `make layout-png` draws doc/layout.png from it.
- `make probes`: the stress bench's probe and save lists, generated from the netlists.
- `make crossings`, `make cm-sweep`, `make power-up-slow`: the recorded runs above.

`signoff` is a tool that this project needs and does not contain: it is installed on the machine
(`signoff help`). It runs the benches at every corner and mismatch sample that the locked limits ask for,
holds each figure to its limit, and for the drawn sampler runs DRC, LVS and the extraction that every
whole-circuit bench then simulates. Its last line is the verdict. Only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is listed, with its reason, in signoff/pending.

## Layout of the project

- blocks/: the circuits, one subcircuit a file; layout/: the sampler's Magic script and the PNG renderer.
- benches/: plain ngspice decks, one a group of figures, named as the rows name them; run one with
  `signoff sim signoff/boxhold.toml BENCH --corner CORNER`.
- tools/: spectrum.tcl (held samples to SFDR, SNDR, gain, hold error), settle.tcl (samples to settle),
  noise_split.tcl (the noise bench's contributors by device), stress_probes.tcl (the stress bench's
  probes, from the netlists).
- signoff/: boxhold.toml (the whole circuit, kind models, with the locked limits it includes),
  sampler.toml (the drawn sampler, kind analog), pending (the open items); sweeps/crossings.toml adds the
  crossing corners for `make crossings`.
- tests/: the tools' tests (tests/run.tcl), their records (tests/cases/) and the planted faults
  (tests/faults/).
- doc/: design_review.rst (the review's cases and what covers each), failures.md (design failures met),
  attempts.md (attempts on missed rows), sampler.md (the sampler and its bootstrapped switch, as a
  reference).
