stress: voltage across every terminal pair of every bootstrapped-switch device, whole circuit
* The whole circuit at 20 MS/s (the row runs it at vdd = 1.9 V at every corner), input common mode
* VCM + 50 mV, full scale (0.35 V peak a side, 1.4 Vpp differential) from 50 ohm. Two runs: a slow
* full-range tone (fs/16: each track starts with the top plate near the input) and the 31/64 fs tone
* (each track starts with the top plate up to 0.7 V from the input: design-review finding R4).
* Prints max_v, the largest |V(x) - V(y)| over every pair of terminals (bulk included) of every device of
* both bootswitches, transients included, and fwd_v, the largest junction forward bias, both taken from
* the end of the second clock period (after the power-up operating point) to the end of each run.
* The probes come from benches/stress_probes.spi, written by tools/stress_probes.tcl from the netlists.
* Run with: signoff sim signoff/boxhold.toml stress --corner tt --at vdd=1.9
.include ../blocks/boxhold.spice
.param fs=20e6 speed=1 ftone={1/16} amp=0.35 nper=18
.param tper={1/fs}
.param fin={ftone*fs}
.param vincm={3/7*vdd+0.05}
.csparam tstop={nper*tper}
.param tdiv=200
.csparam tmax={tper/tdiv}
.csparam t_a={2*tper}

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
let max_v = 0
let fwd_v = -10
let run = 0
while run < 2
  if run = 1
    alterparam ftone=0.484375
    reset
  end
  tran 20p $&tstop 0 $&tmax
.include stress_probes.spi
  let run = run + 1
end
print max_v fwd_v
.endc
.end
