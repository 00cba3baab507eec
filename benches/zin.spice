Input impedance of the anode and cathode pins at 1 MHz
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice

* AC test currents with no DC part, and the pin capacitance, the SiPM removed
iac_a 0 anode dc 0 ac 1
iac_c 0 cathode dc 0 ac 0
cpa anode 0 1p
cpc cathode 0 1p

.control
save anode cathode

* Set the threshold current on, as after calibration. At code 32 with it off
* the comparator can sit at its balance point, where its logic's supply
* current follows the input and moves vdd through the supply resistance.
alter vthr dc = 1

* Drive the anode
ac lin 1 1meg 1meg
let anode_ohm = mag(v(anode))
print anode_ohm

* Drive the cathode
alter @iac_a[acmag] = 0
alter @iac_c[acmag] = 1
ac lin 1 1meg 1meg
let cathode_ohm = mag(v(cathode))
print cathode_ohm

* Sweep both pins from 1 to 100 MHz for the datasheet
ac dec 10 1meg 100meg
let cathode_sweep = mag(v(cathode))
alter @iac_c[acmag] = 0
alter @iac_a[acmag] = 1
ac dec 10 1meg 100meg
let anode_sweep = mag(v(anode))
set wr_singlescale
set wr_vecnames
wrdata zin_sweep.txt anode_sweep ac3.cathode_sweep
.endc
.end
