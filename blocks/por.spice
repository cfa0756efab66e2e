.subckt por VDD VSS PON PONB

* detector pair, gates on VSS
* six 1/17 in series make one 1/102 (the kit's bins end at L = 20.2): the pair crosses near 50 nA,
* inside the 0.5 uA budget, and its area keeps the threshold's mismatch near 10 mV
XMR1 MIR   VSS MR1  VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 MR1   VSS MR2  VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 MR2   VSS MR3  VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 MR3   VSS MR4  VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR5 MR4   VSS MR5  VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR6 MR5   VSS VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1 DET   VSS MA1  SRC sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2 MA1   VSS MA2  SRC sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3 MA2   VSS MA3  SRC sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA4 MA3   VSS MA4  SRC sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA5 MA4   VSS MA5  SRC sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA6 MA5   VSS SRC  SRC sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1 DET   VSS MB1  SRC sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 MB1   VSS MB2  SRC sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 MB2   VSS MB3  SRC sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 MB3   VSS MB4  SRC sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB5 MB4   VSS MB5  SRC sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB6 MB5   VSS SRC  SRC sky130_fd_pr__pfet_01v8_hvt w=1 l=17 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* degeneration
* 2.9 MOhm sets the overdrive at the crossing, whose rise with temperature offsets the fall of Vt
XRA  VDD   SRC  VSS sky130_fd_pr__res_high_po w=0.35 l=3000

* mirror, stacked to cut its leakage at ff 100 C
XMM1 MIR   MIR  MN1 VSS sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM2 MN1   MIR  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM3 DET   MIR  MN2 VSS sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM4 MN2   MIR  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hysteresis: about a sixth more pull-down on DET once PON is high
XMS  DET   PON  HYS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH1 HYS   MIR  MH1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH2 MH1   MIR  MH2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH3 MH2   MIR  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* low-supply hold of DET: below about 0.6 V at ff 100 C the mirror still leaks more than the pair
* carries, so the low-Vt MUP holds DET until MG lifts its gate against the leakage of the wide NG
XMG  GH    VSS  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=17 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG  GH    VSS  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUP DET   GH   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* below about 0.6 V the ramp outruns every device, so these set the states: DET and PONB with VDD,
* DETB with VSS
XCD  VDD   DET  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDB DETB  VSS  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCPB VDD   PONB sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* outputs
XMN1 DETB  DET  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 DETB  DET  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 PONB  DETB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 PONB  DETB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-Vt helper: keeps PONB at VDD on slow ramps at ss -40 C, where MP2 is still off, and within
* about 40 mV of it from 0.6 V on the 2 us ramp, so that the bootswitches' gate discharge comes early
XMP4 PONB  DETB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 PON   PONB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 PON   PONB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends por
