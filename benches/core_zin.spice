Input impedance of the drawn core at 1 MHz, worse of anode and cathode
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice

* Blocks around the core, from their schematics
.include build/xschem/bias.spice
.include build/xschem/trim_dac.spice
.include build/xschem/ota.spice
.include build/xschem/integrator.spice

* AC test currents with no DC part, and the pin capacitance, the SiPM removed
iac_a 0 anode dc 0 ac 1
iac_c 0 cathode dc 0 ac 0
cpa anode 0 1p
cpc cathode 0 1p

.control
save anode cathode

* Turn the threshold current on so the comparator sits decided, as in an armed channel.
* At its balance the AC operating point linearises the latch with a large gain, and the
* extracted 0.5 fF from its output to the cathode's common-gate node doubled that Zin.
alterparam thr=1
reset

* Drive the anode
ac lin 1 1meg 1meg
let anode_ohm = mag(v(anode))
print anode_ohm
set anode_value = "$&anode_ohm"

* Drive the cathode
alter @iac_a[acmag] = 0
alter @iac_c[acmag] = 1
ac lin 1 1meg 1meg
let cathode_ohm = mag(v(cathode))
print cathode_ohm

* Keep the worse input
let anode_again = $anode_value
let worst_ohm = (anode_again gt cathode_ohm) * anode_again + (anode_again le cathode_ohm) * cathode_ohm
print worst_ohm
.endc
.end
