Gated integrator, pedestal from gate to gate and reset recovery

* Gate timing
* The fourth gate carries a 250 pC event, and the fifth opens after the
* shortest reset the logic allows (40 ns).
.param g1=400n g2=1000n g3=1600n g4=2200n g5=2640n g6=3240n
.param gate_len=320n hold_len=80n edge=100p
.param charge=5p idc=0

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

* Gate and reset as the logic drives them
* int_rst is held high while armed and falls exactly as int_gate rises.
vgate gate_src 0 pwl(0 0
+ {g1} 0 {g1+edge} {vdd} {g1+gate_len} {vdd} {g1+gate_len+edge} 0
+ {g2} 0 {g2+edge} {vdd} {g2+gate_len} {vdd} {g2+gate_len+edge} 0
+ {g3} 0 {g3+edge} {vdd} {g3+gate_len} {vdd} {g3+gate_len+edge} 0
+ {g4} 0 {g4+edge} {vdd} {g4+gate_len} {vdd} {g4+gate_len+edge} 0
+ {g5} 0 {g5+edge} {vdd} {g5+gate_len} {vdd} {g5+gate_len+edge} 0
+ {g6} 0 {g6+edge} {vdd} {g6+gate_len} {vdd} {g6+gate_len+edge} 0)
rgate gate_src int_gate 500
vrst rst_src 0 pwl(0 {vdd}
+ {g1} {vdd} {g1+edge} 0 {g1+gate_len+hold_len} 0 {g1+gate_len+hold_len+edge} {vdd}
+ {g2} {vdd} {g2+edge} 0 {g2+gate_len+hold_len} 0 {g2+gate_len+hold_len+edge} {vdd}
+ {g3} {vdd} {g3+edge} 0 {g3+gate_len+hold_len} 0 {g3+gate_len+hold_len+edge} {vdd}
+ {g4} {vdd} {g4+edge} 0 {g4+gate_len+hold_len} 0 {g4+gate_len+hold_len+edge} {vdd}
+ {g5} {vdd} {g5+edge} 0 {g5+gate_len+hold_len} 0 {g5+gate_len+hold_len+edge} {vdd}
+ {g6} {vdd} {g6+edge} 0 {g6+gate_len+hold_len} 0 {g6+gate_len+hold_len+edge} {vdd})
rrst rst_src int_rst 500
cgate int_gate 0 5f
crst int_rst 0 5f

* Energy copy of a 250 pC event behind the 25 ns input pole
* The SiPM shape drives an RC of 25 ns whose voltage sets the current into iin.
bshape 0 shape i = charge/31n*(exp(-max(time-g4-3n,0)/38n)-exp(-max(time-g4-3n,0)/7n))
rshape shape 0 1k
cshape shape 0 25p
gener 0 iin shape 0 1m
iquiet 0 iin dc {idc}
cener iin 0 0.3p

* Integrator with its OTA and the sampler load
xota vdd_ota 0 vref vg vint ib_ota ota
xint vdd 0 iin vref vg vint ib_aux int_gate int_rst integrator
csampler vint 0 1p

.control
set num_threads=1
save v(vint) v(vg) v(vref) v(iin) v(xint.dump) i(vsupply) i(vota_meter)

let opens = vector(6)
let opens[0] = 400n
let opens[1] = 1000n
let opens[2] = 1600n
let opens[3] = 2200n
let opens[4] = 2640n
let opens[5] = 3240n
let failed = 0
let run = 0

* Run quiet, then with 100 nA into iin
repeat 2
  if run = 1
    alterparam idc=100n
    reset
  end
  echo "run $&run: transient"
  tran 0.2n 3.8u 0 0.5n

  * Pedestal and drift of each gate, the event gate excluded
  let pedestal = vector(6)
  let drift = vector(6)
  let gate = 0
  repeat 6
    let t_before = opens[gate] - 2n
    let t_after = opens[gate] + 360n
    let t_early = opens[gate] + 50n
    let t_late = opens[gate] + 310n
    meas tran v_before find v(vint) at=$&t_before
    meas tran v_after find v(vint) at=$&t_after
    meas tran v_early find v(vint) at=$&t_early
    meas tran v_late find v(vint) at=$&t_late
    if v_after = v_after
      let pedestal[gate] = 1000*(v_after - v_before)
      let drift[gate] = 1000*(v_late - v_early)*10n/260n
    else
      let failed = failed + 1
    end
    let this_pedestal = pedestal[gate]
    let this_drift = drift[gate]
    echo "run $&run gate $&gate: pedestal $&this_pedestal mV, drift $&this_drift mV per 10 ns"
    let gate = gate + 1
  end
  let quiet_gates = vector(5)
  let quiet_gates[0] = pedestal[0]
  let quiet_gates[1] = pedestal[1]
  let quiet_gates[2] = pedestal[2]
  let quiet_gates[3] = pedestal[4]
  let quiet_gates[4] = pedestal[5]
  let spread = maximum(quiet_gates) - minimum(quiet_gates)

  * Recovery after the event, against the settled reset level
  let t_reset = opens[3] + 400n
  let t_back = t_reset + 40n
  let t_settled = opens[5] - 2n
  meas tran v_back find v(vint) at=$&t_back
  meas tran v_settled find v(vint) at=$&t_settled
  meas tran v_event_before find v(vint) at=2198n
  meas tran v_event_hold find v(vint) at=2560n
  let residue = 1000*(v_back - v_settled)
  let event_step = 1000*(v_event_hold - v_event_before)

  let p1 = pedestal[0]
  let p2 = pedestal[1]
  let p3 = pedestal[2]
  let p5 = pedestal[4]
  let p6 = pedestal[5]
  let d1 = drift[0]
  if run = 0
    echo "pedestal_g1_mv = $&p1"
    echo "pedestal_g2_mv = $&p2"
    echo "pedestal_g3_mv = $&p3"
    echo "pedestal_after_event_mv = $&p5"
    echo "pedestal_g6_mv = $&p6"
    echo "pedestal_spread_mv = $&spread"
    echo "drift_per_10ns_mv = $&d1"
    echo "reset_residue_mv = $&residue"
    echo "step_250pc_mv = $&event_step"
  else
    echo "pedestal_100na_g1_mv = $&p1"
    echo "pedestal_100na_g2_mv = $&p2"
    echo "pedestal_100na_g3_mv = $&p3"
    echo "pedestal_100na_after_event_mv = $&p5"
    echo "pedestal_100na_g6_mv = $&p6"
    echo "pedestal_100na_spread_mv = $&spread"
    echo "drift_100na_per_10ns_mv = $&d1"
    echo "reset_residue_100na_mv = $&residue"
  end

  * Summing node, dump and supply, quiet run only
  if run = 0
    meas tran vg_rest find v(vg) at=2198n
    meas tran vg_peak max v(vg) from=2200n to=2520n
    let excursion = 1000*(vg_peak - vg_rest)
    meas tran vref_v avg v(vref) from=300n to=390n
    meas tran dump_v avg v(xint.dump) from=300n to=390n
    let dump_offset = 1000*(dump_v - vref_v)
    meas tran supply_a avg i(vsupply) from=300n to=390n
    meas tran ota_a avg i(vota_meter) from=300n to=390n
    let supply_ua = -1e6*supply_a
    let ota_ua = 1e6*ota_a
    echo "vg_excursion_mv = $&excursion"
    echo "dump_offset_mv = $&dump_offset"
    echo "vref_v = $&vref_v"
    echo "supply_ua = $&supply_ua"
    echo "ota_ua = $&ota_ua"
  end
  let run = run + 1
end
echo "failed_meas = $&failed"
.endc
.end
