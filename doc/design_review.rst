Design review
=============

The plan was reviewed four times before and during the design: the first plan (R), a second reading of
the same plan (C), the plan as revised after the first cut measured its noise (S), and the steps beyond
the specification once every row was built (P: the power-on hold, the stage-2 headroom, a quiet VCMX,
the drawn blocks and the power-down mode). Each review
worked cases by hand and ran no simulation. The table keeps every case that held, with the change it
caused and the bench or row of ``signoff/boxhold.toml`` (or of the locked limits that it includes) that
shows it answered. Figures for each row are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Noise over 150 uV at 100 C: the hold term was already differential, the track term is
       2kT/(beta Cs), and stage 2 and the flip switches were left out.
     - high
     - Cs and Cc sized against the full split; the noise bench reads every term from the simulator's
       per-device breakdown.
     - noise bench (out_uv, track_uv, hold_uv and the largest contributors), row noise
   * - R2
     - The common-mode loop was positive as drawn, its control bias had no source, and the OTA had no
       clock for its output short.
     - high
     - Two switched-capacitor loops, each through one inversion; replica biases VCB1, VCB2, VR1 from IB;
       P1 and P1B on the OTA.
     - loop bench (rows pm_cm1, pm_cm2, pm_cm, cm1_loop_sign), cm_step bench (rows cm1_overshoot,
       cm2_overshoot, cm1_settle_20m, cm2_settle_20m, cm1_settle_5m, cm2_settle_5m), rows hold_cm,
       hold_cm_nyquist, hold_cm_5m
   * - R3
     - The model could not land within 3 dB of the transistors: its only lasting nonlinearity was
       Ron(Vin), while the OTA's static transfer sets the SFDR.
     - medium
     - Model hold phase as a static Vout(Vx) table, a pedestal table and the 50 ohm source in the track
       time constant; noise off on the 64-sample record.
     - model command bench (model_transfer, model_steps and model_switch decks for the tables), goal
       model_sfdr_error_db (1.15 dB in run 8)
   * - R4
     - Near Nyquist each track starts with the top plate up to 0.7 V from the input: the main switch's
       gate-drain pair overshoots 2.0 V and a well switched to IN forward-biases.
     - high
     - Well lifted with the bootstrap bottom plate through a deliberately slow device; stress bench on
       the whole circuit at 1.9 V with a slow and a 31/64 fs full-scale tone.
     - stress bench on the extracted sampler, rows stress and fwd_bias (with the deep n-well junctions);
       it prints nwell_v, the boosted n-well over the substrate, which is no device terminal pair; power_up
       bench, rows power_up_stress and power_up_fwd
   * - R5
     - AC and noise benches had no operating point: XP, XN and VCTL are held only by capacitors at DC
       switch states.
     - medium
     - Bench-only 1e12 H paths to the levels the switches give; each bench prints its operating point and
       withholds its figures when it is more than 50 mV off.
     - loop and noise benches (operating-point lines)
   * - R6
     - Mid-rail switches had no overdrive at ss_cold 1.7 V.
     - high
     - Bottom-plate switches in low-Vt NMOS with the p-well at VCMX; flip switches and shorts as low-Vt
       transmission gates.
     - switches bench, rows ron_bp, ron_flip, ron_boot, ron_boot_spread; sampler configuration
   * - R7
     - A SPEED change was never simulated on transistors; SPEED at {speed} sat near a gate's trip point;
       a switched core resistor can fall to the zero-current state.
     - medium
     - SPEED from {speed*vdd} through 1 kohm; SPEED switches output legs only; a transistor bench of the
       speed change.
     - speed_step bench (row speed_settle); startup bench at both speeds (row startup)
   * - R8
     - The OTA's input common mode in hold moves with the driver's common mode and VCM.
     - medium
     - VCM = 4/9 VDD on a pin as the driver's reference; the main function at VCM -50 mV and +50 mV.
     - track_hold at both input common modes (rows hold_error_tt, hold_error); `make cm-sweep` (SFDR at
       tt over +-50 mV, recorded in the README)
   * - R9
     - Closed-loop bandwidth below its own target.
     - low
     - beta about 0.9 with the larger Cs.
     - loop bench, row ugf_hold
   * - C1
     - With only the OTA outputs shorted in track, Cc keeps the previous sample, so each hold near Nyquist
       must slew full scale.
     - high
     - The first cut already shorts O1P to O1N as well as OUTP to OUTN in P1, so Cc is reset and each hold
       slews half of full scale.
     - sfdr_20m and hold_cm_nyquist on the 31/64 fs full-scale record; the planted fault that drops the
       O1P-O1N short, caught by the row sfdr_20m_ss_cold (21.95 dB with it at ss_cold in run 13)
   * - C2
     - Nothing said when CLK changes rate around a SPEED change, so READY could mark samples of the
       quarter-current OTA at 20 MS/s as good.
     - high
     - CLK at 5 MHz throughout every SPEED change: slowed before 5 MS/s is requested, raised only after
       READY when 20 MS/s is requested; SPEED = 0 with CLK above 5 MHz is the unsafe state.
     - speed_step bench (CLK at 5 MHz through both SPEED edges, then the 5 to 20 MHz clock step: rows
       speed_settle, clock_step); the controller's bench (ctl_sim, rows ctl_failures and ctl_checks)
   * - C3
     - READY's count after reset came from a bench that starts with every bias settled.
     - high
     - A power-up run of the whole circuit with CLK running; reset is held until VDD is in range and
       READY's count after reset is taken from this run.
     - power_up bench, row power_up_valid; the controller's count after reset (80 samples) and its bench
   * - C4
     - The noise budget left out the nulling resistor, about 75 uV at the output.
     - high
     - The stage-2 and compensation terms are taken from the per-device breakdown, and the OTA was
       redesigned against it.
     - noise bench (largest contributors by device), row noise
   * - S1
     - A stage-2 load at gm_load/gm2 of 0.3 needs more saturation voltage than the full-scale low output
       leaves at ss_hot 1.7 V, so A0 collapses on negative peaks.
     - high
     - gm_load/gm2 at most 0.5 with a high-gm/Id driver; swing checked at ss_hot and ss_cold.
     - sfdr_20m at ss_hot; loop bench operating point at ss_hot
   * - S2
     - Cc returned to the NMOS-cascode source closes a local loop with under 1 dB of gain margin near
       0.7 GHz while the phase margin still reads well.
     - high
     - Never the NMOS-cascode source; the loop bench reads the smallest gain margin at any -180 deg
       crossing.
     - loop bench, row gm_diff
   * - S3
     - A cascode or resistor in the compensation path puts its own noise on the output through the same
       local loop.
     - medium
     - The compensation device is named in the noise breakdown and sized against it.
     - noise bench (largest contributors by device)
   * - S4
     - Bounding READY by "SPEED and the clock rate agree" fails on every legal change, and the 5 to 20 MHz
       clock step with READY high was in no transistor run.
     - medium
     - The unsafe state is SPEED = 0 with CLK above 5 MHz; speed_step also steps CLK from 5 to 20 MHz with
       SPEED high.
     - speed_step bench, row clock_step; the controller's bench (ctl_sim)
   * - S5
     - A power-up run on the 100 us ramp is 2000 periods of the whole circuit, past the CI budget; a
       reset released before VDD is in range would count from 0.95 V.
     - medium
     - Reset held until VDD is in range; power_up ramps in 2 us; the 100 us ramp stays on the startup
       bench and, on the whole circuit, in a make target whose result is recorded.
     - power_up bench (row power_up_valid); ``make power-up-slow``
   * - S6
     - With Cs at 3 pF the track lag at 7/64 fs is 2.7 to 3.7 mV, over the budget's 2.5 mV line.
     - low
     - Budget line 4 mV, hold-error target 5 mV; the 10 mV row is unchanged.
     - track_hold, rows hold_error_tt and hold_error
   * - P1
     - Holding P1 low alone does not close power_up_fwd: at ss_cold three events each reach 0.34 to 0.36 V
       (bot above its deep n-well with VDD at 0, MD pulling bot before the gate discharge, the first hold
       after the clock generator's start-up track phase).
     - high
     - The detector por holds the clock phases low through RUN and, through PONB, discharges each
       bootswitch's gate and holds bot at VSS until VDD is valid; a PMOS from bot to VSS conducts with VDD
       at 0.
     - power_up bench at every corner (rows power_up_fwd, power_up_valid, power_up_stress,
       power_up_stress_ff); por bench (rows por_rise, por_hyst, por_start_2u, por_start_100u, por_idd);
       slow_ramp bench (``make slow-ramp``, five corners), so far run at tt only, on an earlier circuit
   * - P2
     - A supply dip trips the detector with rst_n high: the OTA runs open, the first phase after PON's
       rise holds a stale sample, and READY stays high throughout.
     - medium
     - PON leaves the macro; the controller takes PON low as a reset, so READY falls at once and the count
       after reset reloads from PON's rise. This holds only for a dip that trips the detector: a 1 us dip
       to 1.0 V at tt leaves PON and READY high (datasheet, Open items).
     - the controller's bench with two detector trips (row ctl_failures) and the planted fault
       ctl_ignores_pon; supply_dip bench, a 1 us dip to 1.5 V at 20 MS/s at tt (``make supply-dip``,
       recorded)
   * - P3
     - Centring stage 2 cannot give 100 mV each side at ss_hot, and moving the output common mode alone
       breaks the hold_cm rows.
     - medium
     - Aim at 90 mV a side from the degeneration, the driver's own Vdsat and the common modes; the output
       common mode moves only with VCM's ratio; any rise of VR1 comes with a wider nulling device.
     - loop bench, stage-2 margins at the operating point (stage2_margin_mv) at every corner; sfdr_20m at
       ss_hot; noise at ff_hot
   * - P4
     - A 1 uA standby target cannot hold with the detector on and CLK running.
     - low
     - The detector at most 0.5 uA at tt; standby 2 uA at tt with CLK stopped and gated by EN.
     - por bench (row por_idd at tt); the standby row comes with the power-down mode, which is not built
   * - P5
     - power_up_fwd on the 100 us ramp at every corner is at least 220 CPU-minutes of the whole circuit.
     - medium
     - The 100 us ramp at every corner runs on a reduced deck (por, clkgen, the bias and the sampler); the
       whole circuit on that ramp stays a recorded one-corner run. The reduced deck still takes about
       28 minutes a corner, past what CI can hold, so it is a recorded run too.
     - slow_ramp bench at the five corners (``make slow-ramp``, recorded); ``make power-up-slow``
