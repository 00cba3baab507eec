Hesper-Trim single-photoelectron SNR at the comparator input
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice
.param qpe=0

* Differential test current as the noise input, and the SiPM
itest cathode anode dc 0 ac 1
xsipm anode cathode sipm q1={qpe} t1=20n

.control
* Noise at the comparator input, quiet channel at code 32, threshold current on
alterparam thr = 1
reset
destroy all
noise v(xdut.tim_c, xdut.tim_a) itest dec 20 1k 10g 1
let noise_rms = noise2.onoise_total
set noise_rms = "$&noise_rms"

* Noise split by where it enters, from the per-device totals of .noise.
* The lists are the devices of each cell's netlist (generated from build/xschem);
* a device missing from a list is skipped by its let, so noise_parts_uv falls below noise_uv.
setplot noise2
* input stage: bias sources, common gates, boosters, subtraction sources
let n_input = 0
let n_input = n_input + "onoise_total_n.xdut.xinput.xmia1.nsg13_lv_pmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmia2.nsg13_lv_pmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmia3.nsg13_lv_pmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmia4.nsg13_lv_pmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmsa1.nsg13_lv_nmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmsa2.nsg13_lv_nmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmsa3.nsg13_lv_nmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmsa4.nsg13_lv_nmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmca.nsg13_lv_pmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmba.nsg13_lv_pmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmla.nsg13_lv_nmos "^2
let n_input = n_input + onoise_total_r.xdut.xinput.xcca.r1^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmic1.nsg13_lv_nmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmic2.nsg13_lv_nmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmic3.nsg13_lv_nmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmic4.nsg13_lv_nmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmsc1.nsg13_lv_pmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmsc2.nsg13_lv_pmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmsc3.nsg13_lv_pmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmsc4.nsg13_lv_pmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmcc.nsg13_lv_nmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmbc.nsg13_lv_nmos "^2
let n_input = n_input + "onoise_total_n.xdut.xinput.xmlc.nsg13_lv_pmos "^2
let n_input = n_input + onoise_total_r.xdut.xinput.xccc.r1^2
* splitter: mirrors, cascodes, cancel sources, energy copies
let n_splitter = 0
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmda.nsg13_lv_nmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmta.nsg13_lv_nmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmkta.nsg13_lv_nmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmea.nsg13_lv_nmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmkea.nsg13_lv_nmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmfa.nsg13_lv_pmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmga.nsg13_lv_pmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmxa.nsg13_lv_pmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmxka.nsg13_lv_pmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmya.nsg13_lv_nmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmdc.nsg13_lv_pmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmtc.nsg13_lv_pmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmktc.nsg13_lv_pmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmec.nsg13_lv_pmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmkec.nsg13_lv_pmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmxc.nsg13_lv_nmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmxkc.nsg13_lv_nmos "^2
let n_splitter = n_splitter + "onoise_total_n.xdut.xsplit.xmyc.nsg13_lv_nmos "^2
* bias: reference, gate filters, cascode levels, V_ref divider
let n_bias = 0
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmn0.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmn1.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmp1.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmp2.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmn2.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpcmp.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpdac.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpota.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpaux.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmps1.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmps2.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmns2l.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmns1.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmns2.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmps2l.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmns3.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmns4.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmps4l.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmps3.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmps4.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmns4l.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmnsa.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpka.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpra1.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpca1.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpkca.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmnka.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmnra1.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpsc1.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmnkc.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmnrc1.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmncc1.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmnkcc.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpkc.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmprc1.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrfpa.nr1 "^2
let n_bias = n_bias + onoise_total_r.xdut.xbias.xcfpa.r1^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrfna.nr1 "^2
let n_bias = n_bias + onoise_total_r.xdut.xbias.xcfna.r1^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrfnc.nr1 "^2
let n_bias = n_bias + onoise_total_r.xdut.xbias.xcfnc.r1^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrfpc.nr1 "^2
let n_bias = n_bias + onoise_total_r.xdut.xbias.xcfpc.r1^2
let n_bias = n_bias + onoise_total_r.xdut.xbias.xcvr.r1^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv1.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv2.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv3.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv4.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv5.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv6.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv7.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv8.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv9.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv10.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv11.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv12.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv13.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv14.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv15.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv16.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv17.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv18.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv19.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xrv20.nr1 "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpra2.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpra3.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpra4.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpca2.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpca3.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpca4.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmnra2.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmnra3.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmnra4.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmnra5.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpsc2.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpsc3.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmpsc4.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmnrc2.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmnrc3.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmnrc4.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmnrc5.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmncc2.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmncc3.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmncc4.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmncc5.nsg13_lv_nmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmprc2.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmprc3.nsg13_lv_pmos "^2
let n_bias = n_bias + "onoise_total_n.xdut.xbias.xmprc4.nsg13_lv_pmos "^2
* comparator: loads, reference divider, preamplifier and second stage
let n_comparator = 0
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xrreft.nr1 "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xrrefb.nr1 "^2
let n_comparator = n_comparator + onoise_total_r.xdut.xcmp.xcref.r1^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xrloadp.nr1 "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xrloadn.nr1 "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmbias.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmtail1.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmtail2.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xminp.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xminn.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xrpan.nr1 "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xrpap.nr1 "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xms2p.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xms2n.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xms2d.nsg13_lv_pmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xms2o.nsg13_lv_pmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmprst1.nsg13_lv_pmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmnrst1.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmprst2.nsg13_lv_pmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmnrst2.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmphen.nsg13_lv_pmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmnhen.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmnor1a.nsg13_lv_pmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmnor1b.nsg13_lv_pmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmnor1c.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmnor1d.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmpfire.nsg13_lv_pmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmnfire.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmptrig.nsg13_lv_pmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmntrig.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmnor2a.nsg13_lv_pmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmnor2b.nsg13_lv_pmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmnor2c.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmnor2d.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmphoff.nsg13_lv_pmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmnhoff.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmhys.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmhyson.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmhysdump.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmhysdummy.nsg13_lv_nmos "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xrbias.nr1 "^2
let n_comparator = n_comparator + "onoise_total_n.xdut.xcmp.xmclamp.nsg13_lv_nmos "^2
* trim DAC and threshold current
let n_dac = 0
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmref.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu0_0.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu1_0.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu1_1.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu2_0.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu2_1.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu2_2.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu2_3.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu3_0.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu3_1.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu3_2.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu3_3.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu3_4.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu3_5.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu3_6.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu3_7.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu4_0.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu4_1.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu4_2.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu4_3.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu4_4.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu4_5.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu4_6.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu4_7.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu4_8.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu4_9.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu4_10.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu4_11.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu4_12.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu4_13.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu4_14.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu4_15.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_0.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_1.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_2.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_3.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_4.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_5.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_6.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_7.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_8.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_9.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_10.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_11.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_12.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_13.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_14.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_15.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_16.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_17.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_18.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_19.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_20.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_21.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_22.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_23.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_24.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_25.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_26.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_27.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_28.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_29.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_30.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmu5_31.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmux.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmt_0.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmt_1.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmt_2.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmt_3.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmt_4.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmt_5.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmt_6.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmt_7.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmsn0.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmsp0.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmsn1.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmsp1.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmsn2.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmsp2.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmsn3.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmsp3.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmsn4.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmsp4.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmsn5.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmsp5.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmsthr.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmsdump.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmpb0a.nsg13_lv_pmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmnb0a.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmpb0b.nsg13_lv_pmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmnb0b.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmpb1a.nsg13_lv_pmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmnb1a.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmpb1b.nsg13_lv_pmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmnb1b.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmpb2a.nsg13_lv_pmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmnb2a.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmpb2b.nsg13_lv_pmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmnb2b.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmpb3a.nsg13_lv_pmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmnb3a.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmpb3b.nsg13_lv_pmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmnb3b.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmpb4a.nsg13_lv_pmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmnb4a.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmpb4b.nsg13_lv_pmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmnb4b.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmpb5a.nsg13_lv_pmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmnb5a.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmpb5b.nsg13_lv_pmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmnb5b.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmpthra.nsg13_lv_pmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmnthra.nsg13_lv_nmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmpthrb.nsg13_lv_pmos "^2
let n_dac = n_dac + "onoise_total_n.xdut.xdac.xmnthrb.nsg13_lv_nmos "^2
* SiPM series and bias resistors
let n_sipm = 0
let n_sipm = n_sipm + onoise_total_r.xsipm.rsk^2
let n_sipm = n_sipm + onoise_total_r.xsipm.rsa^2
let n_sipm = n_sipm + onoise_total_r.xsipm.rbk^2
let n_sipm = n_sipm + onoise_total_r.xsipm.rba^2
let n_sipm = n_sipm + onoise_total_r.xsipm.rrail^2
* energy path and the bench's supply, reference and driver resistors
let n_rest = 0
let n_rest = n_rest + "onoise_total_n.xdut.xota.xm0.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmt.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xm1.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xm2.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmpa.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmpb.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmca.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmcb.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmna.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmnb.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmma.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmmb.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmo.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmpo.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xrz.nr1 "^2
let n_rest = n_rest + onoise_total_r.xdut.xota.xcc.r1^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmb1.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmbp.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmb2.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmbpc.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmb3.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xota.xmbnc.nsg13_lv_nmos "^2
let n_rest = n_rest + onoise_total_r.xdut.xota.xcbpc.r1^2
let n_rest = n_rest + onoise_total_r.xdut.xota.xcbnc.r1^2
let n_rest = n_rest + onoise_total_r.xdut.xota.xcbp.r1^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xm0.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmls.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmlb.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmbr.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmpr.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmpd.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmfd.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmgn.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmgp.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmdn.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmdp.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmrn.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmrp.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmi1n.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmi1p.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmi2n.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmi2p.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmi3n.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmi3p.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmi4n.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmi4p.nsg13_lv_pmos "^2
let n_rest = n_rest + onoise_total_r.xdut.xint.xcf.r1^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmsa.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmsb.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmst.nsg13_lv_nmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmspa.nsg13_lv_pmos "^2
let n_rest = n_rest + "onoise_total_n.xdut.xint.xmspb.nsg13_lv_pmos "^2
let n_rest = n_rest + onoise_total_r.xdut.xint.xcs.r1^2
let n_rest = n_rest + onoise_total_rsup^2
let n_rest = n_rest + onoise_total_rref^2
let n_rest = n_rest + onoise_total_rhalf1^2
let n_rest = n_rest + onoise_total_rhalf2^2
let n_rest = n_rest + onoise_total_r5^2
let n_rest = n_rest + onoise_total_r4^2
let n_rest = n_rest + onoise_total_r3^2
let n_rest = n_rest + onoise_total_r2^2
let n_rest = n_rest + onoise_total_r1^2
let n_rest = n_rest + onoise_total_r0^2
let n_rest = n_rest + onoise_total_rthr^2
let n_rest = n_rest + onoise_total_rhyst^2
let n_rest = n_rest + onoise_total_rrst^2
let n_rest = n_rest + onoise_total_rgate^2
let n_rest = n_rest + onoise_total_rintrst^2
let noise_input_uv = sqrt(n_input) * 1e6
let noise_splitter_uv = sqrt(n_splitter) * 1e6
let noise_bias_uv = sqrt(n_bias) * 1e6
let noise_comparator_uv = sqrt(n_comparator) * 1e6
let noise_dac_uv = sqrt(n_dac) * 1e6
let noise_sipm_uv = sqrt(n_sipm) * 1e6
let noise_rest_uv = sqrt(n_rest) * 1e6
* Root sum of squares of the parts. The per-device totals add each device's
* sources as if they were independent, and this sum came out 0.4 to 4 % above
* noise_uv in the runs so far
let noise_parts_uv = sqrt(n_input + n_splitter + n_bias + n_comparator + n_dac + n_sipm + n_rest) * 1e6
print noise_input_uv noise_splitter_uv noise_bias_uv noise_comparator_uv noise_dac_uv noise_sipm_uv noise_rest_uv noise_parts_uv

* Peak of one photoelectron and the slope at half of it
alterparam qpe = 160f
reset
destroy all
tran 50p 150n
let vload = v(xdut.tim_c) - v(xdut.tim_a)
meas tran vbase find vload at=19n
meas tran vtop max vload from=20n to=150n
let vpe = vtop - vbase
let level = vbase + 0.5 * vpe
set level = "$&level"
meas tran tcross when vload=$level rise=1
let slope = deriv(vload)
meas tran slope_at find slope at=tcross
let snr_db = 20 * log10(vpe / $noise_rms)
let noise_uv = $noise_rms * 1e6
let vpe_mv = vpe * 1e3
let jitter_ps = $noise_rms / slope_at * 1e12
print snr_db noise_uv vpe_mv jitter_ps
.endc
