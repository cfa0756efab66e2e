switches: on-resistance of each sampler switch over its range, the sampler alone
* The sampler cell with clocks from sources (0.2 ns edges) and no other block. Eight copies, one per input
* level V from VCM - 0.35 V to VCM + 0.35 V in 0.1 V steps (VCM = 3/7 vdd): P1 clocked (the bootswitches
* track, as in use) and P2 held on, so a current runs from a source at V + 10 mV on INP and INN through
* each bootswitch to the top plate (TPP, TPN) and through each flip switch to a source at V on OUTP and
* OUTN. Read at the end of the second track phase:
*   bootswitch Ron = (V(INP) - V(TPP)) / I, flip switch Ron = (V(TPP) - V(OUTP)) / I, I half the source's
*   current (the two sides in parallel);
*   ron_boot_max_ohm and ron_boot_spread_pct ((max - min) / min) over the eight levels; ron_flip_ohm the
*   largest over the levels.
* Two more copies with P1E on: 100 uA into XP and XN together gives R(XP-VCMX); +-100 uA gives the
* XP-XN switch in parallel with the two to VCMX. ron_bp_ohm is the larger of R(XP-VCMX) and R(XP-XN).
* Run with: signoff sim signoff/boxhold.toml switches --corner ss_cold
.param vcmx={5/9*vdd}
.param vlo={3/7*vdd-0.35}

VDD vdd 0 {vdd}
VSS vss 0 0
Vcmx vcmx 0 {vcmx}
Vp1 p1 0 pulse(0 {vdd} 1n 0.2n 0.2n 23.8n 50n)
Vp1b p1b 0 pulse({vdd} 0 1n 0.2n 0.2n 23.8n 50n)

* Bottom-plate switches: clocks P1 P1B P1E P1EB P2 P2B = 0 1 1 0 0 1, bootswitches and flip switches off.
Vcma cma 0 {3/7*vdd}
xbpa vdd vss cma cma xpa xna cma cma vcmx vss vdd vdd vss vss vdd vss sampler
Ia1 0 xpa 100u
Ia2 0 xna 100u
xbpb vdd vss cma cma xpb xnb cma cma vcmx vss vdd vdd vss vss vdd vss sampler
Ib1 0 xpb 100u
Ib2 xnb 0 100u

* Series paths: INP, INN at V + 10 mV; P1 clocked, P1E on, P2 on; OUTP, OUTN at V.
Vi0 i0 0 {vlo+0*0.1+0.01}
Vo0 o0 0 {vlo+0*0.1}
x0 vdd vss i0 i0 xp0 xn0 o0 o0 vcmx p1 p1b vdd vss vdd vss vss sampler
Vi1 i1 0 {vlo+1*0.1+0.01}
Vo1 o1 0 {vlo+1*0.1}
x1 vdd vss i1 i1 xp1 xn1 o1 o1 vcmx p1 p1b vdd vss vdd vss vss sampler
Vi2 i2 0 {vlo+2*0.1+0.01}
Vo2 o2 0 {vlo+2*0.1}
x2 vdd vss i2 i2 xp2 xn2 o2 o2 vcmx p1 p1b vdd vss vdd vss vss sampler
Vi3 i3 0 {vlo+3*0.1+0.01}
Vo3 o3 0 {vlo+3*0.1}
x3 vdd vss i3 i3 xp3 xn3 o3 o3 vcmx p1 p1b vdd vss vdd vss vss sampler
Vi4 i4 0 {vlo+4*0.1+0.01}
Vo4 o4 0 {vlo+4*0.1}
x4 vdd vss i4 i4 xp4 xn4 o4 o4 vcmx p1 p1b vdd vss vdd vss vss sampler
Vi5 i5 0 {vlo+5*0.1+0.01}
Vo5 o5 0 {vlo+5*0.1}
x5 vdd vss i5 i5 xp5 xn5 o5 o5 vcmx p1 p1b vdd vss vdd vss vss sampler
Vi6 i6 0 {vlo+6*0.1+0.01}
Vo6 o6 0 {vlo+6*0.1}
x6 vdd vss i6 i6 xp6 xn6 o6 o6 vcmx p1 p1b vdd vss vdd vss vss sampler
Vi7 i7 0 {vlo+7*0.1+0.01}
Vo7 o7 0 {vlo+7*0.1}
x7 vdd vss i7 i7 xp7 xn7 o7 o7 vcmx p1 p1b vdd vss vdd vss vss sampler

