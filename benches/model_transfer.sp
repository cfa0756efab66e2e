model_transfer: static transfer of the OTA in its hold network, differential X to differential output
* models and cells come from tools/model_bench.tcl
* the common-mode loops are closed by bench-only DC paths, as in the loop bench
.param speed=1

VDD vdd 0 {vdd}
VSS vss 0 0
Vspd spds 0 {speed*vdd}
Rspd spds speed 1k
xbias vdd vss speed ib vcm vcmx bias
xota vdd vss xp xn outp outn o1p o1n vctl1 vctl2 vcb1 vcb2 vr1 ib vss vdd ota
Vxd xd 0 0
Exp xp vcmx xd 0 0.5
Exn xn vcmx xd 0 -0.5
Bc2 vctl2 0 V = v(vcb2) + (v(outp) + v(outn)) / 2 - v(vcm)
Bc1 vctl1 0 V = v(vcb1) + (v(o1p) + v(o1n)) / 2 - v(vr1)

.options reltol=1e-7 abstol=1e-15 vntol=1e-10

.control
set num_threads=1
dc vxd -400u 400u 4u
let vout = v(outp) - v(outn)
let vx = v(xd)
set tp = $curplot
setplot new
let vx = {$tp}.vx
let vout = {$tp}.vout
set wr_vecnames
set wr_singlescale
wrdata transfer.txt vout
setplot $tp
.endc
.end
