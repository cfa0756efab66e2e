# Real-number model

model/boxhold_model.sv is a real-number SystemVerilog model of the whole sample-and-hold for Icarus
(`iverilog -g2012`). It takes its parameters from a plain text file, which the command bench "model"
writes from block simulations at the corner it runs at, and it runs the long records that the
transistor benches cannot: the 4096-point spectrum, and the controller's bench.

## Ports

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

## Equations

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

## Parameters

The file holds `#` comments, scalars as `name value` in SI units and tables as `table NAME N` followed by
exactly N rows `x y` with x rising. Tables are linear between rows and flat past their ends. A missing,
short or garbled file, table or scalar stops the simulation with $fatal and a message that names it.
The table settle and the scalar t_sample may be left out, and then read 0. Other names are read past.

| name | unit | meaning | measured by (tt, run below) | tt |
|---|---|---|---|---|
| rs | ohm | source resistance of the driver | the benches' source resistor | 50 |
| cs | F | capacitance that each input charges in track | model_switch: charge for a 0.1 V step | 3.527 pF |
| beta | | feedback factor in hold | noise: Vx over the driven top plates at 1 MHz | 0.8484 |
| vcm | V | held output common mode | model_steps: mean over the levels | 0.8018 |
| ugf | Hz | OTA unity-gain frequency, SPEED high | loop: loop-gain crossover over beta | 129.9 MHz |
| sr | V/s | slew rate of the differential output | model_steps: largest slope from 2 ns after P2 rises | 94.2 V/us |
| noise_track | V rms | sampled noise at the output | noise: track term | 49.1 uV |
| noise_hold | V rms | hold noise at the output | noise: hold term | 108.8 uV |
| t_start | s | enable to the bias starting | model_bias: 63 % of the OTA current after a 2 us ramp, less tau_bias | 1.398 us |
| tau_bias | s | bias settling after a SPEED change | model_bias: 63 % after each SPEED step, the slower | 34.4 ns |
| t_sample (optional) | s | CLK falling to the sampling instant | model_steps: P1E's fall after CLK's, at 50 % | 0.503 ns |
| ron (table) | V to ohm | bootstrapped switch on-resistance against its input | model_switch: nine levels, 0.1 V across the switch in series with the flip switch | 21.67 to 21.97 ohm |
| pedestal (table) | V to V | sampled differential value less the input, at DC | model_steps: Vout - Vx / beta at the read, 17 levels | 1.41 to 1.51 mV |
| transfer (table) | V to V | OTA static transfer, differential X to differential output | model_transfer: DC sweep of X, common-mode loops closed at DC | A0 81.4 dB |
| settle (table, optional) | V to V | held output less the static solution, at the read | model_steps, against the transfer table | -0.25 to 0.25 mV |

The staircase of model_steps holds each level for one period and orders the levels so that each follows
one of the other sign, as the samples of a tone near Nyquist do. Both tables it gives depend on that
history: from ascending levels they differ by up to 26 uV.

## The command bench

`make model` runs `signoff sim signoff/boxhold.toml model --corner tt`. tools/model_bench.tcl runs the
decks model_switch, model_transfer, model_steps and model_bias and the project's noise and loop benches
on the corner's models and netlists (the sampler from its extraction), writes params.txt in the run
folder and runs the model twice. The first run is the record of sfdr_20m (31/64 fs, 1.4 Vpp differential,
4 warm-up and 64 held samples, read 1 ns before CLK rises, the input column at the sampling instant)
without noise and prints sfdr64_db. The second
is a 4096-point record at 1983/4096 fs with noise and prints sndr4096_db and sfdr4096_db. tools/spectrum.tcl
reads both records, and held4096.txt stays in the run folder. At tt the command takes about 5 minutes.

## Results

From `signoff sim signoff/boxhold.toml model --corner tt` on commit 2302699 (the model, on parameters from
the extracted sampler and the schematics of the other blocks), and sfdr_20m at tt on the extraction:

| figure | model | transistors |
|---|---|---|
| SFDR, 64 samples at 31/64 fs | 91.84 dB (bin 29) | 88.50 dB (bin 29, sfdr_20m at tt) |
| SNDR, 4096 samples with noise | 72.35 dB | |
| SFDR, 4096 samples with noise | 91.61 dB | |

The goal model_sfdr_error_db is 3.34 dB against a bound of 3 dB, after three recorded attempts
(doc/attempts.md, "Model agreement"). The transistors' figure depends on the integration tolerance of
the sfdr_20m deck (reltol 1e-4). The deck that signoff wrote for it at tt, run again by hand with only
the tolerance changed, gives 91.29 dB at 1e-5 and 91.41 dB at 1e-6, within 0.4 dB of the model. The part
that the model leaves out is a dependence of the sampled charge on the input's slope. On those runs it is
27 uV of HD3 in the sampled charge (Vout - Vx / beta at the read), nearly in quadrature with the tone,
while the DC levels give 1 uV and a tone at 3/64 fs gives an HD3 of 14.1 uV in phase, as the hold's
remainder alone does.

## Tests

tests/run.tcl runs the model on its own tone bench with parameter files from tests/cases (written by
tests/cases/make_cases.tcl):

| case | expected |
|---|---|
| flat tables, a linear OTA | SFDR above 100 dB |
| Ron = R0 (1 + a u^2) each side, R0 = 20 ohm, a = 4 /V^2 | HD3 = Cs R0 a A^2 w / 16 (66.99 dB for Cs = 3 pF, A = 0.7 V), in bin 29, within 1 dB |
| a table missing, a table short of its count, a garbled row, a scalar missing, no file | the model stops with a message naming it and writes no record |

The HD3 follows from the track lag: each plate lags by (Rs + Ron) Cs du/dt, so the differential value
carries 2 Cs R0 a u^2 du/dt, and u^2 du/dt for u = (A/2) sin wt has a third harmonic of A^3 w / 32.
