Clock-to-Q and charge per cycle of gd8_dffr_1 and sg13g2_dfrbp_1, tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.temp 25
.param supply=1.2 low=350p high=1.0n
.include timing.inc
.end
