clocks: the clock phases at the switches' gates, in the whole circuit
* The whole circuit at 20 MS/s, CLK through 50 ohm with 0.2 ns edges, inputs at the common mode from
* 50 ohm, 1 pF per output: each phase carries its real loads (the switches' gates and the top's wire
* loads). Read on the fifth period (after the power-up operating point), at 10, 50 and 90 % of vdd:
*   clk_edge_ns   the slowest 10-90 % edge, rising or falling, of P1, P1B, P1E, P1EB, P2, P2B
*   gap_min_ns    the shorter non-overlap: P1 falling to P2 rising, and P2 falling to P1 rising (50 %)
*   gap_max_ns    the longer of the two
*   p1e_lead_ns   P1E falling ahead of P1 falling (50 %): the bottom plates open first
* The plan's timing table bounds them: edges at most 0.3 ns, non-overlap 0.3 to 1.5 ns, lead at
* least 0.3 ns, at every corner. Run with: signoff sim signoff/boxhold.toml clocks --corner ss_cold
.include ../blocks/boxhold.spice
.param fs=20e6 speed=1
.param tper={1/fs}
.param vincm={3/7*vdd}
.csparam vdd={vdd}
.csparam tstop={6*tper}
.csparam t4={4*tper}

VDD vdd 0 {vdd}
VSS vss 0 0
Vclk clks 0 pulse({vdd} 0 {tper/2} 0.2n 0.2n {tper/2-0.2n} {tper})
Rclk clks clk 50
Vspd spds 0 {speed*vdd}
Rspd spds speed 1k
Vinp inps 0 {vincm}
Vinn inns 0 {vincm}
Rinp inps inp 50
Rinn inns inn 50
Xdut vdd vss clk speed inp inn outp outn vcm pon boxhold
Cloadp outp 0 1p
Cloadn outn 0 1p

.options method=gear

.control
save xdut.p1 xdut.p1b xdut.p1e xdut.p1eb xdut.p2 xdut.p2b
tran 5p $&tstop 0 20p
let v10 = 0.1 * vdd
let v50 = 0.5 * vdd
let v90 = 0.9 * vdd
* P1 falls and P2 rises in the middle of the fifth period; P2 falls and P1 rises at its end.
meas tran t_p1f when v(xdut.p1)=$&v50 fall=1 td=$&t4
meas tran t_p2r when v(xdut.p2)=$&v50 rise=1 td=$&t4
meas tran t_p2f when v(xdut.p2)=$&v50 fall=1 td=t_p2r
meas tran t_p1r when v(xdut.p1)=$&v50 rise=1 td=t_p2f
meas tran t_p1ef when v(xdut.p1e)=$&v50 fall=1 td=$&t4
let gap12 = t_p2r - t_p1f
let gap21 = t_p1r - t_p2f
let gap_min_ns = 1e9 * (gap12 + gap21 - abs(gap12 - gap21)) / 2
let gap_max_ns = 1e9 * (gap12 + gap21 + abs(gap12 - gap21)) / 2
let p1e_lead_ns = 1e9 * (t_p1f - t_p1ef)
let clk_edge_ns = 0
foreach ph p1 p1b p1e p1eb p2 p2b
  meas tran e_r trig v(xdut.$ph) val=$&v10 rise=1 td=$&t4 targ v(xdut.$ph) val=$&v90 rise=1 td=$&t4
  meas tran e_f trig v(xdut.$ph) val=$&v90 fall=1 td=$&t4 targ v(xdut.$ph) val=$&v10 fall=1 td=$&t4
  let e_ns = 1e9 * (e_r + e_f + abs(e_r - e_f)) / 2
  let clk_edge_ns = (clk_edge_ns + e_ns + abs(clk_edge_ns - e_ns)) / 2
  echo "edge $ph: rise $&e_r fall $&e_f"
end
print gap12 gap21 gap_min_ns gap_max_ns p1e_lead_ns clk_edge_ns
.endc
.end
