Ratioed slave latch currents, tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.temp 25
.param supply=1.2
.include ratioed.inc
.end
