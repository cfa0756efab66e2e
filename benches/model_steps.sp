model_steps: the whole circuit at 20 MS/s holding a staircase of DC inputs, one level a period
* models, cells, nwarm, nlevel and the staircase sources vinp and vinn come from tools/model_bench.tcl
.include ../blocks/boxhold.spice
.param fs=20e6 speed=1
.param tper={1/fs}
.csparam vdd={vdd}
.csparam tper={tper}
.csparam tmax={tper/500}

VDD vdd 0 {vdd}
VSS vss 0 0
Vclk clks 0 pulse({vdd} 0 {tper/2} 0.2n 0.2n {tper/2-0.2n} {tper})
Rclk clks clk 50
Vspd spds 0 {speed*vdd}
Rspd spds speed 1k
Rinp inps inp 50
Rinn inns inn 50
Xdut vdd vss clk speed inp inn outp outn vcm pon boxhold
Cloadp outp 0 1p
Cloadn outn 0 1p

.options method=gear reltol=1e-4

.control
set num_threads=1
save outp outn inps inns clk xdut.xp xdut.xn xdut.p1e xdut.p2
* one period spare, for a run latch left clear by the operating point
let tstop = (nwarm + nlevel + 1.6) * tper
tran 20p $&tstop 0 $&tmax
let vh = vdd / 2
let vind = v(inps) - v(inns)
let voutd = v(outp) - v(outn)
let vxd = v(xdut.xp) - v(xdut.xn)
let slope = deriv(voutd)
let level_in = vector(nlevel)
let level_out = vector(nlevel)
let level_x = vector(nlevel)
let vcmout = (v(outp) + v(outn)) / 2
let level_cm = vector(nlevel)
let level_slew = vector(nlevel)
let level_delay = vector(nlevel)
let p2_on = vector(nlevel)
let p2_off = vector(nlevel)
let k = 0
while k < nlevel
  let kk = nwarm + k + 1
  meas tran t_c when v(clk)=$&vh fall=$&kk
  * the sampling instant of this level is the first P1E fall after its CLK edge, whether or not the run
  * latch held the first period
  let t_w = t_c - tper / 4
  meas tran t_s when v(xdut.p1e)=$&vh fall=1 td=$&t_w
  meas tran t_p when v(xdut.p2)=$&vh rise=1 td=$&t_s
  meas tran t_f when v(xdut.p2)=$&vh fall=1 td=$&t_s
  let t_r = t_f - 1n
  let t_b = t_p + 2n
  let t_e = t_p + 12n
  meas tran h_o find voutd at=$&t_r
  meas tran h_x find vxd at=$&t_r
  meas tran h_c find vcmout at=$&t_r
  meas tran h_i find vind at=$&t_s
  meas tran s_max max slope from=$&t_b to=$&t_e
  meas tran s_min min slope from=$&t_b to=$&t_e
  let level_in[k] = h_i
  let level_out[k] = h_o
  let level_x[k] = h_x
  let level_cm[k] = h_c
  let level_slew[k] = max(abs(s_max), abs(s_min))
  let level_delay[k] = t_s - t_c
  let p2_on[k] = t_p - t_c
  let p2_off[k] = t_f - t_c - tper / 2
  let k = k + 1
end
let sr_max = vecmax(level_slew)
let p2_on_ns = 1e9 * mean(p2_on)
let p2_off_ns = 1e9 * mean(p2_off)
let vcm_out = mean(level_cm)
print sr_max p2_on_ns p2_off_ns vcm_out
set tp = $curplot
setplot new
let vin = {$tp}.level_in
let vout = {$tp}.level_out
let vx = {$tp}.level_x
let delay = {$tp}.level_delay
set wr_vecnames
set wr_singlescale
wrdata steps.txt vout vx delay
setplot $tp
.endc
.end
