power_up: the whole circuit from a 2 us supply ramp, CLK and a 7/64 fs tone running from the start
.include ../blocks/boxhold.spice
.param fs=20e6 speed=1 ftone={7/64} amp=0.35 tramp=2u twait=4u ns=80
.include power_up.spi
.end
