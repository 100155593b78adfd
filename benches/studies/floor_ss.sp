Floor of node C against the CLK low phase, ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.temp 125
.param supply=1.08 low_min=520p high=1.8n
.include floor.inc
.end
