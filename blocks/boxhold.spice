.subckt boxhold VDD VSS CLK SPEED INP INN OUTP OUTN VCM PON
xpor   VDD VSS PON PONB por
xclk   VDD VSS CLK PON P1 P1B P1E P1EB P2 P2B clkgen
xbias  VDD VSS SPEED IB VCM VCMX bias
xsamp  VDD VSS INP INN XP XN OUTP OUTN VCMX P1 P1B P1E P1EB P2 P2B PONB sampler
xota   VDD VSS XP XN OUTP OUTN O1P O1N VCTL1 VCTL2 VCB1 VCB2 VR1 IB P1 P1B ota
xcmfb  VDD VSS OUTP OUTN O1P O1N VCM VR1 VCB1 VCB2 VCTL1 VCTL2 P1 P1B P2 P2B cmfb

* wire loads between cells, about 0.1 fF/um of metal 2 to 3
cw_xp    XP    VSS 15f
cw_xn    XN    VSS 15f
cw_outp  OUTP  VSS 40f
cw_outn  OUTN  VSS 40f
cw_o1p   O1P   VSS 5f
cw_o1n   O1N   VSS 5f
cw_p1    P1    VSS 40f
cw_p1b   P1B   VSS 40f
cw_p1e   P1E   VSS 30f
cw_p1eb  P1EB  VSS 30f
cw_p2    P2    VSS 40f
cw_p2b   P2B   VSS 40f
cw_ib    IB    VSS 10f
cw_vcm   VCM   VSS 20f
cw_vcmx  VCMX  VSS 15f
cw_vctl1 VCTL1 VSS 5f
cw_vctl2 VCTL2 VSS 5f
.ends boxhold
