* Rising trip of trig in the test current, included inside .control

* Sweep coarsely across the trim range, then finely across one coarse step
destroy all
dc itest -20u 20u 0.5u
meas dc trip_coarse when v(trig)=v(half) rise=1
let fine_low = trip_coarse - 0.5u
let fine_high = trip_coarse + 0.5u
set fine_low = "$&fine_low"
set fine_high = "$&fine_high"
let vload = v(xdut.tim_c) - v(xdut.tim_a)
let zdc = (vload[42] - vload[38]) / 2u
set zdc = "$&zdc"
destroy all
dc itest $fine_low $fine_high 20n
meas dc trip when v(trig)=v(half) rise=1
set trip = "$&trip"
