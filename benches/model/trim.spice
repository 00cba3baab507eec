Hesper-Trim model runs: the start-up search on operating points
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice

* Test current at the pins, off, and a quiet SiPM
itest cathode anode dc 0
xsipm anode cathode sipm

.control
.include benches/common/trim_search.ctl
.endc
