* helper cells, junctions from the finger count
* each finger stays in the width bin of the total: a 6 um two-finger device took a bin that fails at ff -40 C
.subckt clkgen_inv A Y VDD VSS wn=0.42 wp=0.84 nfn=1 nfp=1 lenn=0.15 lenp=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lenn} nf={nfn} ad={0.29*wn*(floor(nfn/2)+1)/nfn} as={0.29*wn*(floor(nfn/2)+1)/nfn} pd={2*(wn/nfn+0.29)*(floor(nfn/2)+1)} ps={2*(wn/nfn+0.29)*(floor(nfn/2)+1)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lenp} nf={nfp} ad={0.29*wp*(floor(nfp/2)+1)/nfp} as={0.29*wp*(floor(nfp/2)+1)/nfp} pd={2*(wp/nfp+0.29)*(floor(nfp/2)+1)} ps={2*(wp/nfp+0.29)*(floor(nfp/2)+1)}
.ends clkgen_inv

* nand2
.subckt clkgen_nand2 A B Y VDD VSS wn=0.84 wp=0.84 l=0.15
XNA Y  A NS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB NS B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y  A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y  B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nand2

* nor2
.subckt clkgen_nor2 A B Y VDD VSS wn=0.42 wp=1.68 l=0.15
XNA Y  A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y  B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA PS A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y  B PS  VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nor2

* always-on transmission gate, the delay twin of an inverter of the same widths
.subckt clkgen_tg A Y VDD VSS wn=0.42 wp=0.84 l=0.15
XN A VDD Y VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP A VSS Y VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_tg

.subckt clkgen VDD VSS CLK RUN P1 P1B P1E P1EB P2 P2B

* run latch, set at a falling CLK edge and cleared at once by RUN low
* the first phase after RUN rises is P2, so the first P1 is whole
XRI  CLK CKN VDD VSS clkgen_inv wn=0.84 wp=1.68
XRM1 RUNS MB M VDD VSS clkgen_nand2 wn=0.42 wp=0.42
XRM2 M RUN MB VDD VSS clkgen_nand2 wn=0.42 wp=0.42
XRMS CLK RUN RUNS VDD VSS clkgen_nand2 wn=0.42 wp=0.42
XRS1 RUNT QB Q VDD VSS clkgen_nand2 wn=0.42 wp=0.42
XRS2 Q RUN QB VDD VSS clkgen_nand2 wn=0.42 wp=0.42
XRST M CKN RUNT VDD VSS clkgen_nand2 wn=0.42 wp=0.42

* input buffer, both phases low while the latch is clear
XIB1 CLK QB CKB VDD VSS clkgen_nor2 wn=0.84 wp=3.36
XIB2 CKN QB CK  VDD VSS clkgen_nor2 wn=0.84 wp=3.36

* non-overlap latch, fed back from the loaded complements
XNA1 CK  P2B N1 VDD VSS clkgen_nand2 wn=1.68 wp=1.68
XNA2 CKB P1B N2 VDD VSS clkgen_nand2 wn=1.68 wp=1.68

* chain 1
* skewed so that only the edge ending P1 is slow: it sets the P1E lead, and the P2 to P1 gap stays short
XD11 N1  D11 VDD VSS clkgen_inv wn=0.42 wp=1.68 lenn=1 lenp=0.35
XD12 D11 D12 VDD VSS clkgen_inv wn=0.84 wp=0.84 lenn=0.35 lenp=1
XD13 D12 D13 VDD VSS clkgen_inv wn=0.42 wp=1.68 lenn=1 lenp=0.35
XD14 D13 L1  VDD VSS clkgen_inv wn=2 wp=4
* chain 2, its first stage sets the P1 to P2 gap
XD21 N2  D21 VDD VSS clkgen_inv wn=0.42 wp=0.84 lenn=0.5 lenp=0.5
XD22 D21 L2  VDD VSS clkgen_inv wn=2 wp=4

* early phase, high while N1 and L1 are both low
XNO1 N1 L1 E1 VDD VSS clkgen_nor2 wn=1 wp=4

* p1 and p1b
XT1  L1 U1T VDD VSS clkgen_tg  wn=4 wp=8
XI1  L1 U1I VDD VSS clkgen_inv wn=4 wp=8
XDP1  U1T P1  VDD VSS clkgen_inv wn=16 wp=32 nfn=2 nfp=4
XDP1B U1I P1B VDD VSS clkgen_inv wn=16 wp=32 nfn=2 nfp=4

* p1e and p1eb
XTE  E1 UET VDD VSS clkgen_tg  wn=2 wp=4
XIE  E1 UEI VDD VSS clkgen_inv wn=4 wp=8
XDP1E  UEI P1E  VDD VSS clkgen_inv wn=16 wp=32 nfn=2 nfp=4
* a third of the P1E driver for a third of its load: 8/16 left 48 ps of skew at ss -40 C
XDP1EB UET P1EB VDD VSS clkgen_inv wn=6 wp=12 nfn=1 nfp=1

* p2 and p2b
XT2  L2 U2T VDD VSS clkgen_tg  wn=4 wp=8
XI2  L2 U2I VDD VSS clkgen_inv wn=4 wp=8
XDP2  U2T P2  VDD VSS clkgen_inv wn=16 wp=32 nfn=2 nfp=4
XDP2B U2I P2B VDD VSS clkgen_inv wn=16 wp=32 nfn=2 nfp=4

.ends clkgen
