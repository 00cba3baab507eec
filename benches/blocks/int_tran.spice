Gated integrator transient, pedestal and charge sweep

.param period=440n start=200n
.param q1=0.2p q2=1p q3=2p q4=4p q5=5p

* Supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vota_meter vdd vdd_ota 0
iota vdd ib_ota dc 10u
iaux vdd ib_aux dc 10u

* Reference, the bias block's divider and 12 pF filter
xrv1 vdd rt1 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv2 rt1 rt2 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv3 rt2 rt3 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv4 rt3 rt4 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv5 rt4 rt5 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv6 rt5 rt6 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv7 rt6 vref 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv8 vref rb1 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv9 rb1 rb2 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv10 rb2 rb3 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv11 rb3 rb4 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv12 rb4 rb5 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv13 rb5 rb6 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv14 rb6 rb7 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv15 rb7 rb8 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv16 rb8 rb9 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv17 rb9 rb10 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv18 rb10 rb11 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv19 rb11 rb12 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xrv20 rb12 0 0 rppd w=1e-6 l=11.5e-6 m=1 b=0
xcvref vref 0 cap_cmim w=90e-6 l=90e-6 m=1

* Gate and reset, one cycle a period
* The reset lasts 40 ns, the shortest that the logic gives between events.
vgate gate_src 0 pulse(0 {vdd} {start} 100p 100p 320n {period})
rgate gate_src int_gate 100
vrst rst_src 0 pulse({vdd} 0 {start} 100p 100p 400n {period})
rrst rst_src int_rst 100

* Energy copies, 2 % of the SiPM charge, arriving with the gate
* The first cycle carries no charge and gives the pedestal.
bener 0 iin i = q1/31n*(exp(-max(time-start-period,0)/38n)-exp(-max(time-start-period,0)/7n))
+ + q2/31n*(exp(-max(time-start-2*period,0)/38n)-exp(-max(time-start-2*period,0)/7n))
+ + q3/31n*(exp(-max(time-start-3*period,0)/38n)-exp(-max(time-start-3*period,0)/7n))
+ + q4/31n*(exp(-max(time-start-4*period,0)/38n)-exp(-max(time-start-4*period,0)/7n))
+ + q5/31n*(exp(-max(time-start-5*period,0)/38n)-exp(-max(time-start-5*period,0)/7n))
cener iin 0 0.3p

* Integrator with its OTA and the sampler load
xota vdd_ota 0 vref vg vint ib_ota ota
xint vdd 0 iin vref vg vint ib_aux int_gate int_rst integrator
csampler vint 0 1p

.control
set num_threads=1
save v(vint) v(vg) v(vref) v(iin) v(xint.dump) i(vsupply) i(vota_meter)
tran 0.2n 2.9u 0 0.5n

* Measure each cycle, the pedestal first
let charge = vector(6)
let charge[1] = 10
let charge[2] = 50
let charge[3] = 100
let charge[4] = 200
let charge[5] = 250
let step = vector(6)
let failed = 0
let cycle = 0
repeat 6
  let t_open = 200n + cycle*440n
  let t_before = t_open - 2n
  let t_hold_from = t_open + 380n
  let t_hold_to = t_open + 398n
  meas tran v_before find v(vint) at=$&t_before
  meas tran v_hold avg v(vint) from=$&t_hold_from to=$&t_hold_to
  if v_hold = v_hold
    let step[cycle] = v_before - v_hold
    let this_step = step[cycle]
  else
    let failed = failed + 1
  end
  echo "cycle $&cycle: step $&this_step V"
  let cycle = cycle + 1
end

* Fit the net steps against SiPM charge
let net = step - step[0]
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 1
repeat 5
  let sx = sx + charge[k]
  let sy = sy + net[k]
  let sxx = sxx + charge[k]*charge[k]
  let sxy = sxy + charge[k]*net[k]
  let k = k + 1
end
let slope = (5*sxy - sx*sy)/(5*sxx - sx*sx)
let offset = (sy - slope*sx)/5
let full_scale = slope*250 + offset
let worst = 0
let k = 1
repeat 5
  let deviation = abs(net[k] - slope*charge[k] - offset)
  if deviation > worst
    let worst = deviation
  end
  let k = k + 1
end
let inl = 100*worst/full_scale
let mv_per_pc = 1000*slope
let pedestal_mv = 1000*step[0]
let step_full = net[5]
let vint_min = v_before - step[5]

* Excursion of the summing node in the 250 pC gate
meas tran vg_rest find v(vg) at=2.398u
meas tran vg_peak max v(vg) from=2.4u to=2.72u
let excursion_mv = 1000*(vg_peak - vg_rest)

* Quiet supply current in the reset wait before the first gate
meas tran supply_a avg i(vsupply) from=100n to=190n
meas tran ota_a avg i(vota_meter) from=100n to=190n
let supply_ua = -1e6*supply_a
let ota_ua = 1e6*ota_a
meas tran vref_v avg v(vref) from=100n to=190n
meas tran dump_v avg v(xint.dump) from=100n to=190n
meas tran dump_peak max v(xint.dump) from=200n to=520n
let dump_offset_mv = 1000*(dump_v - vref_v)

echo "failed_meas = $&failed"
echo "mv_per_pc = $&mv_per_pc"
echo "inl_pct = $&inl"
echo "pedestal_mv = $&pedestal_mv"
echo "step_250pc_v = $&step_full"
echo "vint_250pc_v = $&vint_min"
echo "vg_excursion_mv = $&excursion_mv"
echo "supply_ua = $&supply_ua"
echo "ota_ua = $&ota_ua"
echo "vref_v = $&vref_v"
echo "dump_offset_mv = $&dump_offset_mv"
.endc
.end
