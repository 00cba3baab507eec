Hesper-Trim front-end headroom
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice
.param qpe=0

xsipm anode cathode sipm q1={qpe} t1=20n

* Replica of one front-end device at the voltages of its terminals. Each
* replica is a nominal device (mm_ok=0) driven by sensing sources, so it reads
* V_dsat and current from node voltages alone, which still works when the
* front end is an extracted cell whose devices are renumbered.
.subckt replica_n d g s b w=1u l=1u ng=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xm dr gr sr br sg13_lv_nmos w={w} l={l} ng={ng} mm_ok=0
.ends replica_n

.subckt replica_p d g s b w=1u l=1u ng=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xm dr gr sr br sg13_lv_pmos w={w} l={l} ng={ng} mm_ok=0
.ends replica_p

* Input stage, one replica for each group of devices on the same nodes
xinput_xmia anode xdut.gate_pa vdd vdd replica_p w=400u l=2u ng=40
xinput_xmsa xdut.xcore.drain_a xdut.gate_na 0 0 replica_n w=300u l=4u ng=10
xinput_xmca xdut.xcore.drain_a xdut.xcore.xinput_cg_a anode anode replica_p w=2400u l=0.2u ng=240
xinput_xmba xdut.xcore.xinput_cg_a anode vdd vdd replica_p w=60u l=0.5u ng=12
xinput_xmla xdut.xcore.xinput_cg_a xdut.gate_na 0 0 replica_n w=42.3u l=4u ng=6
xinput_xmic cathode xdut.gate_nc 0 0 replica_n w=200u l=4u ng=10
xinput_xmsc xdut.xcore.drain_c xdut.gate_pc vdd vdd replica_p w=400u l=2u ng=40
xinput_xmcc xdut.xcore.drain_c xdut.xcore.xinput_cg_c cathode 0 replica_n w=1200u l=0.2u ng=120
xinput_xmbc xdut.xcore.xinput_cg_c cathode 0 0 replica_n w=24u l=0.5u ng=6
xinput_xmlc xdut.xcore.xinput_cg_c xdut.gate_pc vdd vdd replica_p w=56.46u l=2u ng=6

* Splitter, the mirror diodes only for their current
xsplit_xmda xdut.xcore.drain_a xdut.xcore.drain_a 0 0 replica_n w=100u l=0.25u ng=100
xsplit_xmta xdut.xcore.xsplit_ta xdut.xcore.drain_a 0 0 replica_n w=100u l=0.25u ng=100
xsplit_xmkta xdut.tim_a xdut.vk_na xdut.xcore.xsplit_ta 0 replica_n w=40u l=0.25u ng=8
xsplit_xmea xdut.xcore.xsplit_ea xdut.xcore.drain_a 0 0 replica_n w=1u l=0.25u ng=1
xsplit_xmkea xdut.xcore.xsplit_fa xdut.vk_na xdut.xcore.xsplit_ea 0 replica_n w=16u l=0.25u ng=4
xsplit_xmga xdut.ener xdut.xcore.xsplit_fa vdd vdd replica_p w=40u l=1u ng=8
xsplit_xmxa xdut.xcore.xsplit_xta xdut.gate_pa vdd vdd replica_p w=88.89u l=2u ng=9
xsplit_xmxka xdut.tim_a xdut.vk_pa xdut.xcore.xsplit_xta vdd replica_p w=100u l=0.25u ng=10
xsplit_xmya xdut.ener xdut.gate_na 0 0 replica_n w=3u l=12.17u ng=1
xsplit_xmdc xdut.xcore.drain_c xdut.xcore.drain_c vdd vdd replica_p w=250u l=0.25u ng=100
xsplit_xmtc xdut.xcore.xsplit_tc xdut.xcore.drain_c vdd vdd replica_p w=250u l=0.25u ng=100
xsplit_xmktc xdut.tim_c xdut.vk_pc xdut.xcore.xsplit_tc vdd replica_p w=100u l=0.25u ng=10
xsplit_xmec xdut.ener xdut.xcore.drain_c vdd vdd replica_p w=2.5u l=0.25u ng=1
xsplit_xmxc xdut.xcore.xsplit_xtc xdut.gate_nc 0 0 replica_n w=44.44u l=4u ng=2
xsplit_xmxkc xdut.tim_c xdut.vk_nc xdut.xcore.xsplit_xtc 0 replica_n w=40u l=0.25u ng=8
xsplit_xmyc xdut.ener xdut.gate_nc 0 0 replica_n w=2u l=12.9u ng=1

