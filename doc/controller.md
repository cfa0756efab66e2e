# Controller

boxhold_ctl (rtl/boxhold_ctl.sv) is synchronous logic placed beside the analog macro and clocked by
CLK. It brings the system's asynchronous speed request into the CLK domain, changes SPEED only at a
rising edge of CLK, and holds READY low for a fixed count of samples after reset and after every SPEED
change. A rising edge of CLK starts track, so every sample is taken and held at one SPEED. READY low
marks the held sample of that period as invalid.

## Ports

| port | direction | function |
|---|---|---|
| clk | input | CLK, the sample clock |
| rst_n | input | reset, active low; asserted at once, released through two flip-flops on CLK. The system holds it low until VDD is within range |
| speed_req | input | 1 for 20 MS/s, 0 for 5 MS/s; asynchronous, taken through two flip-flops on CLK |
| speed | output | drives the macro's SPEED pin; 1 in and after reset |
| ready | output | high when the sample held in the present CLK period is valid; low in reset |

## Counts

Each count is the worst figure of a transistor bench over the five corners, plus margin. Both benches
simulate the whole circuit with the drawn sampler from its extraction and the other blocks from their
schematics (run 6).

| parameter | value | taken from | worst (where) | row bound |
|---|---|---|---|---|
| RESET_SAMPLES | 80 | power_up first_valid, 2 us supply ramp, 20 MS/s | 57 (ss -40 C) | 70 |
| CHANGE_SAMPLES | 10 | speed_step settle_samples, CLK at 5 MHz | 4 (ss 100 C) | 7 |

The count after reset was measured at 20 MS/s. At 5 MS/s the same count lasts four times as long, so it
holds at either rate. The count after a change was measured at 5 MHz, the rate at which every change
takes place.

## Operation

Reset is released through a synchroniser of two flip-flops, and READY rises at the 82nd rising edge of
CLK after release (RESET_SAMPLES + 2). A request reaches SPEED at the third rising edge after it
changes. When SPEED changes at rising edge k, READY is low from edge k and rises at edge
k + CHANGE_SAMPLES. A request that changes again while a count runs restarts the count from its own
SPEED edge. A SPEED change during the count after reset reloads the count only when fewer than
CHANGE_SAMPLES samples are left, so it never shortens the count after reset.

## Sequence

SPEED high is valid with CLK at 5 MHz or 20 MHz. The unsafe state is SPEED low with CLK above 5 MHz,
and the system avoids it as follows.

1. At power-up the system holds rst_n low until VDD is within range, then releases it. SPEED is high.
2. To change to 5 MS/s, the system first slows CLK to 5 MHz, then lowers speed_req.
3. To change to 20 MS/s, the system raises speed_req with CLK at 5 MHz and raises CLK to 20 MHz only
   once speed is high and ready is high.

READY describes the old SPEED until the new request has passed the synchroniser. The system must hold
speed_req steady for three CLK periods before it acts on ready, and must then see speed equal to its
request.

## Verification

The self-checking bench (benches/ctl_bench.sv) drives the controller and the real-number model
(model/boxhold_model.sv) in Icarus. The controller's speed drives the model's SPEED, and one reset
drives rst_n and the model's enable. The model's parameters come from a test input,
tests/cases/ctl_model.txt, with flat switch tables, a linear OTA transfer and bias timing set so that
the first valid sample after enable at 20 MS/s falls near the power_up bench's 57.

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

Results of `signoff sim signoff/boxhold.toml ctl_sim --corner tt` on commit daa27bd, with the model of
commit 0ff67f2 copied into model/ for the run (the model is not in that commit):

| figure | value |
|---|---|
| failures | 0 |
| checks | 6490 |
| reset_unknown | 0 |
| held samples, with READY high | 1629, 684 |
| largest hold error with READY high | 0.90 mV |
| first sample of the valid run after enable, 20 MS/s | 57 |
| first sample with READY high after enable, 20 MS/s | 82 |

Note that in the model the bias moves monotonically to its new target after a SPEED change, so a change
with CLK at 5 MHz costs no sample there. The count after a change is therefore checked against the
bench's own count, and the model checks the samples held with READY high.

## Implementation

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

The die is 80 x 80 um. The routed design holds 13 flip-flops, 9 hold delay cells and 121 standard cells
in all (taps included), 891 um2.

Results of `signoff sim signoff/boxhold.toml ctl_flow --corner tt` on commit daa27bd:

| figure | slow | fast | row |
|---|---|---|---|
| setup slack | 37.22 ns | 39.01 ns | 37.22 ns (at least 0) |
| hold slack | 0.838 ns | 0.179 ns | 0.179 ns (at least 0) |
| detailed router violations | | | 0 (at most 0) |

## Commands

- `make ctl-sim`: the bench and the reset test in build/ctl_sim (needs model/boxhold_model.sv).
- `make ctl-flow`: the flow and both timing runs in build/ctl_flow, about 2 minutes on 2 cores.
- The planted fault tests/faults/ctl_ready_early.patch raises READY one sample early. Applied by hand
  to a copy of commit daa27bd and run with the same model, it gave failures = 55.
