supply_dip: the whole circuit through a 1 us supply dip to 1.5 V at 20 MS/s, with the samples after it
.include ../blocks/boxhold.spice
.param fs=20e6 speed=1 ftone={7/64} amp=0.35 vdip=1.5 ns=40
.param tper={1/fs}
.param fin={ftone*fs}
.param vincm={3/7*vdd}
.param t_dip={10*tper}
.csparam vsup={vdd}
.csparam tper={tper}
.csparam ns={ns}
.csparam t_dip={t_dip}
.csparam t_end={t_dip+1.1u}
.csparam tstop={t_dip+1.1u+(ns+0.6)*tper}
.csparam tmax={tper/500}
.csparam t_a={2*tper}

VDD vdd 0 pwl(0 {vdd} {t_dip} {vdd} {t_dip+50n} {vdip} {t_dip+1.05u} {vdip} {t_dip+1.1u} {vdd})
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
save outp outn inps inns vcm pon vdd xdut.p1e xdut.p2
.include stress_saves.spi
tran 20p $&tstop 0 $&tmax

meas tran pon_low min v(pon) from=$&t_dip to=$&t_end
let pon_min = pon_low / vsup

let vh = vsup/2
let vind = v(inps) - v(inns)
let t_from = t_end
let t_before = t_end + tper
let count = ns
set rec = held.txt
.include held_window.spi

let max_v = 0
let fwd_v = -10
.include stress_probes.spi
print pon_min max_v fwd_v
.endc
.end
