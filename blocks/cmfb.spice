.subckt cmfb VDD VSS OUTP OUTN O1P O1N VCM VR1 VCB1 VCB2 VCTL1 VCTL2 P1 P1B P2 P2B
* output loop
* sense 100 fF, refresh 400 fF: the stage-2 load gates on VCTL2 slowed a 250 fF plate's convergence from power-up
XCS2P VCTL2 OUTP sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR2P B2P A2P sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XS2PRN A2P P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS2PRP A2P P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XS2PBN B2P P1 VCB2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS2PBP B2P P1B VCB2 VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XS2PSN A2P P2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS2PSP A2P P2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* minimum NMOS on the control nodes, whose junctions set their power-up state
XS2PCN B2P P2 VCTL2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2PCP B2P P2B VCTL2 VDD sky130_fd_pr__pfet_01v8_lvt w=5.04 l=0.35 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66

XCS2N VCTL2 OUTN sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR2N B2N A2N sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XS2NRN A2N P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS2NRP A2N P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XS2NBN B2N P1 VCB2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS2NBP B2N P1B VCB2 VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XS2NSN A2N P2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS2NSP A2N P2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XS2NCN B2N P2 VCTL2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2NCP B2N P2B VCTL2 VDD sky130_fd_pr__pfet_01v8_lvt w=5.04 l=0.35 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66

* stage-1 loop
* refresh 600 fF against a 100 fF sense plate, so the loop recovers from power-up within the warm-up periods
XCS1P VCTL1 O1P sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR1P B1P A1P sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
XS1PRN A1P P1 VR1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XS1PRP A1P P1B VR1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XS1PBN B1P P1 VCB1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XS1PBP B1P P1B VCB1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* minimum switches onto O1: a wider one loaded the Miller node while stage 1 slewed
XS1PSN A1P P2 O1P VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1PSP A1P P2B O1P VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS1PCN B1P P2 VCTL1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1PCP B1P P2B VCTL1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.78 l=0.35 nf=1 ad=1.096 as=1.096 pd=8.14 ps=8.14

XCS1N VCTL1 O1N sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR1N B1N A1N sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32
XS1NRN A1N P1 VR1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XS1NRP A1N P1B VR1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XS1NBN B1N P1 VCB1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XS1NBP B1N P1B VCB1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XS1NSN A1N P2 O1N VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1NSP A1N P2B O1N VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS1NCN B1N P2 VCTL1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1NCP B1N P2B VCTL1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.78 l=0.35 nf=1 ad=1.096 as=1.096 pd=8.14 ps=8.14
.ends cmfb
