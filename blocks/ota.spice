.subckt ota VDD VSS XP XN OUTP OUTN O1P O1N VCTL1 VCTL2 VCB1 VCB2 VR1 IB P1 P1B
* bias from IB
* L = 2 on the IB mirrors so that their copies do not depend on Vds
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB1 VBP IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBP0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=2 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* replica of the stage-1 common mode
* 0.36 of a driver finger at the finger current: its larger Vsg keeps the stage-2 tail saturated, and this
* width sets O1 high enough for the drivers to keep 0.1 V above Vdsat at full swing at ss 100 C, 1.7 V
XMB3 VR1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XMR1 VR1 VR1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XDR1 VDD VR1 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* stage-2 tail gate from a tail finger under a driver finger, so that the finger sees the tail's drain voltage
XMB4 VTB2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XMBT2 ST2 VTB2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=2 ad=23.2 as=23.2 pd=161.16 ps=161.16
XMBD2 VTB2 VR1 ST2 ST2 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XDT2 VDD VTB2 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* replica of the load gate, one finger each of the tail, a driver and a load
* a plain diode at Vds = Vgs left the output common mode 30 mV off at L = 0.5
XMRT2 SR2 VTB2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=2 ad=23.2 as=23.2 pd=161.16 ps=161.16
XMRD2 VCB2 VR1 SR2 SR2 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMRL2 VCB2 VCB2 SL2 VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=0.25 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
* eighteen load resistors in series, so that their heads scale with the bodies
XRR1 SL2 SL2R1 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR2 SL2R1 SL2R2 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR3 SL2R2 SL2R3 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR4 SL2R3 SL2R4 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR5 SL2R4 SL2R5 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR6 SL2R5 SL2R6 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR7 SL2R6 SL2R7 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR8 SL2R7 SL2R8 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR9 SL2R8 SL2R9 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR10 SL2R9 SL2R10 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR11 SL2R10 SL2R11 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR12 SL2R11 SL2R12 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR13 SL2R12 SL2R13 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR14 SL2R13 SL2R14 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR15 SL2R14 SL2R15 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR16 SL2R15 SL2R16 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR17 SL2R16 SL2R17 VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRR18 SL2R17 VSS VSS sky130_fd_pr__res_high_po w=5 l=1.9
XDL2 VCB2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* replica of the stage-1 tail gate, one finger of the cascoded tail
XMBP1 VCB1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.6 l=2 nf=2 ad=3.654 as=3.654 pd=26.36 ps=26.36
XMC1C VCB1 VBT TR VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC1 TR VCB1 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XDC1 VCB1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* cascode gates
* NMOS cascode at 9/11 VDD and tail cascode at 5/11 VDD: ratioed to VDD, so both hold at either speed
XRD0 VDD DV1 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
XRD1 DV1 VBNC VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
XRD2 VBNC DV3 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
XRD3 DV3 DV4 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
XRD4 DV4 DV5 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
XRD5 DV5 VBT VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
XRD6 VBT DV7 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
XRD7 DV7 DV8 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
XRD8 DV8 DV9 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
XRD9 DV9 DV10 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
XRD10 DV10 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
XDT VBT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* stage 1
* cascoded tail: in hold the input common mode follows the output, and a plain tail turned the stage-1 loop positive
XMT TB VCTL1 VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=1 nf=20 ad=95.7 as=95.7 pd=666.38 ps=666.38
XMTC TAIL VBT TB VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5 nf=20 ad=63.8 as=63.8 pd=446.38 ps=446.38
* body on the tail in an isolated p-well: 60 mV more tail headroom at ss -40 C 1.7 V
XM1A DA XP TAIL TAIL sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
XM1B DB XN TAIL TAIL sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
XM3A O1N VBNC DA VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=13.05 as=13.05 pd=95.22 ps=95.22
XM3B O1P VBNC DB VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=13.05 as=13.05 pd=95.22 ps=95.22
* loads at gm/Id about 5 for low noise, without a cascode so that they keep their Vds,sat
XM7A O1N VBP VDD VDD sky130_fd_pr__pfet_01v8 w=126 l=2 nf=14 ad=20.88 as=20.88 pd=148.64 ps=148.64
XM7B O1P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=126 l=2 nf=14 ad=20.88 as=20.88 pd=148.64 ps=148.64

* stage 2
* a differential pair with a fixed tail, so the stage-1 common mode cannot move the outputs; the output loop drives the loads
* tail at 2880/1 for a low Vdsat, which leaves room to raise O1 for the drivers' headroom
XMT2 S2 VTB2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2880 l=1 nf=72 ad=429.2 as=429.2 pd=2981.46 ps=2981.46
XM9P OUTP O1P S2 S2 sky130_fd_pr__pfet_01v8_lvt w=360 l=0.5 nf=36 ad=55.1 as=55.1 pd=391.02 ps=391.02
XM9N OUTN O1N S2 S2 sky130_fd_pr__pfet_01v8_lvt w=360 l=0.5 nf=36 ad=55.1 as=55.1 pd=391.02 ps=391.02
* loads degenerated for noise by 0.16 V at tt, up to 0.21 V at 100 C, where IB R peaks; short and wide, so that
* their own Vdsat leaves the low side 0.1 V of margin at full swing without more gate area, which slowed the held CM
XM11P OUTP VCTL2 SP VSS sky130_fd_pr__nfet_01v8_lvt w=234 l=0.25 nf=18 ad=37.7 as=37.7 pd=265.8 ps=265.8
XM11N OUTN VCTL2 SN VSS sky130_fd_pr__nfet_01v8_lvt w=234 l=0.25 nf=18 ad=37.7 as=37.7 pd=265.8 ps=265.8
XRSP SP VSS VSS sky130_fd_pr__res_high_po w=5 l=1.9
XRSN SN VSS VSS sky130_fd_pr__res_high_po w=5 l=1.9

* compensation
* nulling resistor: the poly part sets it at 5 MS/s, the triode part lowers it at 20 MS/s
* 4 um of poly: the raised O1 weakens the triode part, and at ff 100 C, where the poly part dominates, 5 um
* widened the loop and its noise
XRZP O1P ZP VSS sky130_fd_pr__res_high_po w=2.85 l=4
XRZN O1N ZN VSS sky130_fd_pr__res_high_po w=2.85 l=4
* 12 um: with O1 raised for headroom, 11 um lost gate drive and the noise at ff 100 C rose
XMZP O1P VDD ZP VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMZN O1N VDD ZN VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XCCP OUTP ZP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCCN OUTN ZN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 1.5 pF more on each output lowers the stage-2 and nulling-resistor noise
XCLP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
XCLN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39

* shorts in P1
XMSN OUTP P1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP OUTP P1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS1N O1P P1 O1N VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS1P O1P P1B O1N VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends ota
