* set by the including deck: fs, speed, ftone, amp, nwarm, ns, ncm, coherent
* the input is read at the sources, so the 50 ohm lag counts as hold error

.param cmoff=0
.param tper={1/fs}
.param fin={ftone*fs}
.param vincm={3/7*vdd+cmoff}
.csparam vdd={vdd}
.csparam ns={ns}
.csparam nwarm={nwarm}
.csparam ncm={ncm}
.csparam coherent={coherent}
.csparam tper={tper}
* one period spare: the operating point can leave the clock generator's run latch clear, and the
* first P1 then follows the first falling CLK edge
.csparam tstop={(nwarm+ns+1.6)*tper}
.param tdiv=200
.csparam tmax={tper/tdiv}

VDD vdd 0 {vdd}
VSS vss 0 0
Vclk clks 0 pulse({vdd} 0 {tper/2} 0.2n 0.2n {tper/2-0.2n} {tper})
Rclk clks clk 50
Vspd spds 0 {speed*vdd}
Rspd spds speed 1k
Vinp inps 0 sin({vincm} {amp} {fin} 0 0 20)
Vinn inns 0 sin({vincm} {-amp} {fin} 0 0 20)
Rinp inps inp 50
Rinn inns inn 50
Xdut vdd vss clk speed inp inn outp outn vcm pon boxhold
Cloadp outp 0 1p
Cloadn outn 0 1p

.options method=gear reltol=1e-4

.control
save outp outn inps inns vcm xdut.vcmx xdut.p1e xdut.p2 vdd#branch
let vh = vdd/2
let run = 0
while run < ncm
  if ncm = 1
    set rec = held.txt
  else
    if run = 0
      set rec = held_lo.txt
      alterparam cmoff=-0.05
    else
      set rec = held_hi.txt
      alterparam cmoff=0.05
    end
    reset
  end
  tran 20p $&tstop 0 $&tmax
  set tp = $curplot
  let vind = v(inps) - v(inns)
  let kidx = vector(ns)
  let s_p = vector(ns)
  let s_n = vector(ns)
  let s_i = vector(ns)
  let s_c = vector(ns)
  let s_x = vector(ns)
  let k = 0
  while k < ns
    let kk = nwarm + k + 1
    meas tran t_s when v(xdut.p1e)=$&vh fall=$&kk
    meas tran t_f when v(xdut.p2)=$&vh fall=1 td=$&t_s
    let t_r = t_f - 1n
    meas tran h_p find v(outp) at=$&t_r
    meas tran h_n find v(outn) at=$&t_r
    meas tran h_c find v(vcm) at=$&t_r
    meas tran h_i find vind at=$&t_s
    let t_x = t_s - 0.5n
    meas tran h_x find v(xdut.vcmx) at=$&t_x
    let s_p[k] = h_p
    let s_n[k] = h_n
    let s_i[k] = h_i
    let s_c[k] = h_c
    let s_x[k] = h_x
    let k = k + 1
  end
  let t_a = nwarm * tper
  meas tran i_avg avg vdd#branch from=$&t_a to=$&t_r
  let idd_ma = -1000 * i_avg
  let vcmx_ripple_mv = 1000 * (vecmax(s_x) - vecmin(s_x))
  print idd_ma vcmx_ripple_mv
  if coherent = 1
    let offset_mv = 1000 * mean(s_p - s_n)
    print offset_mv
  end
  setplot new
  let k = {$tp}.kidx
  let outp = {$tp}.s_p
  let outn = {$tp}.s_n
  let vin = {$tp}.s_i
  let vcm = {$tp}.s_c
  set wr_vecnames
  set wr_singlescale
  wrdata $rec outp outn vin vcm
  setplot $tp
  let run = run + 1
end
.endc
