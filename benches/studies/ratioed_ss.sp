Ratioed slave latch currents, ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.temp 125
.param supply=1.08
.include ratioed.inc
.end
