.subckt por VDD VSS PON PONB

* detector pair, gates on VSS
* three 0.5/17 in series make one 0.5/51 (the kit's bins end at L = 20.2): the pair crosses near
* 50 nA, inside the 0.5 uA budget
XMR1 MIR   VSS MR1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=17 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 MR1   VSS MR2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=17 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 MR2   VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=17 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA1 DET   VSS MA1 SRC sky130_fd_pr__pfet_01v8_hvt w=0.5 l=17 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA2 MA1   VSS MA2 SRC sky130_fd_pr__pfet_01v8_hvt w=0.5 l=17 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA3 MA2   VSS SRC SRC sky130_fd_pr__pfet_01v8_hvt w=0.5 l=17 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB1 DET   VSS MB1 SRC sky130_fd_pr__pfet_01v8_hvt w=0.5 l=17 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2 MB1   VSS MB2 SRC sky130_fd_pr__pfet_01v8_hvt w=0.5 l=17 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3 MB2   VSS SRC SRC sky130_fd_pr__pfet_01v8_hvt w=0.5 l=17 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* degeneration
* 2.6 MOhm sets the overdrive at the crossing, whose rise with temperature offsets the fall of Vt
XRA  VDD   RMID VSS sky130_fd_pr__res_high_po w=0.35 l=2700
* hysteresis: RB joins the degeneration once PON is high
XRB  RMID  SRC  VSS sky130_fd_pr__res_high_po w=0.35 l=600
XMH  RMID  PON  SRC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mirror
XMM1 MIR   MIR  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM2 DET   MIR  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* holds DET at VDD on a fast ramp, while the pair still carries only leakage
XCD  VDD   DET  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* outputs
XMN1 DETB  DET  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 DETB  DET  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 PONB  DETB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 PONB  DETB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-Vt helper, so that PONB follows VDD from about 0.3 V at ss -40 C
XMP4 PONB  DETB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3 PON   PONB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 PON   PONB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends por
