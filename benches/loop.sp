loop: stability of the OTA's differential and common-mode loops in the hold network
* margins are geometric, 180 deg less the phase at the 0 dB crossing folded into (-180, 180], so a loop
* whose gain is negative at DC reads its true distance from -1; its DC gain and sign are printed beside it
.param speed=1
.param vdrv={3/7*vdd}

VDD vdd 0 {vdd}
VSS vss 0 0
Vspd spds 0 {speed*vdd}
Rspd spds speed 1k
xbias vdd vss speed ib vcm vcmx bias
Vinp inp 0 {vdrv}
Vinn inn 0 {vdrv}
* Sampler clocks P1 P1B P1E P1EB P2 P2B = 0 1 0 1 1 0 (hold).
xsamp vdd vss inp inn fp fn outp outn vcmx vss vdd vss vdd vdd vss vss sampler
xota vdd vss xp xn outp outn o1p o1n c1o c2o vcb1 vcb2 vr1 ib vss vdd ota
xcmfb vdd vss outp outn o1p o1n vcm vr1 vcb1 vcb2 c1c c2c vss vdd vdd vss cmfb
Clp outp 0 1p
Cln outn 0 1p
* The top's estimated wire loads (blocks/boxhold.spice) on the nets that join these cells there.
Cwxp xp 0 15f
Cwxn xn 0 15f
Cwop outp 0 40f
Cwon outn 0 40f
Cwo1p o1p 0 5f
Cwo1n o1n 0 5f
Cwc1 c1o 0 5f
Cwc2 c2o 0 5f

* Loop-break sources: x side drives, y side loads.
Vtp xp fp dc 0 ac 0
Vtn xn fn dc 0 ac 0
Itp 0 fp dc 0 ac 0
Itn 0 fn dc 0 ac 0
Vt1 c1o c1c dc 0 ac 0
It1 0 c1c dc 0 ac 0
Vt2 c2o c2c dc 0 ac 0
It2 0 c2c dc 0 ac 0

* Bench-only DC paths.
Lxp fp fxp 1e12
Lxn fn fxn 1e12
E2 e2 0 vol='v(vcb2) + (v(outp) + v(outn)) / 2 - v(vcm)'
L2 c2c e2 1e12
E1 e1 0 vol='v(vcb1) + (v(o1p) + v(o1n)) / 2 - v(vr1)'
L1 c1c e1 1e12

* full-scale operating point: with Vfen at 1 a DC servo on X holds OUTP - OUTN at Vfs, about the CM that the
* output loop sets; Vfen stays at 0 for the loop gains, so they keep the plain operating point
* the servo's drive is bounded to 20 mV a side, or the operating point search can run away
Vfen fen 0 dc 0
Vfs fs 0 dc 0
Efxp fxp vcmx vol='0.02 * tanh(1000 * v(fen) * (v(outp) - v(outn) - v(fs)))'
Efxn fxn vcmx vol='-0.02 * tanh(1000 * v(fen) * (v(outp) - v(outn) - v(fs)))'

.control
op
let op_x_mv = 1000 * ((v(xp) + v(xn)) / 2 - v(vcmx))
let op_out_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let op_o1_mv = 1000 * ((v(o1p) + v(o1n)) / 2 - v(vr1))
let op_diff_mv = 1000 * (v(outp) - v(outn))
let op_vctl1 = v(c1o)
let op_vctl2 = v(c2o)
print op_x_mv op_out_mv op_o1_mv op_diff_mv op_vctl1 op_vctl2
let op_off = (abs(op_x_mv) gt 50) + (abs(op_out_mv) gt 50)
if op_off > 0
  echo "loop: the operating point is more than 50 mV off (X from VCMX or the output CM from VCM): no figure"
  quit 1
end
* ---- differential loop ----
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 20 1e3 5e9
let tv = -(v(fp) - v(fn)) / (v(xp) - v(xn))
set plot_v = $curplot
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
alter @itn[acphase] = 180
ac dec 20 1e3 5e9
let iy = -(i(vtp) - i(vtn))
let ti = (1 - iy) / iy
let t = ({$plot_v}.tv * ti - 1) / ({$plot_v}.tv + ti + 2)
let tdb = db(t)
let tph = 180 * cph(t) / pi
wrdata loop_diff.txt tdb tph
meas ac ugf_diff when tdb=0
meas ac ph_diff find tph when tdb=0
let pm_diff_deg = 180 - abs(ph_diff - 360 * floor((ph_diff + 180) / 360))
meas ac t0_diff_db find tdb at=1e3
let t0_diff_sign = real(t[0]) / abs(real(t[0]))
let ugf_mhz = ugf_diff / 1e6
* gain margin at every crossing of the wrapped phase through -180 deg, the smallest kept; 100 if none
let gm_diff_db = 100
let turn = floor((tph + 180) / 360)
let npts = length(turn)
let k = 1
while k < npts
  if turn[k] ne turn[k - 1]
    let edge = 360 * max(turn[k], turn[k - 1]) - 180
    let frac = (edge - tph[k - 1]) / (tph[k] - tph[k - 1])
    let margin = -(tdb[k - 1] + frac * (tdb[k] - tdb[k - 1]))
    if margin < gm_diff_db
      let gm_diff_db = margin
    end
  end
  let k = k + 1
