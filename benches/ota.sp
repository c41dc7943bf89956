ota loop gains and filter response of both channels
.include ../cells/chfilter.spice
.include ../cells/bias.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
rbias vdd ibias 10meg
xbias ibias biasi biasq vdd 0 bias

* i channel, wired as chfilter with probes at the loop breaks
vsrcp_i srcp_i 0 dc 0 ac 0
vsrcn_i srcn_i 0 dc 0 ac 0
rsrcp_i srcp_i inp_i 1.5k
rsrcn_i srcn_i inn_i 1.5k
xnetwork_i inp_i inn_i sump_i sumn_i outp_i outn_i 0 filter_network
* differential probe between the summing nodes and the ota inputs
vdmp_i gatep_i sump_i dc 0 ac 0
vdmn_i gaten_i sumn_i dc 0 ac 0
idmp_i 0 sump_i dc 0 ac 0
idmn_i 0 sumn_i dc 0 ac 0
xota_i gaten_i gatep_i outp_i outn_i ctrlota_i biasi pbias_i vdd 0 filter_ota
* common-mode probe in the control net
vcm_i ctrlota_i ctrl_i dc 0 ac 0
icm_i 0 ctrl_i dc 0 ac 0
xcmfb_i outp_i outn_i ctrl_i pbias_i vdd 0 filter_cmfb
cloadp_i outp_i 0 1p
cloadn_i outn_i 0 1p
rload_i outp_i outn_i 1meg

* q channel, the same
vsrcp_q srcp_q 0 dc 0 ac 0
vsrcn_q srcn_q 0 dc 0 ac 0
rsrcp_q srcp_q inp_q 1.5k
rsrcn_q srcn_q inn_q 1.5k
xnetwork_q inp_q inn_q sump_q sumn_q outp_q outn_q 0 filter_network
vdmp_q gatep_q sump_q dc 0 ac 0
vdmn_q gaten_q sumn_q dc 0 ac 0
idmp_q 0 sump_q dc 0 ac 0
idmn_q 0 sumn_q dc 0 ac 0
xota_q gaten_q gatep_q outp_q outn_q ctrlota_q biasq pbias_q vdd 0 filter_ota
vcm_q ctrlota_q ctrl_q dc 0 ac 0
icm_q 0 ctrl_q dc 0 ac 0
xcmfb_q outp_q outn_q ctrl_q pbias_q vdd 0 filter_cmfb
cloadp_q outp_q 0 1p
cloadn_q outn_q 0 1p
rload_q outp_q outn_q 1meg

* a first guess at the outputs, the operating point otherwise needs source stepping at ss_cold
.nodeset v(outp_i)={vdd/2} v(outn_i)={vdd/2} v(outp_q)={vdd/2} v(outn_q)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
save v(sump_i) v(sumn_i) v(gatep_i) v(gaten_i) i(vdmp_i) i(vdmn_i) v(ctrl_i) v(ctrlota_i) i(vcm_i) v(outp_i) v(outn_i) v(inp_i) v(inn_i)
save v(sump_q) v(sumn_q) v(gatep_q) v(gaten_q) i(vdmp_q) i(vdmn_q) v(ctrl_q) v(ctrlota_q) i(vcm_q) v(outp_q) v(outn_q) v(inp_q) v(inn_q)

* differential loop of i, voltage injection
alter @vdmp_i[acmag]=0.5
alter @vdmn_i[acmag]=0.5
alter @vdmn_i[acphase]=180
ac dec 20 1k 10g
set dmv_i = $curplot
alter @vdmp_i[acmag]=0
alter @vdmn_i[acmag]=0
* differential loop of i, current injection
alter @idmp_i[acmag]=0.5
alter @idmn_i[acmag]=0.5
alter @idmn_i[acphase]=180
ac dec 20 1k 10g
set dmi_i = $curplot
alter @idmp_i[acmag]=0
alter @idmn_i[acmag]=0

* differential loop of q
alter @vdmp_q[acmag]=0.5
alter @vdmn_q[acmag]=0.5
alter @vdmn_q[acphase]=180
ac dec 20 1k 10g
set dmv_q = $curplot
alter @vdmp_q[acmag]=0
alter @vdmn_q[acmag]=0
alter @idmp_q[acmag]=0.5
alter @idmn_q[acmag]=0.5
alter @idmn_q[acphase]=180
ac dec 20 1k 10g
set dmi_q = $curplot
alter @idmp_q[acmag]=0
alter @idmn_q[acmag]=0

* common-mode loops
alter @vcm_i[acmag]=1
ac dec 20 1k 10g
set cmv_i = $curplot
alter @vcm_i[acmag]=0
alter @icm_i[acmag]=1
ac dec 20 1k 10g
set cmi_i = $curplot
alter @icm_i[acmag]=0
alter @vcm_q[acmag]=1
ac dec 20 1k 10g
set cmv_q = $curplot
alter @vcm_q[acmag]=0
alter @icm_q[acmag]=1
ac dec 20 1k 10g
set cmi_q = $curplot
alter @icm_q[acmag]=0

* closed loop from the hold pair, driven by a differential source behind the 1.5 kohm legs
alter @vsrcp_i[acmag]=0.5
alter @vsrcn_i[acmag]=0.5
alter @vsrcn_i[acphase]=180
alter @vsrcp_q[acmag]=0.5
alter @vsrcn_q[acmag]=0.5
alter @vsrcn_q[acphase]=180
ac dec 20 1k 10g
let hfilter_i = (v(outp_i) - v(outn_i)) / (v(inp_i) - v(inn_i))
let hfilter_q = (v(outp_q) - v(outn_q)) / (v(inp_q) - v(inn_q))

* return ratios, t = (tv ti - 1) / (tv + ti + 2)
* x is the return side of a probe and y its ota side; tv = -vx / vy under voltage injection,
* ti = ix / iy under current injection, with ix and iy the currents leaving the node to each side
let tv = -({$dmv_i}.v(sump_i) - {$dmv_i}.v(sumn_i)) / ({$dmv_i}.v(gatep_i) - {$dmv_i}.v(gaten_i))
let iy = {$dmi_i}.i(vdmn_i) - {$dmi_i}.i(vdmp_i)
let ti = (1 - iy) / iy
let tdm_i = (tv * ti - 1) / (tv + ti + 2)
let tv = -({$dmv_q}.v(sump_q) - {$dmv_q}.v(sumn_q)) / ({$dmv_q}.v(gatep_q) - {$dmv_q}.v(gaten_q))
let iy = {$dmi_q}.i(vdmn_q) - {$dmi_q}.i(vdmp_q)
let ti = (1 - iy) / iy
let tdm_q = (tv * ti - 1) / (tv + ti + 2)
let tv = -{$cmv_i}.v(ctrl_i) / {$cmv_i}.v(ctrlota_i)
let iy = -{$cmi_i}.i(vcm_i)
let ti = (1 - iy) / iy
let tcm_i = (tv * ti - 1) / (tv + ti + 2)
let tv = -{$cmv_q}.v(ctrl_q) / {$cmv_q}.v(ctrlota_q)
let iy = -{$cmi_q}.i(vcm_q)
let ti = (1 - iy) / iy
let tcm_q = (tv * ti - 1) / (tv + ti + 2)

wrdata ota.txt tdm_i tdm_q tcm_i tcm_q hfilter_i hfilter_q
.endc
.end