.options method=gear

.control
tran 20p 70n
let d_cm = v(xpa) - v(vcmx)
meas tran v_cm find d_cm at=69n
let d_diff = v(xpb) - v(xnb)
meas tran v_diff find d_diff at=69n
let r_bp = v_cm / 100e-6
let r_diff = v_diff / 100e-6
let r_x = 1 / (1 / r_diff - 1 / (2 * r_bp))
let ron_bp_ohm = (r_bp + r_x + abs(r_bp - r_x)) / 2
let boot = vector(8)
let flip = vector(8)
let db0 = v(i0) - v(x0.tpp)
meas tran vb0 find db0 at=69n
let df0 = v(x0.tpp) - v(o0)
meas tran vf0 find df0 at=69n
meas tran ii0 find i(vi0) at=69n
let boot[0] = -2 * vb0 / ii0
let flip[0] = -2 * vf0 / ii0
let db1 = v(i1) - v(x1.tpp)
meas tran vb1 find db1 at=69n
let df1 = v(x1.tpp) - v(o1)
meas tran vf1 find df1 at=69n
meas tran ii1 find i(vi1) at=69n
let boot[1] = -2 * vb1 / ii1
let flip[1] = -2 * vf1 / ii1
let db2 = v(i2) - v(x2.tpp)
meas tran vb2 find db2 at=69n
let df2 = v(x2.tpp) - v(o2)
meas tran vf2 find df2 at=69n
meas tran ii2 find i(vi2) at=69n
let boot[2] = -2 * vb2 / ii2
let flip[2] = -2 * vf2 / ii2
let db3 = v(i3) - v(x3.tpp)
meas tran vb3 find db3 at=69n
let df3 = v(x3.tpp) - v(o3)
meas tran vf3 find df3 at=69n
meas tran ii3 find i(vi3) at=69n
let boot[3] = -2 * vb3 / ii3
let flip[3] = -2 * vf3 / ii3
let db4 = v(i4) - v(x4.tpp)
meas tran vb4 find db4 at=69n
let df4 = v(x4.tpp) - v(o4)
meas tran vf4 find df4 at=69n
meas tran ii4 find i(vi4) at=69n
let boot[4] = -2 * vb4 / ii4
let flip[4] = -2 * vf4 / ii4
let db5 = v(i5) - v(x5.tpp)
meas tran vb5 find db5 at=69n
let df5 = v(x5.tpp) - v(o5)
meas tran vf5 find df5 at=69n
meas tran ii5 find i(vi5) at=69n
let boot[5] = -2 * vb5 / ii5
let flip[5] = -2 * vf5 / ii5
let db6 = v(i6) - v(x6.tpp)
meas tran vb6 find db6 at=69n
let df6 = v(x6.tpp) - v(o6)
meas tran vf6 find df6 at=69n
meas tran ii6 find i(vi6) at=69n
let boot[6] = -2 * vb6 / ii6
let flip[6] = -2 * vf6 / ii6
let db7 = v(i7) - v(x7.tpp)
meas tran vb7 find db7 at=69n
let df7 = v(x7.tpp) - v(o7)
meas tran vf7 find df7 at=69n
meas tran ii7 find i(vi7) at=69n
let boot[7] = -2 * vb7 / ii7
let flip[7] = -2 * vf7 / ii7
let ron_boot_max_ohm = vecmax(boot)
let ron_boot_spread_pct = 100 * (vecmax(boot) - vecmin(boot)) / vecmin(boot)
let ron_flip_ohm = vecmax(flip)
print boot flip
print ron_bp_ohm ron_boot_max_ohm ron_boot_spread_pct ron_flip_ohm
.endc
.end
