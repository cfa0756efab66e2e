por: the power-on detector alone on a slow triangle, a 100 us and a 2 us supply ramp
* Three copies of por, each loaded as in the macro: PON by 50 fF and a standard-cell input, PONB by
* the 30 fF of two bootswitch gates.
*   A: VDD from 0 to {vdd} in 2 ms, held 0.5 ms, back to 0 in 2 ms (about 0.9 mV/us either way);
*   B: VDD from 0 to {vdd} in 100 us;
*   C: VDD from 0 to {vdd} in 2 us.
* Prints por_rise_v and por_fall_v (VDD of A where PON crosses VDD/2), por_hyst_mv, por_idd_ua (A's
* supply current averaged over the last 0.2 ms of the hold), por_start_100u and por_start_2u (1 when
* PON ends above 95 % of VDD and PONB below 5 %, each with exactly one crossing of VDD/2 above 0.5 V of
* supply), ponb_min_frac (the lowest PONB/VDD of all three ramps while VDD is between 0.5 V and the
* rising threshold) and por_slow_edges (crossings of PON on A, 2 when it does not chatter).
* Run with: signoff sim signoff/boxhold.toml por --corner tt
.param tslow=2m thold=0.5m tfast=2u tmid=100u
.csparam vdd={vdd}
.csparam tslow={tslow}
.csparam thold={thold}
.csparam tfast={tfast}
.csparam tmid={tmid}

VDDA vdd_a 0 PWL(0 0 {tslow} {vdd} {tslow+thold} {vdd} {2*tslow+thold} 0)
XA vdd_a 0 pon_a ponb_a por
CPA pon_a 0 50f
XLNA load_a pon_a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLPA load_a pon_a vdd_a vdd_a sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CBA ponb_a 0 30f

VDDB vdd_b 0 PWL(0 0 {tmid} {vdd})
XB vdd_b 0 pon_b ponb_b por
CPB pon_b 0 50f
XLNB load_b pon_b 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLPB load_b pon_b vdd_b vdd_b sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CBB ponb_b 0 30f

VDDC vdd_c 0 PWL(0 0 {tfast} {vdd})
XC vdd_c 0 pon_c ponb_c por
CPC pon_c 0 50f
XLNC load_c pon_c 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLPC load_c pon_c vdd_c vdd_c sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CBC ponb_c 0 30f

.options method=gear

.control
save v(vdd_a) v(pon_a) v(ponb_a) i(vdda) v(vdd_b) v(pon_b) v(ponb_b) v(vdd_c) v(pon_c) v(ponb_c)
let tstop = 2 * tslow + thold
tran 10n $&tstop 0 1u

* each measure starts from a sentinel that fails its row, since a failed measure keeps the old value
let da = v(pon_a) - 0.5 * v(vdd_a)
let t05 = 0.5 / vdd * tslow
let tdown = tslow + thold
let tend = tstop - t05
let por_rise_v = 0
let por_fall_v = 0
let idd = 1
meas tran por_rise_v find v(vdd_a) when da=0 rise=1 from=$&t05 to=$&tslow
meas tran por_fall_v find v(vdd_a) when da=0 fall=1 from=$&tdown to=$&tend
let ia = -i(vdda)
let tidle = tdown - 0.2m
meas tran idd avg ia from=$&tidle to=$&tdown
let por_hyst_mv = 1000 * (por_rise_v - por_fall_v)
let por_idd_ua = 1e6 * idd

* crossings of VDD/2 above 0.5 V of supply: PON and PONB once each on a ramp, PON twice on A
let n = length(time)
let w = v(vdd_a) ge 0.5
let on = (v(pon_a) gt 0.5 * v(vdd_a)) * w
let por_slow_edges = mean(abs(on[1,n-1] - on[0,n-2])) * (n - 1)

let w = v(vdd_b) ge 0.5
let on = (v(pon_b) gt 0.5 * v(vdd_b)) * w
let off = (v(ponb_b) lt 0.5 * v(vdd_b)) * w
let edges_on = mean(abs(on[1,n-1] - on[0,n-2])) * (n - 1)
let edges_off = mean(abs(off[1,n-1] - off[0,n-2])) * (n - 1)
let pon_end = v(pon_b)[n-1]
let ponb_end = v(ponb_b)[n-1]
let por_start_100u = (edges_on eq 1) * (edges_off eq 1) * (pon_end gt 0.95 * vdd) * (ponb_end lt 0.05 * vdd)
echo "100 us ramp: $&edges_on crossings of PON, $&edges_off of PONB, $&pon_end and $&ponb_end V at the end"

let w = v(vdd_c) ge 0.5
let on = (v(pon_c) gt 0.5 * v(vdd_c)) * w
let off = (v(ponb_c) lt 0.5 * v(vdd_c)) * w
let edges_on = mean(abs(on[1,n-1] - on[0,n-2])) * (n - 1)
let edges_off = mean(abs(off[1,n-1] - off[0,n-2])) * (n - 1)
let pon_end = v(pon_c)[n-1]
let ponb_end = v(ponb_c)[n-1]
let por_start_2u = (edges_on eq 1) * (edges_off eq 1) * (pon_end gt 0.95 * vdd) * (ponb_end lt 0.05 * vdd)
echo "2 us ramp: $&edges_on crossings of PON, $&edges_off of PONB, $&pon_end and $&ponb_end V at the end"

* PONB over VDD from 0.5 V of supply to the rising threshold, or to PON's rise if that comes first
let frac_a = v(ponb_a) / (v(vdd_a) + 1e-9)
let frac_b = v(ponb_b) / (v(vdd_b) + 1e-9)
let frac_c = v(ponb_c) / (v(vdd_c) + 1e-9)
let below_a = (v(vdd_a) ge 0.5) * (v(vdd_a) lt por_rise_v) * (time lt tslow) * (v(pon_a) lt 0.5 * v(vdd_a))
let below_b = (v(vdd_b) ge 0.5) * (v(vdd_b) lt por_rise_v) * (v(pon_b) lt 0.5 * v(vdd_b))
let below_c = (v(vdd_c) ge 0.5) * (v(vdd_c) lt por_rise_v) * (v(pon_c) lt 0.5 * v(vdd_c))
let low_a = vecmin(frac_a + 2 * (1 - below_a))
let low_b = vecmin(frac_b + 2 * (1 - below_b))
let low_c = vecmin(frac_c + 2 * (1 - below_c))
let low_ab = (low_a + low_b - abs(low_a - low_b)) / 2
let ponb_min_frac = (low_ab + low_c - abs(low_ab - low_c)) / 2

print por_rise_v por_fall_v por_hyst_mv por_idd_ua por_start_100u por_start_2u ponb_min_frac por_slow_edges
.endc
.end
