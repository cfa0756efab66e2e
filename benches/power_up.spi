* CLK, SPEED and the inputs run at full level from t = 0, as from drivers powered before this supply

.param tper={1/fs}
.param fin={ftone*fs}
.param vincm={3/7*vdd}
.csparam vsup={vdd}
.csparam tper={tper}
.csparam tramp={tramp}
.csparam ns={ns}
.csparam twait={twait}
.csparam tstop={tramp+twait+(ns+0.6)*tper}
.param tdiv=100
.csparam tmax={tper/tdiv}
.csparam t_a=0

VDD vdd 0 pwl(0 0 {tramp} {vdd})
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
save outp outn inps inns vcm pon xdut.p1e xdut.p2
.include stress_saves.spi
tran 20p $&tstop 0 $&tmax

let vh = vsup/2
let vind = v(inps) - v(inns)

* samples count from the later of the ramp's end and PON's rise, where the controller starts its count;
* a PON that never rises leaves t_pon past the run, so no record is written
let t_pon = 1
meas tran t_pon when v(pon)=$&vh rise=1
let pon_delay_us = (t_pon - tramp) * 1e6
print pon_delay_us
let t_from = tramp
if t_pon > t_from
  let t_from = t_pon
end
let t_before = t_from + 2 * tper
let count = ns
set rec = held.txt
.include held_window.spi

let max_v = 0
let fwd_v = -10
.include stress_probes.spi
print max_v fwd_v
.endc
