Hesper-Trim model runs: threshold crossing against charge
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice
.param qpe=0 onset=2n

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

  * Stop once trig is high, above the highest half-supply level
  delete all
  stop when v(trig) > 0.95
  option reltol=1e-4
  tran 10p 20n 0 10p
  meas tran edge when v(trig)=v(half) rise=1
  let crossing = edge - 2n
  echo "crossing $q = $&crossing"
end
.endc