* Reference branches of the mA sources
xbias_xmnsa xdut.xbias.bias_pa iref_pin 0 0 replica_n w=138u l=2u ng=14
xbias_xmpka xdut.xbias.bias_pa xdut.vk_pa xdut.xbias.ypa vdd replica_p w=450u l=0.25u ng=45
xbias_xmpra xdut.xbias.ypa xdut.xbias.bias_pa vdd vdd replica_p w=100u l=2u ng=10
xbias_xmpca xdut.xbias.yca xdut.xbias.bias_pa vdd vdd replica_p w=92.88u l=2u ng=10
xbias_xmpkca xdut.xbias.bias_na xdut.vk_pa xdut.xbias.yca vdd replica_p w=425u l=0.25u ng=45
xbias_xmnka xdut.xbias.bias_na xdut.vk_na xdut.xbias.xna 0 replica_n w=170u l=0.25u ng=34
xbias_xmnra xdut.xbias.xna xdut.xbias.bias_na 0 0 replica_n w=60u l=4u ng=2
xbias_xmpsc xdut.xbias.bias_nc xdut.xbias.bias_p10 vdd vdd replica_p w=104.25u l=2u ng=11
xbias_xmnkc xdut.xbias.bias_nc xdut.vk_nc xdut.xbias.xnc 0 replica_n w=180u l=0.25u ng=36
xbias_xmnrc xdut.xbias.xnc xdut.xbias.bias_nc 0 0 replica_n w=40u l=4u ng=2
xbias_xmncc xdut.xbias.xcc xdut.xbias.bias_nc 0 0 replica_n w=38.0u l=4u ng=2
xbias_xmnkcc xdut.xbias.bias_pc xdut.vk_nc xdut.xbias.xcc 0 replica_n w=170u l=0.25u ng=34
xbias_xmpkc xdut.xbias.bias_pc xdut.vk_pc xdut.xbias.ypc vdd replica_p w=425u l=0.25u ng=45
xbias_xmprc xdut.xbias.ypc xdut.xbias.bias_pc vdd vdd replica_p w=100u l=2u ng=10

* Device with the kit's own mismatch draw, nonzero only in a mismatch sample
xdraw draw draw 0 0 sg13_lv_nmos w=1u l=1u ng=1
idraw 0 draw dc 1u

.control
* Device groups judged in both states
set judged_n = ( xinput_xmsa xinput_xmla xinput_xmic xinput_xmcc xinput_xmbc )
set judged_n = ( $judged_n xsplit_xmea xsplit_xmkea xsplit_xmya xsplit_xmxc xsplit_xmxkc xsplit_xmyc )
set judged_n = ( $judged_n xbias_xmnsa xbias_xmnka xbias_xmnra xbias_xmnkc xbias_xmnrc )
set judged_n = ( $judged_n xbias_xmncc xbias_xmnkcc )
set judged_p = ( xinput_xmia xinput_xmca xinput_xmba xinput_xmsc xinput_xmlc )
set judged_p = ( $judged_p xsplit_xmga xsplit_xmxa xsplit_xmxka xsplit_xmec )
set judged_p = ( $judged_p xbias_xmpka xbias_xmpra xbias_xmpca xbias_xmpkca xbias_xmpsc )
set judged_p = ( $judged_p xbias_xmpkc xbias_xmprc )

* The timing copies are judged only with the input quiet, because a large
* pulse drives the loads to the rails by design and takes them out of
* saturation there
set timing_n = ( xsplit_xmta xsplit_xmkta )
set timing_p = ( xsplit_xmtc xsplit_xmktc )

* Branch currents: common gates and mirror diodes
set branch_n = ( xinput_xmcc xsplit_xmda )
set branch_p = ( xinput_xmca xsplit_xmdc )

* Input quiet at mid code, as the start-up search begins. A trim search
* would cost six more operating points a sample; note that the trimmed code
* moves each load by about 17 mV per sigma_u of offset.
op

* Least V_DS - V_dsat with the input quiet
let least = 1
set worst = none
foreach dev $judged_n $timing_n
  let margin = @n.{$dev}.xm.nsg13_lv_nmos[sdint] * @n.{$dev}.xm.nsg13_lv_nmos[vds] - @n.{$dev}.xm.nsg13_lv_nmos[vdss]
  let margin_mv = margin * 1000
  echo "quiet $dev $&margin_mv mV"
  if margin lt least
    let least = margin
    set worst = $dev
  end
end
foreach dev $judged_p $timing_p
  let margin = @n.{$dev}.xm.nsg13_lv_pmos[sdint] * @n.{$dev}.xm.nsg13_lv_pmos[vds] - @n.{$dev}.xm.nsg13_lv_pmos[vdss]
  let margin_mv = margin * 1000
  echo "quiet $dev $&margin_mv mV"
  if margin lt least
    let least = margin
    set worst = $dev
  end
