* Rising trip of trig in the test current, included inside .control

* Sweep coarsely across the trim range, then finely across one coarse step
destroy all
dc itest -30u 30u 0.4u
meas dc trip_coarse when v(trig)=v(half) rise=1
let fine_low = trip_coarse - 0.4u
let fine_high = trip_coarse + 0.4u
set fine_low = "$&fine_low"
set fine_high = "$&fine_high"
destroy all
dc itest $fine_low $fine_high 5n
meas dc trip when v(trig)=v(half) rise=1
set trip = "$&trip"
