noise: differential output noise of the sample-and-hold, an estimate from .noise at DC switch states
* the track term is the noise charge left on XP, XN over Cs, v(X)/beta - v(TP), which stays within kT/C
* however wide the band; X and VCTL hold their level through bench-only 1e12 H paths
.param speed=1
.param vdrv={3/7*vdd}

VDD vdd 0 {vdd}
VSS vss 0 0
Vspd spds 0 {speed*vdd}
Rspd spds speed 1k

* hold
xba vdd vss speed iba vcma vcmxa bias
Vina ina_s 0 {vdrv} ac 0.5
Vinb_a inb_s 0 {vdrv} ac -0.5
Rina ina_s inpa 50
Rinb_a inb_s inna 50
xsa vdd vss inpa inna xpa xna outpa outna vcmxa vss vdd vss vdd vdd vss vss sampler
xoa vdd vss xpa xna outpa outna o1pa o1na vctl1a vctl2a vcb1a vcb2a vr1a iba vss vdd ota
xca vdd vss outpa outna o1pa o1na vcma vr1a vcb1a vcb2a vctl1a vctl2a vss vdd vdd vss cmfb
Cla outpa 0 1p
Cln outna 0 1p
Cwxpa xpa 0 15f
Cwxna xna 0 15f
Cwopa outpa 0 40f
Cwona outna 0 40f
Cwo1pa o1pa 0 5f
Cwo1na o1na 0 5f
Lxpa xpa vcmxa 1e12
Lxna xna vcmxa 1e12
Bc2a c2a 0 V = v(vcb2a) + (v(outpa) + v(outna)) / 2 - v(vcma)
Lc2a c2a vctl2a 1e12
Bc1a c1a 0 V = v(vcb1a) + (v(o1pa) + v(o1na)) / 2 - v(vr1a)
Lc1a c1a vctl1a 1e12

* track at the sampling instant
xbb vdd vss speed ibb vcmb vcmxb bias
Vdpb dpb_s 0 {vdrv} ac 0.5
Vdnb dnb_s 0 {vdrv} ac -0.5
Rdpb dpb_s dpb 50
Rdnb dnb_s dnb 50
Vinpb inpb 0 {vdrv}
Vinnb innb 0 {vdrv}
xsb vdd vss inpb innb xpb xnb dpb dnb vcmxb vss vdd vdd vss vdd vss vss sampler
xob vdd vss xpb xnb oapb oanb o1pb o1nb vctl1b vctl2b vcb1b vcb2b vr1b ibb vdd vss ota
xcb vdd vss oapb oanb o1pb o1nb vcmb vr1b vcb1b vcb2b vctl1b vctl2b vdd vss vss vdd cmfb
Clpb oapb 0 1p
Clnb oanb 0 1p
Cwxpb xpb 0 15f
Cwxnb xnb 0 15f
Cwopb oapb 0 40f
Cwonb oanb 0 40f
Bc2b c2b 0 V = v(vcb2b) + (v(oapb) + v(oanb)) / 2 - v(vcmb)
Lc2b c2b vctl2b 1e12
Bc1b c1b 0 V = v(vcb1b) + (v(o1pb) + v(o1nb)) / 2 - v(vr1b)
Lc1b c1b vctl1b 1e12
Eqx qx 0 xpb xnb 1
Eqt qt qx xsb.tpp xsb.tpn -1
Rqt qt 0 1e12

* beta
xbc vdd vss speed ibc vcmc vcmxc bias
Vdpc dpc_s 0 {vdrv} ac 0.5
Vdnc dnc_s 0 {vdrv} ac -0.5
Rdpc dpc_s dpc 50
Rdnc dnc_s dnc 50
Vinpc inpc 0 {vdrv}
Vinnc innc 0 {vdrv}
xsc vdd vss inpc innc xpc xnc dpc dnc vcmxc vss vdd vss vdd vdd vss vss sampler
xoc vdd vss xpc xnc oapc oanc o1pc o1nc vctl1c vctl2c vcb1c vcb2c vr1c ibc vdd vss ota
xcc vdd vss oapc oanc o1pc o1nc vcmc vr1c vcb1c vcb2c vctl1c vctl2c vdd vss vss vdd cmfb
Clpc oapc 0 1p
Clnc oanc 0 1p
Cwxpc xpc 0 15f
Cwxnc xnc 0 15f
Cwopc oapc 0 40f
Cwonc oanc 0 40f
Lxpc xpc vcmxc 1e12
Lxnc xnc vcmxc 1e12
Bc2c c2c 0 V = v(vcb2c) + (v(oapc) + v(oanc)) / 2 - v(vcmc)
Lc2c c2c vctl2c 1e12
Bc1c c1c 0 V = v(vcb1c) + (v(o1pc) + v(o1nc)) / 2 - v(vr1c)
Lc1c c1c vctl1c 1e12

.control
op
let op_xa_mv = 1000 * max(abs(v(xpa) - v(vcmxa)), abs(v(xna) - v(vcmxa)))
let op_xb_mv = 1000 * max(abs(v(xpb) - v(vcmxb)), abs(v(xnb) - v(vcmxb)))
let op_xc_mv = 1000 * max(abs(v(xpc) - v(vcmxc)), abs(v(xnc) - v(vcmxc)))
let op_outa_mv = 1000 * abs((v(outpa) + v(outna)) / 2 - v(vcma))
let op_outb_mv = 1000 * abs((v(oapb) + v(oanb)) / 2 - v(vcmb))
let op_outc_mv = 1000 * abs((v(oapc) + v(oanc)) / 2 - v(vcmc))
print op_xa_mv op_xb_mv op_xc_mv op_outa_mv op_outb_mv op_outc_mv
let op_off = (op_xa_mv gt 50) + (op_xb_mv gt 50) + (op_xc_mv gt 50) + (op_outa_mv gt 50) + (op_outb_mv gt 50) + (op_outc_mv gt 50)
if op_off > 0
  echo "noise: the operating point is more than 50 mV off (X from VCMX or an output CM from VCM): no figure"
  quit 1
end

ac lin 1 1e6 1e6
let beta = mag(v(xpc) - v(xnc)) / mag(v(dpc) - v(dnc))
let gain_x = 1 / beta
alter @eqx[gain] = gain_x
set acplot = $curplot

noise v(qt) vdpb dec 20 1e3 1e10 1
print all > noise_track.txt
let track_uv = 1e6 * onoise_total
set trackplot = $curplot

noise v(outpa,outna) vina dec 20 1e3 1e10 1
print all > noise_hold.txt
let hold_uv = 1e6 * onoise_total
let out_uv = sqrt(hold_uv^2 + {$trackplot}.track_uv^2)
let beta = {$acplot}.beta
let track_uv = {$trackplot}.track_uv
print beta track_uv hold_uv out_uv
.endc
.end
