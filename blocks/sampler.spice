.subckt sampler VDD VSS INP INN XP XN OUTP OUTN VCMX P1 P1B P1E P1EB P2 P2B PONB

* input switches
XBSP VDD VSS INP TPP P1 P1B PONB bootswitch
XBSN VDD VSS INN TPN P1 P1B PONB bootswitch

* kick compensation
* P1EB falls as P1E rises and takes back the charge that the bottom-plate switches push onto the top plates
XCKP P1EB TPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCKN P1EB TPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* sampling capacitors, capm on the OTA input
* one instance a unit, for the common-centroid array
XCSP1 XP TPP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSP2 XP TPP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSP3 XP TPP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSP4 XP TPP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSP5 XP TPP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSP6 XP TPP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSN1 XN TPN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSN2 XN TPN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSN3 XN TPN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSN4 XN TPN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSN5 XN TPN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSN6 XN TPN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* bottom-plate switches
* no dummies: the three inject alike, so their charge is a common-mode step
XMBP XP P1E VCMX VCMX sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XMBN XN P1E VCMX VCMX sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
XMBX XP P1E XN VCMX sky130_fd_pr__nfet_01v8_lvt w=80 l=0.25 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9

* flip switches
XMFPN TPP P2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=10.44 as=10.44 pd=73.74 ps=73.74
XMFPP TPP P2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=8 ad=20.3 as=20.3 pd=142.9 ps=142.9
XMFNN TPN P2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=10.44 as=10.44 pd=73.74 ps=73.74
XMFNP TPN P2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=8 ad=20.3 as=20.3 pd=142.9 ps=142.9

.ends sampler
