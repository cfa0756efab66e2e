.subckt bootswitch VDD VSS IN OUT P1 P1B PONB

* main switch and well lift
* 36 um rather than 30, to take back the track lag that the kick capacitor on OUT adds
XMS  OUT g IN bot sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=6.96 as=6.96 pd=50.32 ps=50.32
* weak on purpose, so that the well reaches IN only after OUT has
XMB  bot g IN bot sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bootstrap capacitor
XCB1 ct bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCB2 ct bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* holds ct near VDD while the supply ramps, at about 2 % of the boost
XCV  ct VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* top plate to gate, precharge
XMT  g ng ct ct sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74
* 8 um so that ct holds at VDD while MD pulls bot during the supply ramp
XMPRE VDD g ct ct sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP12b ng g ct ct sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP12 ng x VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* conducts only while bot is above ct, which happens only before the supply is up
XMP21 bot ct ct ct sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* x = NAND(p1n, md) and its complement
XMP18 x p1n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP19 x md VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM18 x md nx VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the wide lower device pulls x down early in the ramp; 4 um in M18 kicked md past the stress budget
XM19 nx p1n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* absorbs the kick of md on x at hold start
XCX  x VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMPX xb x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNX xb x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* local complement of P1
XMPI p1n P1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI p1n P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* slows p1n to about 0.1 ns and holds its own kicks to about 25 mV
XCI  p1n VSS sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
* weak, so that g rises slowly enough for MD to hold bot
XM9  ng P1 bot VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bottom plate to VSS, md = NAND(P1, gd)
XMD  bot md VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
* weak, so that bot slides down at about 8 V/ns at hold start
XMP13 md P1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 10 um, so that md and the bot hold come up with the gate discharge while the supply ramps
XMP15 md gd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* 3 um, to hold md low in track against the wide MP15 at ss 100 C
XM16 md gd n1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM14 n1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate discharge
XM7  g VDD gd gd sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* 1 um keeps the kick of p1n into gd small
XM10 gd p1n gd2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 gd2 md bot VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak, so that g stays on ct until MT is off at hold start
XM20 gd xb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-on hold
XMHG gd PONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide, so that bot holds while MPRE lifts ct at about 0.65 V of the ramp (ss -40 C); the stack waits
* for md, so bot is not pulled before the gate is down
XMHB bot PONB hb VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMHM hb md VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
* weak, so that it drains the input's leakage with VDD at 0 but drags the floating well little later
XMHL VSS VDD bot bot sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bootswitch
