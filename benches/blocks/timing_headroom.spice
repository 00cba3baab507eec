Timing path: systematic residue and headroom of the front end
* Residue: load difference tim_c - tim_a at the quiet operating point, code 32,
* threshold current off, divided by V_pe (peak of one photoelectron) -> resid_pe.
* Headroom: V_DS - V_dsat (PSP vdss) of each mA source, common gate, mirror and
* cascode, quiet (q_*) and at its least over a 250 pC pulse (w_*), in volts.
* Run from the project root with a corner header in front, as signoff writes it.
.include benches/sipm.spice
.include spice/hesper_trim.spice
.include benches/common/channel_bench.spice
.param qpe=0
itest cathode anode dc 0
xsipm anode cathode sipm q1={qpe} t1=20n
.control
* systematic residue: code 32, threshold off
alterparam code = 32
alterparam thr = 0
reset
op
let vq = v(xdut.tim_c) - v(xdut.tim_a)
set vq = "$&vq"
alterparam qpe = 160f
reset
destroy all
tran 0.1n 80n 0 0.1n
let vload = v(xdut.tim_c) - v(xdut.tim_a)
meas tran vbase find vload at=19n
meas tran vtop max vload from=20n to=80n
let vpe = vtop - vbase
let resid_pe = $vq / vpe
let vq_mv = $vq * 1e3
let vpe_mv = vpe * 1e3
print vq_mv vpe_mv resid_pe
* headroom: quiet and 250 pC, threshold on, code 32
alterparam thr = 1
alterparam qpe = 250p
reset
destroy all
save @n.xdut.xinput.xmia1.nsg13_lv_pmos[vds] @n.xdut.xinput.xmia1.nsg13_lv_pmos[vdss]
save @n.xdut.xinput.xmsa1.nsg13_lv_nmos[vds] @n.xdut.xinput.xmsa1.nsg13_lv_nmos[vdss]
save @n.xdut.xinput.xmca.nsg13_lv_pmos[vds] @n.xdut.xinput.xmca.nsg13_lv_pmos[vdss]
save @n.xdut.xinput.xmla.nsg13_lv_nmos[vds] @n.xdut.xinput.xmla.nsg13_lv_nmos[vdss]
save @n.xdut.xinput.xmba.nsg13_lv_pmos[vds] @n.xdut.xinput.xmba.nsg13_lv_pmos[vdss]
save @n.xdut.xinput.xmic1.nsg13_lv_nmos[vds] @n.xdut.xinput.xmic1.nsg13_lv_nmos[vdss]
save @n.xdut.xinput.xmsc1.nsg13_lv_pmos[vds] @n.xdut.xinput.xmsc1.nsg13_lv_pmos[vdss]
save @n.xdut.xinput.xmcc.nsg13_lv_nmos[vds] @n.xdut.xinput.xmcc.nsg13_lv_nmos[vdss]
save @n.xdut.xinput.xmlc.nsg13_lv_pmos[vds] @n.xdut.xinput.xmlc.nsg13_lv_pmos[vdss]
save @n.xdut.xinput.xmbc.nsg13_lv_nmos[vds] @n.xdut.xinput.xmbc.nsg13_lv_nmos[vdss]
save @n.xdut.xsplit.xmda.nsg13_lv_nmos[vds] @n.xdut.xsplit.xmda.nsg13_lv_nmos[vdss]
save @n.xdut.xsplit.xmta.nsg13_lv_nmos[vds] @n.xdut.xsplit.xmta.nsg13_lv_nmos[vdss]
save @n.xdut.xsplit.xmkta.nsg13_lv_nmos[vds] @n.xdut.xsplit.xmkta.nsg13_lv_nmos[vdss]
save @n.xdut.xsplit.xmxa.nsg13_lv_pmos[vds] @n.xdut.xsplit.xmxa.nsg13_lv_pmos[vdss]
save @n.xdut.xsplit.xmxka.nsg13_lv_pmos[vds] @n.xdut.xsplit.xmxka.nsg13_lv_pmos[vdss]
save @n.xdut.xsplit.xmea.nsg13_lv_nmos[vds] @n.xdut.xsplit.xmea.nsg13_lv_nmos[vdss]
save @n.xdut.xsplit.xmkea.nsg13_lv_nmos[vds] @n.xdut.xsplit.xmkea.nsg13_lv_nmos[vdss]
save @n.xdut.xsplit.xmdc.nsg13_lv_pmos[vds] @n.xdut.xsplit.xmdc.nsg13_lv_pmos[vdss]
save @n.xdut.xsplit.xmtc.nsg13_lv_pmos[vds] @n.xdut.xsplit.xmtc.nsg13_lv_pmos[vdss]
save @n.xdut.xsplit.xmktc.nsg13_lv_pmos[vds] @n.xdut.xsplit.xmktc.nsg13_lv_pmos[vdss]
save @n.xdut.xsplit.xmxc.nsg13_lv_nmos[vds] @n.xdut.xsplit.xmxc.nsg13_lv_nmos[vdss]
save @n.xdut.xsplit.xmxkc.nsg13_lv_nmos[vds] @n.xdut.xsplit.xmxkc.nsg13_lv_nmos[vdss]
save @n.xdut.xsplit.xmec.nsg13_lv_pmos[vds] @n.xdut.xsplit.xmec.nsg13_lv_pmos[vdss]
save @n.xdut.xsplit.xmkec.nsg13_lv_pmos[vds] @n.xdut.xsplit.xmkec.nsg13_lv_pmos[vdss]
tran 20p 60n 0 20p
let m_xmia1 = abs(@n.xdut.xinput.xmia1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xinput.xmia1.nsg13_lv_pmos[vdss])
meas tran q_xmia1 find m_xmia1 at=19n
meas tran w_xmia1 min m_xmia1 from=20n to=60n
let m_xmsa1 = abs(@n.xdut.xinput.xmsa1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xinput.xmsa1.nsg13_lv_nmos[vdss])
meas tran q_xmsa1 find m_xmsa1 at=19n
meas tran w_xmsa1 min m_xmsa1 from=20n to=60n
let m_xmca = abs(@n.xdut.xinput.xmca.nsg13_lv_pmos[vds]) - abs(@n.xdut.xinput.xmca.nsg13_lv_pmos[vdss])
meas tran q_xmca find m_xmca at=19n
meas tran w_xmca min m_xmca from=20n to=60n
let m_xmla = abs(@n.xdut.xinput.xmla.nsg13_lv_nmos[vds]) - abs(@n.xdut.xinput.xmla.nsg13_lv_nmos[vdss])
meas tran q_xmla find m_xmla at=19n
meas tran w_xmla min m_xmla from=20n to=60n
let m_xmba = abs(@n.xdut.xinput.xmba.nsg13_lv_pmos[vds]) - abs(@n.xdut.xinput.xmba.nsg13_lv_pmos[vdss])
meas tran q_xmba find m_xmba at=19n
meas tran w_xmba min m_xmba from=20n to=60n
let m_xmic1 = abs(@n.xdut.xinput.xmic1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xinput.xmic1.nsg13_lv_nmos[vdss])
meas tran q_xmic1 find m_xmic1 at=19n
meas tran w_xmic1 min m_xmic1 from=20n to=60n
let m_xmsc1 = abs(@n.xdut.xinput.xmsc1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xinput.xmsc1.nsg13_lv_pmos[vdss])
meas tran q_xmsc1 find m_xmsc1 at=19n
meas tran w_xmsc1 min m_xmsc1 from=20n to=60n
let m_xmcc = abs(@n.xdut.xinput.xmcc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xinput.xmcc.nsg13_lv_nmos[vdss])
meas tran q_xmcc find m_xmcc at=19n
meas tran w_xmcc min m_xmcc from=20n to=60n
let m_xmlc = abs(@n.xdut.xinput.xmlc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xinput.xmlc.nsg13_lv_pmos[vdss])
meas tran q_xmlc find m_xmlc at=19n
meas tran w_xmlc min m_xmlc from=20n to=60n
let m_xmbc = abs(@n.xdut.xinput.xmbc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xinput.xmbc.nsg13_lv_nmos[vdss])
meas tran q_xmbc find m_xmbc at=19n
meas tran w_xmbc min m_xmbc from=20n to=60n
let m_xmda = abs(@n.xdut.xsplit.xmda.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsplit.xmda.nsg13_lv_nmos[vdss])
meas tran q_xmda find m_xmda at=19n
meas tran w_xmda min m_xmda from=20n to=60n
let m_xmta = abs(@n.xdut.xsplit.xmta.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsplit.xmta.nsg13_lv_nmos[vdss])
meas tran q_xmta find m_xmta at=19n
meas tran w_xmta min m_xmta from=20n to=60n
let m_xmkta = abs(@n.xdut.xsplit.xmkta.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsplit.xmkta.nsg13_lv_nmos[vdss])
meas tran q_xmkta find m_xmkta at=19n
meas tran w_xmkta min m_xmkta from=20n to=60n
let m_xmxa = abs(@n.xdut.xsplit.xmxa.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsplit.xmxa.nsg13_lv_pmos[vdss])
meas tran q_xmxa find m_xmxa at=19n
meas tran w_xmxa min m_xmxa from=20n to=60n
let m_xmxka = abs(@n.xdut.xsplit.xmxka.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsplit.xmxka.nsg13_lv_pmos[vdss])
meas tran q_xmxka find m_xmxka at=19n
meas tran w_xmxka min m_xmxka from=20n to=60n
let m_xmea = abs(@n.xdut.xsplit.xmea.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsplit.xmea.nsg13_lv_nmos[vdss])
meas tran q_xmea find m_xmea at=19n
meas tran w_xmea min m_xmea from=20n to=60n
let m_xmkea = abs(@n.xdut.xsplit.xmkea.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsplit.xmkea.nsg13_lv_nmos[vdss])
meas tran q_xmkea find m_xmkea at=19n
meas tran w_xmkea min m_xmkea from=20n to=60n
let m_xmdc = abs(@n.xdut.xsplit.xmdc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsplit.xmdc.nsg13_lv_pmos[vdss])
meas tran q_xmdc find m_xmdc at=19n
meas tran w_xmdc min m_xmdc from=20n to=60n
let m_xmtc = abs(@n.xdut.xsplit.xmtc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsplit.xmtc.nsg13_lv_pmos[vdss])
meas tran q_xmtc find m_xmtc at=19n
meas tran w_xmtc min m_xmtc from=20n to=60n
let m_xmktc = abs(@n.xdut.xsplit.xmktc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsplit.xmktc.nsg13_lv_pmos[vdss])
meas tran q_xmktc find m_xmktc at=19n
meas tran w_xmktc min m_xmktc from=20n to=60n
let m_xmxc = abs(@n.xdut.xsplit.xmxc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsplit.xmxc.nsg13_lv_nmos[vdss])
meas tran q_xmxc find m_xmxc at=19n
meas tran w_xmxc min m_xmxc from=20n to=60n
let m_xmxkc = abs(@n.xdut.xsplit.xmxkc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsplit.xmxkc.nsg13_lv_nmos[vdss])
meas tran q_xmxkc find m_xmxkc at=19n
meas tran w_xmxkc min m_xmxkc from=20n to=60n
let m_xmec = abs(@n.xdut.xsplit.xmec.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsplit.xmec.nsg13_lv_pmos[vdss])
meas tran q_xmec find m_xmec at=19n
meas tran w_xmec min m_xmec from=20n to=60n
let m_xmkec = abs(@n.xdut.xsplit.xmkec.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsplit.xmkec.nsg13_lv_pmos[vdss])
meas tran q_xmkec find m_xmkec at=19n
meas tran w_xmkec min m_xmkec from=20n to=60n
.endc
