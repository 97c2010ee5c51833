Edges of rulv_clkbuf_8 driven by rulv_buf_2 into the inputs of 32 rulv_inv_1
* One rising and one falling input edge, each followed by a slot of 10 ms. At harvester-slow the
* output of the slowest device study candidate (tracking-1:1-8:48) settled within 1 mV 1.9 ms after
* its input edge, and that of every logic pair candidate within 10 us.
* The post script reads the delays and output transitions from the waveform file that the deck writes.
.param vdd=0.5
.param slot=10m
.param ramp=1n

vpwr vpwr 0 {vdd}
vin in 0 pwl(0 0 {ramp} 0 {2 * ramp} {vdd} {slot} {vdd} {slot + ramp} 0)
xdrive in 0 0 vpwr vpwr a rulv_buf_2
xdut a 0 0 vpwr vpwr x rulv_clkbuf_8
xload0 x 0 0 vpwr vpwr y0 rulv_inv_1
xload1 x 0 0 vpwr vpwr y1 rulv_inv_1
xload2 x 0 0 vpwr vpwr y2 rulv_inv_1
xload3 x 0 0 vpwr vpwr y3 rulv_inv_1
xload4 x 0 0 vpwr vpwr y4 rulv_inv_1
xload5 x 0 0 vpwr vpwr y5 rulv_inv_1
xload6 x 0 0 vpwr vpwr y6 rulv_inv_1
xload7 x 0 0 vpwr vpwr y7 rulv_inv_1
xload8 x 0 0 vpwr vpwr y8 rulv_inv_1
xload9 x 0 0 vpwr vpwr y9 rulv_inv_1
xload10 x 0 0 vpwr vpwr y10 rulv_inv_1
xload11 x 0 0 vpwr vpwr y11 rulv_inv_1
xload12 x 0 0 vpwr vpwr y12 rulv_inv_1
xload13 x 0 0 vpwr vpwr y13 rulv_inv_1
xload14 x 0 0 vpwr vpwr y14 rulv_inv_1
xload15 x 0 0 vpwr vpwr y15 rulv_inv_1
xload16 x 0 0 vpwr vpwr y16 rulv_inv_1
xload17 x 0 0 vpwr vpwr y17 rulv_inv_1
xload18 x 0 0 vpwr vpwr y18 rulv_inv_1
xload19 x 0 0 vpwr vpwr y19 rulv_inv_1
xload20 x 0 0 vpwr vpwr y20 rulv_inv_1
xload21 x 0 0 vpwr vpwr y21 rulv_inv_1
xload22 x 0 0 vpwr vpwr y22 rulv_inv_1
xload23 x 0 0 vpwr vpwr y23 rulv_inv_1
xload24 x 0 0 vpwr vpwr y24 rulv_inv_1
xload25 x 0 0 vpwr vpwr y25 rulv_inv_1
xload26 x 0 0 vpwr vpwr y26 rulv_inv_1
xload27 x 0 0 vpwr vpwr y27 rulv_inv_1
xload28 x 0 0 vpwr vpwr y28 rulv_inv_1
xload29 x 0 0 vpwr vpwr y29 rulv_inv_1
xload30 x 0 0 vpwr vpwr y30 rulv_inv_1
xload31 x 0 0 vpwr vpwr y31 rulv_inv_1

* Set the step control here, because signoff's header leaves it at the defaults. An edge at
* harvester-slow moves well under the default chgtol of 1e-14 C, and with it the run took 160 points
* and left the output 22 mV below VGND at the end at harvester-typ. With these values the largest step
* may be a hundredth of the slot, and delays and transitions agree within 0.5% with runs whose largest
* step is about a hundredth of an output transition.
.option chgtol=1e-18 trtol=1

.control
set num_threads=1
* write 15 digits, because the default 9 resolve 0.1 ns at 20 ms, about 3% of a delay at harvester-fast
set wr_singlescale
set wr_vecnames
set numdgt=15
* stop at twice the slot
tran 1n 20m 0 100u
wrdata edge_wave.txt v(a) v(x) v(vpwr)
.endc
.end
