power_up_slow: the whole circuit from a 100 us supply ramp, CLK and a 7/64 fs tone running from the start
* The power_up bench on the slow ramp that the bias is specified for. It simulates about 2000 clock
* periods, so it runs at one corner from `make power-up-slow`, outside the sign-off rows.
.include ../blocks/boxhold.spice
.param fs=20e6 speed=1 ftone={7/64} amp=0.35 tramp=100u twait=1u ns=80
.include power_up.spi
.end