end
set plot_diff = $curplot
alter @itp[acmag] = 0
alter @itn[acmag] = 0
* ---- output CM loop (VCTL2) ----
alter @vt2[acmag] = 1
ac dec 20 1e3 5e9
let tv2 = -v(c2c) / v(c2o)
set plot_v = $curplot
alter @vt2[acmag] = 0
alter @it2[acmag] = 1
ac dec 20 1e3 5e9
let iy2 = -i(vt2)
let ti2 = (1 - iy2) / iy2
let t2 = ({$plot_v}.tv2 * ti2 - 1) / ({$plot_v}.tv2 + ti2 + 2)
let t2db = db(t2)
let t2ph = 180 * cph(t2) / pi
meas ac ugf_cm2 when t2db=0
meas ac ph_cm2 find t2ph when t2db=0
let pm_cm2_deg = 180 - abs(ph_cm2 - 360 * floor((ph_cm2 + 180) / 360))
meas ac t0_cm2_db find t2db at=1e3
let t0_cm2_sign = real(t2[0]) / abs(real(t2[0]))
set plot_cm2 = $curplot
alter @it2[acmag] = 0
* ---- stage-1 CM loop (VCTL1) ----
alter @vt1[acmag] = 1
ac dec 20 1e3 5e9
let tv1 = -v(c1c) / v(c1o)
set plot_v = $curplot
alter @vt1[acmag] = 0
alter @it1[acmag] = 1
ac dec 20 1e3 5e9
let iy1 = -i(vt1)
let ti1 = (1 - iy1) / iy1
let t1 = ({$plot_v}.tv1 * ti1 - 1) / ({$plot_v}.tv1 + ti1 + 2)
let t1db = db(t1)
let t1ph = 180 * cph(t1) / pi
meas ac ugf_cm1 when t1db=0
meas ac ph_cm1 find t1ph when t1db=0
let pm_cm1_deg = 180 - abs(ph_cm1 - 360 * floor((ph_cm1 + 180) / 360))
meas ac t0_cm1_db find t1db at=1e3
let t0_cm1_sign = real(t1[0]) / abs(real(t1[0]))
let pm_cm2_deg = {$plot_cm2}.pm_cm2_deg
let pm_diff_deg = {$plot_diff}.pm_diff_deg
let ugf_mhz = {$plot_diff}.ugf_mhz
let gm_diff_db = {$plot_diff}.gm_diff_db
let pm_cm_deg = (pm_cm1_deg + pm_cm2_deg - abs(pm_cm1_deg - pm_cm2_deg)) / 2
print pm_diff_deg ugf_mhz gm_diff_db pm_cm1_deg pm_cm2_deg pm_cm_deg t0_cm1_sign

* saturation margins at 0.35 V peak a side, both signs
set stage2 = ( xm9p.msky130_fd_pr__pfet_01v8_lvt xm9n.msky130_fd_pr__pfet_01v8_lvt xm11p.msky130_fd_pr__nfet_01v8_lvt xm11n.msky130_fd_pr__nfet_01v8_lvt )
set tail2 = ( xmt2.msky130_fd_pr__pfet_01v8_lvt )
set stage1 = ( xm1a.msky130_fd_pr__nfet_01v8_lvt xm1b.msky130_fd_pr__nfet_01v8_lvt xm3a.msky130_fd_pr__nfet_01v8 xm3b.msky130_fd_pr__nfet_01v8 xm7a.msky130_fd_pr__pfet_01v8 xm7b.msky130_fd_pr__pfet_01v8 xmtc.msky130_fd_pr__nfet_01v8_lvt xmt.msky130_fd_pr__nfet_01v8 )
set qvds = "[vds]"
set qvdsat = "[vdsat]"
alter @vfen[dc] = 1
foreach side 0.7 -0.7
  alter @vfs[dc] = $side
  op
  let err = abs(1000 * (v(outp) - v(outn) - $side))
  let m2 = 1e6
  let mt = 1e6
  let m1 = 1e6
  let n = 0
  foreach dev $stage2 $tail2 $stage1
    let n = n + 1
    * a device that is not found keeps these values and stops the run
    let vds = 1e9
    let vdsat = 1e9
    let vds = @m.xota.$dev$qvds
    let vdsat = @m.xota.$dev$qvdsat
    if (abs(vds) > 1e8) + (abs(vdsat) > 1e8) > 0
      echo "loop: no vds or vdsat for $dev: no headroom figure"
      quit 1
    end
    let margin = 1000 * (abs(vds) - abs(vdsat))
    if (margin > -1e6) * (margin < 1e6) = 0
      echo "loop: no operating point at $side V for $dev: no headroom figure"
      quit 1
    end
    if n le 4
      let m2 = (m2 + margin - abs(m2 - margin)) / 2
    end
    if n eq 5
      let mt = margin
    end
    if n gt 5
      let m1 = (m1 + margin - abs(m1 - margin)) / 2
    end
  end
  if $side > 0
    set plot_hi = $curplot
  end
end
alter @vfen[dc] = 0
let stage2_margin_mv = (m2 + {$plot_hi}.m2 - abs(m2 - {$plot_hi}.m2)) / 2
let tail2_margin_mv = (mt + {$plot_hi}.mt - abs(mt - {$plot_hi}.mt)) / 2
let stage1_margin_mv = (m1 + {$plot_hi}.m1 - abs(m1 - {$plot_hi}.m1)) / 2
let fs_diff_err_mv = (err + {$plot_hi}.err + abs(err - {$plot_hi}.err)) / 2
print stage2_margin_mv tail2_margin_mv stage1_margin_mv fs_diff_err_mv
if (fs_diff_err_mv < 2) = 0
  echo "loop: the full-scale operating point missed 0.35 V a side by more than 2 mV: no headroom figure"
  quit 1
end
.endc
.end
