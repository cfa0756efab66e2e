model_switch: the bootstrapped switch's on-resistance against its input, and the capacitance the input charges
* models and cells come from tools/model_bench.tcl
.param vfirst={3/7*vdd-0.4}
.param vstep=0.1
.param vdrop=0.1

VDD vdd 0 {vdd}
VSS vss 0 0
Vcmx vcmx 0 {5/9*vdd}
Vcm vcm 0 {3/7*vdd}
Vp1 p1 0 pulse(0 {vdd} 1n 0.2n 0.2n 23.8n 50n)
Vp1b p1b 0 pulse({vdd} 0 1n 0.2n 0.2n 23.8n 50n)

* series paths, one a level: P1 clocked, P1E and P2 on, INP and INN 0.1 V above the level, OUTP and OUTN at it
Vi0 i0 0 {vfirst+0*vstep+vdrop}
Vo0 o0 0 {vfirst+0*vstep}
x0 vdd vss i0 i0 xp0 xn0 o0 o0 vcmx p1 p1b vdd vss vdd vss vss sampler
Vi1 i1 0 {vfirst+1*vstep+vdrop}
Vo1 o1 0 {vfirst+1*vstep}
x1 vdd vss i1 i1 xp1 xn1 o1 o1 vcmx p1 p1b vdd vss vdd vss vss sampler
Vi2 i2 0 {vfirst+2*vstep+vdrop}
Vo2 o2 0 {vfirst+2*vstep}
x2 vdd vss i2 i2 xp2 xn2 o2 o2 vcmx p1 p1b vdd vss vdd vss vss sampler
Vi3 i3 0 {vfirst+3*vstep+vdrop}
Vo3 o3 0 {vfirst+3*vstep}
x3 vdd vss i3 i3 xp3 xn3 o3 o3 vcmx p1 p1b vdd vss vdd vss vss sampler
Vi4 i4 0 {vfirst+4*vstep+vdrop}
Vo4 o4 0 {vfirst+4*vstep}
x4 vdd vss i4 i4 xp4 xn4 o4 o4 vcmx p1 p1b vdd vss vdd vss vss sampler
Vi5 i5 0 {vfirst+5*vstep+vdrop}
Vo5 o5 0 {vfirst+5*vstep}
x5 vdd vss i5 i5 xp5 xn5 o5 o5 vcmx p1 p1b vdd vss vdd vss vss sampler
Vi6 i6 0 {vfirst+6*vstep+vdrop}
Vo6 o6 0 {vfirst+6*vstep}
x6 vdd vss i6 i6 xp6 xn6 o6 o6 vcmx p1 p1b vdd vss vdd vss vss sampler
Vi7 i7 0 {vfirst+7*vstep+vdrop}
Vo7 o7 0 {vfirst+7*vstep}
x7 vdd vss i7 i7 xp7 xn7 o7 o7 vcmx p1 p1b vdd vss vdd vss vss sampler
Vi8 i8 0 {vfirst+8*vstep+vdrop}
Vo8 o8 0 {vfirst+8*vstep}
x8 vdd vss i8 i8 xp8 xn8 o8 o8 vcmx p1 p1b vdd vss vdd vss vss sampler

* charge: P1 clocked, P1E on, P2 off; INP steps by 0.1 V from 50 ohm in the second track phase
Vqs qs 0 pwl(0 {3/7*vdd} 60n {3/7*vdd} 60.1n {3/7*vdd+0.1})
Rqs qs qp 50
Vqn qn 0 {3/7*vdd}
Rqn qn qnn 50
xq vdd vss qp qnn xpq xnq vcm vcm vcmx p1 p1b vdd vss vss vdd vss sampler

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 20p 75n
let vin = vector(9)
let ohm = vector(9)
let drop = v(i0) - v(x0.tpp)
meas tran vd find drop at=69n
meas tran id find i(vi0) at=69n
meas tran vl find v(o0) at=69n
let vin[0] = vl
let ohm[0] = -2 * vd / id
let drop = v(i1) - v(x1.tpp)
meas tran vd find drop at=69n
meas tran id find i(vi1) at=69n
meas tran vl find v(o1) at=69n
let vin[1] = vl
let ohm[1] = -2 * vd / id
let drop = v(i2) - v(x2.tpp)
meas tran vd find drop at=69n
meas tran id find i(vi2) at=69n
meas tran vl find v(o2) at=69n
let vin[2] = vl
let ohm[2] = -2 * vd / id
let drop = v(i3) - v(x3.tpp)
meas tran vd find drop at=69n
meas tran id find i(vi3) at=69n
meas tran vl find v(o3) at=69n
let vin[3] = vl
let ohm[3] = -2 * vd / id
let drop = v(i4) - v(x4.tpp)
meas tran vd find drop at=69n
meas tran id find i(vi4) at=69n
meas tran vl find v(o4) at=69n
let vin[4] = vl
let ohm[4] = -2 * vd / id
let drop = v(i5) - v(x5.tpp)
meas tran vd find drop at=69n
meas tran id find i(vi5) at=69n
meas tran vl find v(o5) at=69n
let vin[5] = vl
let ohm[5] = -2 * vd / id
let drop = v(i6) - v(x6.tpp)
meas tran vd find drop at=69n
meas tran id find i(vi6) at=69n
meas tran vl find v(o6) at=69n
let vin[6] = vl
let ohm[6] = -2 * vd / id
let drop = v(i7) - v(x7.tpp)
meas tran vd find drop at=69n
meas tran id find i(vi7) at=69n
meas tran vl find v(o7) at=69n
let vin[7] = vl
let ohm[7] = -2 * vd / id
let drop = v(i8) - v(x8.tpp)
meas tran vd find drop at=69n
meas tran id find i(vi8) at=69n
meas tran vl find v(o8) at=69n
let vin[8] = vl
let ohm[8] = -2 * vd / id
meas tran qin integ i(vqs) from=59n to=74n
let cs_f = -qin / 0.1
print cs_f
set tp = $curplot
setplot new
let vin = {$tp}.vin
let ohm = {$tp}.ohm
set wr_vecnames
set wr_singlescale
wrdata ron.txt ohm
setplot $tp
.endc
.end
