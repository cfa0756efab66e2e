.subckt bias VDD VSS SPEED IB VCM VCMX

* core
XMN1  NB  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four unit copies of MN1, so K = 4 and gm(MN1) = 1/RS
XMN2a PB  NB  NR  VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2b PB  NB  NR  VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2c PB  NB  NR  VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2d PB  NB  NR  VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* length set in simulation for 5 uA a branch at tt, 27 C
XRS   NR  VSS VSS sky130_fd_pr__res_high_po w=1 l=40.8
XMP3  NB  PB  VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP4  PB  PB  VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up
* two 0.6/20 in series: 0.42/20 has no valid ss model
XMS1a X   VSS XS  VDD sky130_fd_pr__pfet_01v8 w=0.6 l=20 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMS1b XS  VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=20 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
* eight times MN1's W/L, so it out-sinks MS1 long before the core reaches its operating point
XMS2  X   NB  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* drain on NB, never on PB: on PB it held a low-current state at ss -40 C up to 1.6 V
XMS3  VDD X   NB  VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* speed complement
XMIP  SPB SPEED VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN  SPB SPEED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output legs, x1 or x1/4
XMPO1 DO1 PB  VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPO2 DO2 PB  VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPO3 DO3 PB  VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPO4 DO4 PB  VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* drains switched, not gates: gate switching dumped about 1 pC on PB at each SPEED rise
* MSW1 is an always-on twin, so the four legs see the same drop
XMSW1 IB  VSS DO1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSW2 IB  SPB DO2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSW3 IB  SPB DO3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSW4 IB  SPB DO4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vcm divider, 3/7 vdd
* 3/7 rather than 4/9 shares the stage-2 headroom at full swing between the drivers and the loads at 1.7 V
XRD1  VSS  D1   VSS sky130_fd_pr__res_high_po w=1 l=18.64
XRD2  D1   D2   VSS sky130_fd_pr__res_high_po w=1 l=18.64
XRD3  D2   VCM  VSS sky130_fd_pr__res_high_po w=1 l=18.64
XRD4  VCM  D4   VSS sky130_fd_pr__res_high_po w=1 l=18.64
XRD5  D4   D5   VSS sky130_fd_pr__res_high_po w=1 l=18.64
XRD6  D5   D6   VSS sky130_fd_pr__res_high_po w=1 l=18.64
XRD7  D6   VDD  VSS sky130_fd_pr__res_high_po w=1 l=18.64
XCM1  VCM  VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM2  VCM  VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vcmx divider, 5/9 vdd
* its own string, feeding only gates: the bottom-plate kicks land on the follower below
XRE1  VSS E1   VSS sky130_fd_pr__res_high_po w=1 l=38.4
XRE2  E1  E2   VSS sky130_fd_pr__res_high_po w=1 l=38.4
XRE3  E2  E3   VSS sky130_fd_pr__res_high_po w=1 l=38.4
XRE4  E3  E4   VSS sky130_fd_pr__res_high_po w=1 l=38.4
XRE5  E4  VXR  VSS sky130_fd_pr__res_high_po w=1 l=38.4
XRE6  VXR E6   VSS sky130_fd_pr__res_high_po w=1 l=38.4
XRE7  E6  E7   VSS sky130_fd_pr__res_high_po w=1 l=38.4
XRE8  E7  E8   VSS sky130_fd_pr__res_high_po w=1 l=38.4
XRE9  E8  VDD  VSS sky130_fd_pr__res_high_po w=1 l=38.4
XCXR  VXR VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vcmx follower, flipped: MF2 shunts the output through the loop MF1, FX
XMF1  FX   VIN  VCMX VCMX sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
XMF2  VCMX FX   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
XMFS  FX   IB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN  FD   IB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFD  FD   FD   VDD  VDD  sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFT  VCMX FD   VDD  VDD  sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74
* lead on FX against the decoupling's pole, which sets the loop's crossover
XRZ   FX   FZ   VSS sky130_fd_pr__res_high_po w=1 l=60
XCZ   FZ   VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCX1  VCMX VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX2  VCMX VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX3  VCMX VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* follower level, trimmed to the tap by a slow integrator on the filtered output
XMTT  TT   PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTA  TA   VXR  TT   TT   sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB  VIN  VF   TT   TT   sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTM1 TA   TA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTM2 VIN  TA   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF   VCMX VF   VSS sky130_fd_pr__res_high_po w=0.35 l=54
XCF   VF   VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCIN  VIN  VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends bias
