* Trim search, included inside .control

* Start with the input quiet, threshold and hysteresis off
alter itest dc = 0
alter vthr dc = 0
alter vhyst dc = 0

* Decide the bits from the MSB as the logic does, keeping a bit unless it fires.
* Each code gets an operating point of its own, because a DC sweep across the
* codes loses convergence where several switches turn over at once.
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  alter vcode dc = $trial
  destroy all
  op
  if v(trig) lt v(half)
    set code = $trial
  end
end
echo "code = $code"
alter vcode dc = $code
