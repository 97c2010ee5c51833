Leakage of rulv_invhvt_1 at harvester-typ (tt, 0.50 V, 25 C), a plain operating-point deck
* The test fills in the two marked lines below: the corner header of spice.corner_header("tt", 25)
* (models, .temp, gmin 1e-16, abstol 1e-18) and the path of the extracted netlist.
@HEADER@
.include @NETLIST@

* power the cell, with both wells on their rails
vdd vpwr 0 0.5
va a 0 0
xdut a 0 0 vpwr vpwr y rulv_invhvt_1

.control
set num_threads=1

* hold A low
op
let current_low = -i(vdd)
let output_low = v(y)
print current_low output_low

* hold A at VDD
alter va dc = 0.5
op
let current_high = -i(vdd)
let output_high = v(y)
print current_high output_high
.endc
.end
