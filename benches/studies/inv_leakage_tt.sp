Leakage of the extracted gd8_inv_1 by a DC sweep, tt 1.2 V 25 C
* A second look at the characteriser's leakage, with another analysis and the solver's
* defaults. It needs build/extracted/gd8_inv_1.spice from the characterise step.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include ../../build/extracted/gd8_inv_1.spice

vvdd vdd 0 1.2
va a 0 0
xinv a y vdd 0 gd8_inv_1

.control
dc va 0 1.2 1.2
let power = -1.2 * i(vvdd) - v(a) * i(va)
print v(a) power v(y)
quit
.endc
.end
