speed_step: the whole circuit through SPEED changes at 5 MHz, then a CLK step from 5 to 20 MHz
* CLK stays at 5 MHz whenever SPEED changes, in the order that the system drives them
.include ../blocks/boxhold.spice
.param fslow=5e6 ffast=20e6 ftone={7/64} amp=0.35 nwarm=6 nseg=24 nclk=10 tdel=5n
.param tslow={1/fslow}
.param tfast={1/ffast}
.param fin={ftone*fslow}
.param vincm={3/7*vdd}
.param tfall={nwarm*tslow+tslow/2+tdel}
.param trise={(nwarm+nseg)*tslow+tslow/2+tdel}
.param tstep={(nwarm+2*nseg)*tslow}
.csparam vdd={vdd}
.csparam tslow={tslow}
.csparam tfast={tfast}
.csparam nwarm={nwarm}
.csparam nseg={nseg}
.csparam nclk={nclk}
.csparam tfall={tfall}
.csparam trise={trise}
.csparam tstep={tstep}
.csparam tstop={tstep+(nclk+0.6)*tfast}
.param tdiv=100
.csparam tmax={tfast/tdiv}

VDD vdd 0 {vdd}
VSS vss 0 0

* clock: 5 MHz, then 20 MHz from tstep; both sources are high where the selection changes
Vslow slow 0 pulse({vdd} 0 {tslow/2} 0.2n 0.2n {tslow/2-0.2n} {tslow})
Vfast fast 0 pulse({vdd} 0 {tstep+tfast/2} 0.2n 0.2n {tfast/2-0.2n} {tfast})
Bclk clks 0 v = time < {tstep+1n} ? v(slow) : v(fast)
Rclk clks clk 50

Vspd spds 0 pwl(0 {vdd} {tfall} {vdd} {tfall+1n} 0 {trise} 0 {trise+1n} {vdd})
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
save outp outn inps inns vcm xdut.p1e xdut.p2 speed clk
tran 20p $&tstop 0 $&tmax

let vh = vdd/2
let vind = v(inps) - v(inns)

* before the first edge
let t_from = 0
let t_before = tslow
let count = nwarm
set rec = warm.txt
.include held_window.spi

* SPEED falls
let t_from = nwarm * tslow
let t_before = tfall
let count = nseg
set rec = fall.txt
.include held_window.spi

* SPEED rises
let t_from = (nwarm + nseg) * tslow
let t_before = trise
set rec = rise.txt
.include held_window.spi

* CLK to 20 MHz
let t_from = tstep
let t_before = tstep + tfast
let count = nclk
set rec = clock.txt
.include held_window.spi
.endc
.end
