* Rising trip of trig in the test current to within one 0.5 uA step, and the
* DC transimpedance at the loads, included inside .control

destroy all
dc itest -20u 20u 0.5u
meas dc trip_coarse when v(trig)=v(half) rise=1
let vload = v(xdut.tim_c) - v(xdut.tim_a)
let zdc = (vload[42] - vload[38]) / 2u
set zdc = "$&zdc"
set trip = "$&trip_coarse"
