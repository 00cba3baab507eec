Hesper-Trim model runs: threshold crossing against charge
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice
.param qpe=0 onset=5n

xsipm anode cathode sipm q1={qpe} t1={onset}

.control
* Trimmed code and charges come from the settings above
alterparam code = $code
alterparam thr = 1
alterparam hyst = 1
foreach q $charges
  alterparam qpe = $q
  reset
  destroy all
  option reltol=1e-4
  tran 5p 15n 0 5p
  let vload = v(xdut.tim_c) - v(xdut.tim_a)
  meas tran edge when v(trig)=v(half) rise=1
  let crossing = edge - 5n
  echo "crossing $q = $&crossing"
end
.endc
