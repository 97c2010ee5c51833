Hysteresis of rulv_stinv_1 by DC sweeps
* Each copy of the cell sees its own triangle, so that one copy's jump never moves the other's solution.
* Copy g starts at VGND, goes to VPWR and back; copy p starts at VPWR, goes to VGND and back.
* The post script finds the thresholds in the two files that the sweeps write.
.param vdd=0.5

vpwr vpwr 0 {vdd}
vsg sg 0 0
vsp sp 0 0
bg ag 0 v = v(vpwr) - abs(v(sg) - v(vpwr))
bp ap 0 v = abs(v(sp) - v(vpwr))
xg ag 0 0 vpwr vpwr yg rulv_stinv_1
xp ap 0 0 vpwr vpwr yp rulv_stinv_1

* The sweep must follow one branch. With the default 50 iterations a point near the jump of a
* device-study candidate failed to converge, and ngspice then restarted from a fresh operating
* point, which landed on the other branch. Tighter tolerances than these (reltol 1e-5, vntol 1e-9)
* kept a cell with a floating feedback source iterating for minutes.
.option itl2=1000 reltol=1e-4

.control
op
let stop = 2 * v(vpwr)
dc vsg 0 $&stop 0.001
wrdata sweep_from_vgnd.txt v(ag) v(yg) v(vpwr)
* reset the circuit, because a second dc sweep left the behavioural source of copy p at its first value
reset
op
let stop = 2 * v(vpwr)
dc vsp 0 $&stop 0.001
wrdata sweep_from_vpwr.txt v(ap) v(yp) v(vpwr)
.endc
.end
