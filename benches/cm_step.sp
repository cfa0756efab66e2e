cm_step: closed-loop step response of both common-mode loops in hold
* 1 Gohm holds the capacitor-only nodes for the operating point: milliseconds on these nodes
.param speed=1
.param vdrv={3/7*vdd}
.param tstep=5n
.csparam tstep={tstep}
.csparam tedge={tstep+10p}
.csparam tend={tstep+8*(speed*25n+(1-speed)*100n)}

VDD vdd 0 {vdd}
VSS vss 0 0
Vspd spds 0 {speed*vdd}
Rspd spds speed 1k
xbias vdd vss speed ib vcm vcmx bias
Vinp inp 0 {vdrv}
Vinn inn 0 {vdrv}
xsamp vdd vss inp inn xp xn outp outn vcmx vss vdd vss vdd vdd vss vss sampler
xota vdd vss xp xn outp outn o1p o1n c1o c2o vcb1 vcb2 vr1 ib vss vdd ota
xcmfb vdd vss outp outn o1p o1n vcm vr1 vcb1 vcb2 c1c c2c vss vdd vdd vss cmfb
Clp outp 0 1p
Cln outn 0 1p
Cwxp xp 0 15f
Cwxn xn 0 15f
Cwop outp 0 40f
Cwon outn 0 40f
Cwo1p o1p 0 5f
Cwo1n o1n 0 5f
Cwc1 c1o 0 5f
Cwc2 c2o 0 5f

* steps in series with the control lines, one loop a run
Vs1 c1o c1c dc 0 pwl(0 0 1 0)
Vs2 c2o c2c dc 0 pwl(0 0 1 0)

Rxp xp vcmx 1e9
Rxn xn vcmx 1e9
E2 e2 0 vol='v(vcb2) + (v(outp) + v(outn)) / 2 - v(vcm)'
R2 c2c e2 1e9
E1 e1 0 vol='v(vcb1) + (v(o1p) + v(o1n)) / 2 - v(vr1)'
R1 c1c e1 1e9

.options method=gear reltol=1e-4

.control
save outp outn o1p o1n xp xn vcm vcmx vr1
op
let op_x_mv = 1000 * ((v(xp) + v(xn)) / 2 - v(vcmx))
let op_out_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
print op_x_mv op_out_mv
if (abs(op_x_mv) gt 50) + (abs(op_out_mv) gt 50) > 0
  echo "cm_step: the operating point is more than 50 mV off (X from VCMX or the output CM from VCM): no figure"
  quit 1
end

foreach loop 1 2
  if $loop = 1
    alter @vs1[pwl] = [ 0 0 $&tstep 0 $&tedge 0.01 ]
    alter @vs2[pwl] = [ 0 0 $&tstep 0 $&tedge 0 ]
  else
    alter @vs1[pwl] = [ 0 0 $&tstep 0 $&tedge 0 ]
    alter @vs2[pwl] = [ 0 0 $&tstep 0 $&tedge 0.01 ]
  end
  tran 10p $&tend 0 20p
  if $loop = 1
    let cm = (v(o1p) + v(o1n)) / 2
  else
    let cm = (v(outp) + v(outn)) / 2
  end
  let before = time lt tstep
  let after = time ge tstep
  let tail = time ge (tend - 5n)
  let cm_start = mean(cm * before) / mean(before)
  let cm_final = mean(cm * tail) / mean(tail)
  let drift_mv = 1000 * (vecmax(cm * before + (1 - before) * cm_start) - vecmin(cm * before + (1 - before) * cm_start))
  let move = cm_final - cm_start
  let dev = after * (cm - cm_final) / move
  let over_max = vecmax(dev)
  let late = after * (abs(dev) gt 0.02)
  let t_last = vecmax(time * late)
  let overshoot_pct = 100 * max(0, over_max)
  let settle_ns = 1e9 * (t_last - tstep)
  let move_mv = 1000 * move
  if $loop = 1
    let cm1_move_mv = move_mv
    let cm1_drift_mv = drift_mv
    let cm1_overshoot_pct = overshoot_pct
    let cm1_settle_ns = settle_ns
    print cm1_move_mv cm1_drift_mv cm1_overshoot_pct cm1_settle_ns
  else
    let cm2_move_mv = move_mv
    let cm2_drift_mv = drift_mv
    let cm2_overshoot_pct = overshoot_pct
    let cm2_settle_ns = settle_ns
    print cm2_move_mv cm2_drift_mv cm2_overshoot_pct cm2_settle_ns
  end
end
.endc
.end
