model_bias: the OTA's supply current as the supply comes up, and after SPEED steps down and up
* models and cells come from tools/model_bench.tcl
* the common-mode loops are closed by bench-only DC paths, as in the loop bench
.param tramp=2u tdown=10u tup=20u tend=30u

VDD vdd 0 pwl(0 0 {tramp} {vdd})
VSS vss 0 0
Vspd spds 0 pwl(0 0 {tramp} {vdd} {tdown} {vdd} {tdown+10n} 0 {tup} 0 {tup+10n} {vdd})
Rspd spds speed 1k
xbias vdd vss speed ib vcm vcmx bias
Vota vdd vdda 0
xota vdda vss vcmx vcmx outp outn o1p o1n vctl1 vctl2 vcb1 vcb2 vr1 ib vss vdda ota
Bc2 vctl2 0 V = v(vcb2) + (v(outp) + v(outn)) / 2 - v(vcm)
Bc1 vctl1 0 V = v(vcb1) + (v(o1p) + v(o1n)) / 2 - v(vr1)
Clp outp 0 1p
Cln outn 0 1p

.options method=gear reltol=1e-4
.csparam tramp={tramp}
.csparam tdown={tdown}
.csparam tup={tup}
.csparam tend={tend}

.control
set num_threads=1
tran 1n $&tend 0 5n
let iota = i(vota)
let t_a = tdown - 1u
meas tran i_high avg iota from=$&t_a to=$&tdown
let t_a = tup - 1u
meas tran i_low avg iota from=$&t_a to=$&tup
let t_a = tend - 1u
meas tran i_again avg iota from=$&t_a to=$&tend
let i_start = i_high * (1 - exp(-1))
meas tran t_start63 when iota=$&i_start cross=1
let i_down = i_high - (i_high - i_low) * (1 - exp(-1))
meas tran t_down63 when iota=$&i_down cross=1 td=$&tdown
let i_up = i_low + (i_again - i_low) * (1 - exp(-1))
meas tran t_up63 when iota=$&i_up cross=1 td=$&tup
let tau_down = t_down63 - tdown
let tau_up = t_up63 - tup
let tau_bias = (tau_down + tau_up + abs(tau_down - tau_up)) / 2
let start_after_ramp = t_start63 - tramp
let low_ratio = i_low / i_high
let i_high_ma = 1000 * i_high
print i_high_ma low_ratio start_after_ramp tau_down tau_up tau_bias
.endc
.end
