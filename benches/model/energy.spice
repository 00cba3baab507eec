Hesper-Trim model runs: integrator voltage against charge
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice
.param qpe=0 onset=5n

xsipm anode cathode sipm q1={qpe} t1={onset}

.control
* Trimmed code, supply, gate timing and charges come from the settings above
alterparam code = $code
alterparam thr = 1
alterparam hyst = 1
let open = 5n + $gate_delay
let opened = open + 100p
let close = open + $gate_length
let closed = close + 100p
let read = close + 5n
let stop = read + 1n
set open = "$&open"
set opened = "$&opened"
set close = "$&close"
set closed = "$&closed"
set read = "$&read"
set stop = "$&stop"
foreach q $charges
  alterparam qpe = $q
  reset
  destroy all

  * Open the gate and release the integrator as the logic does after trig
  alter @vgate[pwl] = [ 0 0 $open 0 $opened $supply $close $supply $closed 0 ]
  alter @vintrst[pwl] = [ 0 $supply $open $supply $opened 0 ]
  option reltol=1e-4
  tran 2n $stop 0 2n

  * Repeat a transient that stopped short with gear integration
  let reached = time[length(time) - 1]
  if reached lt $read
    echo "energy run at $q stopped at $&reached, repeated with gear"
    option method=gear
    tran 2n $stop 0 2n
    option method=trap
  end
  let vload = v(xdut.tim_c) - v(xdut.tim_a)
  meas tran before find v(vint) at=4n
  meas tran after find v(vint) at=$read
  meas tran highest max vload
  echo "energy $q = $&before $&after $&highest"
end
.endc
