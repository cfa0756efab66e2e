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
* its own string: through a shared one the bottom-plate kicks on VCMX reached VCM as a 35 mV ripple
XRE1  VSS E1   VSS sky130_fd_pr__res_high_po w=1 l=9.6
XRE2  E1  E2   VSS sky130_fd_pr__res_high_po w=1 l=9.6
XRE3  E2  E3   VSS sky130_fd_pr__res_high_po w=1 l=9.6
XRE4  E3  E4   VSS sky130_fd_pr__res_high_po w=1 l=9.6
XRE5  E4  VCMX VSS sky130_fd_pr__res_high_po w=1 l=9.6
XRE6  VCMX E6  VSS sky130_fd_pr__res_high_po w=1 l=9.6
XRE7  E6  E7   VSS sky130_fd_pr__res_high_po w=1 l=9.6
XRE8  E7  E8   VSS sky130_fd_pr__res_high_po w=1 l=9.6
XRE9  E8  VDD  VSS sky130_fd_pr__res_high_po w=1 l=9.6
XCX1  VCMX VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX2  VCMX VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX3  VCMX VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bias