end
let headroom_quiet_mv = least * 1000
echo "quiet worst device $worst"
print headroom_quiet_mv
let tim_a = v(xdut.tim_a)
let tim_c = v(xdut.tim_c)
print tim_a tim_c

* Pulse on nominal devices only: the extra device has a mismatch draw of zero
let draw = @n.xdraw.nsg13_lv_nmos[delvto]
set draw = "$&draw"
if abs($draw) gt 0
  echo "mismatch sample, no pulse run"
  quit
end

* 250 pC armed at mid code, keeping every probe over time
set probes = ( )
foreach dev $judged_n $timing_n xsplit_xmda
  set probes = ( $probes @n.{$dev}.xm.nsg13_lv_nmos[vds] @n.{$dev}.xm.nsg13_lv_nmos[vdss] )
  set probes = ( $probes @n.{$dev}.xm.nsg13_lv_nmos[sdint] @n.{$dev}.xm.nsg13_lv_nmos[ids] )
end
foreach dev $judged_p $timing_p xsplit_xmdc
  set probes = ( $probes @n.{$dev}.xm.nsg13_lv_pmos[vds] @n.{$dev}.xm.nsg13_lv_pmos[vdss] )
  set probes = ( $probes @n.{$dev}.xm.nsg13_lv_pmos[sdint] @n.{$dev}.xm.nsg13_lv_pmos[ids] )
end
alterparam thr = 1
alterparam hyst = 1
alterparam qpe = 250p
reset
destroy all
save $probes i(v.xsipm.vpe)
* Gear integration: with the trapezoidal rule this run stopped 3 ps after its
* start with "timestep too small" at ss_cold on one extraction of the core,
* whose elements Magic had written in another order, and on 1 of 16 random
* orders of the core's element lines; with gear none of them stopped, and the
* figures agree with the trapezoidal ones to 0.01 mV and 0.01 uA
option method=gear
tran 0.1n 80n 0 0.1n

* A run that stopped before its end prints no pulse figure
let tend = time[length(time) - 1]
if tend lt 79.9e-9
  echo "error: the pulse run stopped at $&tend s, before 80 ns"
  quit
end

* Least V_DS - V_dsat over the run, which holds the pulse peak
let least = 1
set worst = none
foreach dev $judged_n
  let margin = @n.{$dev}.xm.nsg13_lv_nmos[sdint] * @n.{$dev}.xm.nsg13_lv_nmos[vds] - @n.{$dev}.xm.nsg13_lv_nmos[vdss]
  let margin_mv = vecmin(margin) * 1000
  echo "pulse $dev $&margin_mv mV"
  if vecmin(margin) lt least
    let least = vecmin(margin)
    set worst = $dev
  end
end
foreach dev $judged_p
  let margin = @n.{$dev}.xm.nsg13_lv_pmos[sdint] * @n.{$dev}.xm.nsg13_lv_pmos[vds] - @n.{$dev}.xm.nsg13_lv_pmos[vdss]
  let margin_mv = vecmin(margin) * 1000
  echo "pulse $dev $&margin_mv mV"
  if vecmin(margin) lt least
    let least = vecmin(margin)
    set worst = $dev
  end
end
let headroom_pulse_mv = least * 1000
echo "pulse worst device $worst"
print headroom_pulse_mv

* Timing copies, printed beside the row
foreach dev $timing_n
  let margin = @n.{$dev}.xm.nsg13_lv_nmos[sdint] * @n.{$dev}.xm.nsg13_lv_nmos[vds] - @n.{$dev}.xm.nsg13_lv_nmos[vdss]
  let margin_mv = vecmin(margin) * 1000
  echo "pulse timing copy $dev $&margin_mv mV"
end
foreach dev $timing_p
  let margin = @n.{$dev}.xm.nsg13_lv_pmos[sdint] * @n.{$dev}.xm.nsg13_lv_pmos[vds] - @n.{$dev}.xm.nsg13_lv_pmos[vdss]
  let margin_mv = vecmin(margin) * 1000
  echo "pulse timing copy $dev $&margin_mv mV"
end

* Least current of the branches over the run
let least = 1
set worst = none
foreach dev $branch_n
  let current = vecmin(@n.{$dev}.xm.nsg13_lv_nmos[ids])
  if current lt least
    let least = current
    set worst = $dev
  end
end
foreach dev $branch_p
  let current = vecmin(@n.{$dev}.xm.nsg13_lv_pmos[ids])
  if current lt least
    let least = current
    set worst = $dev
  end
end
let least_branch_ua = least * 1e6
echo "least branch current in $worst"
print least_branch_ua
let photo_peak_ma = vecmax(abs(i(v.xsipm.vpe))) * 1000
print photo_peak_ma
.endc
