* Rising trip of trig in the test current in 20 nA steps across the 0.5 uA
* step that trip_coarse.ctl found, included inside .control after it

let fine_low = $trip - 0.5u
let fine_high = $trip + 0.5u
set fine_low = "$&fine_low"
set fine_high = "$&fine_high"
destroy all
dc itest $fine_low $fine_high 20n
meas dc trip when v(trig)=v(half) rise=1
set trip = "$&trip"
