Timing path: node poles, Zin at signal frequencies, from AC admittances
* Each node is driven in turn by a 1 A AC current; the admittance 1/v gives the
* node's conductance G and capacitance C at 100 MHz, and its pole G/(2 pi C).
* Quiet channel at code 32 with the threshold current on, so the comparator is
* off its balance point (see the design notes on Zin). Run from the project root
* with a corner header (models, .temp, .param vdd) in front, as signoff writes it.
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice
itest cathode anode dc 0
xsipm anode cathode sipm
i1 0 xdut.drain_a dc 0 ac 0
i2 0 xdut.drain_c dc 0 ac 0
i3 0 xdut.tim_a dc 0 ac 0
i4 0 xdut.tim_c dc 0 ac 0
i5 0 xdut.xcmp.pan dc 0 ac 0
i6 0 xdut.xcmp.s2 dc 0 ac 0
ia 0 anode dc 0 ac 0
ic 0 cathode dc 0 ac 0
.control
alterparam thr = 1
alterparam code = 32
reset
op
let ga = @n.xdut.xsplit.xmda.nsg13_lv_nmos[gm]
let gc = @n.xdut.xsplit.xmdc.nsg13_lv_pmos[gm]
print ga gc
alter @i1[acmag] = 1
ac lin 1 100meg 100meg
let y_drain_a = 1/v(xdut.drain_a)
let g_drain_a = real(y_drain_a)
let c_drain_a = imag(y_drain_a)/(2*pi*1e8)
let f_drain_a = g_drain_a/(2*pi*c_drain_a)/1e6
print g_drain_a c_drain_a f_drain_a
alter @i1[acmag] = 0
alter @i2[acmag] = 1
ac lin 1 100meg 100meg
let y_drain_c = 1/v(xdut.drain_c)
let g_drain_c = real(y_drain_c)
let c_drain_c = imag(y_drain_c)/(2*pi*1e8)
let f_drain_c = g_drain_c/(2*pi*c_drain_c)/1e6
print g_drain_c c_drain_c f_drain_c
alter @i2[acmag] = 0
alter @i3[acmag] = 1
ac lin 1 100meg 100meg
let y_tim_a = 1/v(xdut.tim_a)
let g_tim_a = real(y_tim_a)
let c_tim_a = imag(y_tim_a)/(2*pi*1e8)
let f_tim_a = g_tim_a/(2*pi*c_tim_a)/1e6
print g_tim_a c_tim_a f_tim_a
alter @i3[acmag] = 0
alter @i4[acmag] = 1
ac lin 1 100meg 100meg
let y_tim_c = 1/v(xdut.tim_c)
let g_tim_c = real(y_tim_c)
let c_tim_c = imag(y_tim_c)/(2*pi*1e8)
let f_tim_c = g_tim_c/(2*pi*c_tim_c)/1e6
print g_tim_c c_tim_c f_tim_c
alter @i4[acmag] = 0
alter @i5[acmag] = 1
ac lin 1 100meg 100meg
let y_pan = 1/v(xdut.xcmp.pan)
let g_pan = real(y_pan)
let c_pan = imag(y_pan)/(2*pi*1e8)
let f_pan = g_pan/(2*pi*c_pan)/1e6
print g_pan c_pan f_pan
alter @i5[acmag] = 0
alter @i6[acmag] = 1
ac lin 1 100meg 100meg
let y_s2 = 1/v(xdut.xcmp.s2)
let g_s2 = real(y_s2)
let c_s2 = imag(y_s2)/(2*pi*1e8)
let f_s2 = g_s2/(2*pi*c_s2)/1e6
print g_s2 c_s2 f_s2
alter @i6[acmag] = 0
* Zin of each pin at 1, 5.5 and 10 MHz
alter @ia[acmag] = 1
ac lin 3 1meg 10meg
let za = mag(v(anode))
print za
alter @ia[acmag] = 0
alter @ic[acmag] = 1
ac lin 3 1meg 10meg
let zc = mag(v(cathode))
print zc
alter @ic[acmag] = 0
.endc
