Floor of node C against the CLK low phase, tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.temp 25
.param supply=1.2 low_min=350p high=1n
.include floor.inc
.end
