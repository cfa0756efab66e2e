slow_ramp: the power-on hold on a 100 us supply ramp, with the blocks that take part in it
* a 10 kohm poly resistor to VCM on each output stands in for the OTA's common mode
.param fs=20e6 speed=1 ftone={7/64} amp=0.35 tramp=100u
.param tper={1/fs}
.param fin={ftone*fs}
.param vincm={3/7*vdd}
.csparam vsup={vdd}
.csparam tstop={tramp+2u}
.csparam tmax={tper/50}
.csparam t_a=0

.subckt slow_top VDD VSS CLK SPEED INP INN OUTP OUTN VCM PON
xpor   VDD VSS PON PONB por
xclk   VDD VSS CLK PON P1 P1B P1E P1EB P2 P2B clkgen
xbias  VDD VSS SPEED IB VCM VCMX bias
xsamp  VDD VSS INP INN XP XN OUTP OUTN VCMX P1 P1B P1E P1EB P2 P2B PONB sampler
* the OTA's input diode as the bias's load
XMB0   IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XROP   OUTP VCM VSS sky130_fd_pr__res_high_po w=1 l=30
XRON   OUTN VCM VSS sky130_fd_pr__res_high_po w=1 l=30
Rxp    XP VCMX 1e9
Rxn    XN VCMX 1e9
.ends slow_top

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
Xdut vdd vss clk speed inp inn outp outn vcm pon slow_top
Cloadp outp 0 1p
Cloadn outn 0 1p

.options method=gear reltol=1e-4

.control
save pon
.include stress_saves.spi
tran 20p $&tstop 0 $&tmax

let max_v = 0
let fwd_v = -10
.include stress_probes.spi
let t_last = tstop - 1n
meas tran pon_end find v(pon) at=$&t_last
let pon_v = pon_end / vsup
print max_v fwd_v pon_v
.endc
.end
