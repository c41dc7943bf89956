.subckt filter_network inp inn sump sumn outp outn vss
* rin, one 50 kohm unit a side
xrinp inp sump vss rppd w=0.5u l=98.2u
xrinn inn sumn vss rppd w=0.5u l=98.2u
* rf, ten rin units in series so the gain is a unit ratio
xrfp1 sump fp1 vss rppd w=0.5u l=98.2u
xrfp2 fp1 fp2 vss rppd w=0.5u l=98.2u
xrfp3 fp2 fp3 vss rppd w=0.5u l=98.2u
xrfp4 fp3 fp4 vss rppd w=0.5u l=98.2u
xrfp5 fp4 fp5 vss rppd w=0.5u l=98.2u
xrfp6 fp5 fp6 vss rppd w=0.5u l=98.2u
xrfp7 fp6 fp7 vss rppd w=0.5u l=98.2u
xrfp8 fp7 fp8 vss rppd w=0.5u l=98.2u
xrfp9 fp8 fp9 vss rppd w=0.5u l=98.2u
xrfp10 fp9 outp vss rppd w=0.5u l=98.2u
xrfn1 sumn fn1 vss rppd w=0.5u l=98.2u
xrfn2 fn1 fn2 vss rppd w=0.5u l=98.2u
xrfn3 fn2 fn3 vss rppd w=0.5u l=98.2u
xrfn4 fn3 fn4 vss rppd w=0.5u l=98.2u
xrfn5 fn4 fn5 vss rppd w=0.5u l=98.2u
xrfn6 fn5 fn6 vss rppd w=0.5u l=98.2u
xrfn7 fn6 fn7 vss rppd w=0.5u l=98.2u
xrfn8 fn7 fn8 vss rppd w=0.5u l=98.2u
xrfn9 fn8 fn9 vss rppd w=0.5u l=98.2u
xrfn10 fn9 outn vss rppd w=0.5u l=98.2u
* cf, 0.115 pf: pole at 3.0 mhz at tt
xcfp outp sump cap_cmim w=8.7u l=8.7u
xcfn outn sumn cap_cmim w=8.7u l=8.7u
* estimated wire loads, removed when drawn
cwsump sump vss 5f
cwsumn sumn vss 5f
.ends filter_network

.subckt filter_ota inp inn outp outn ctrl bias pbias vdd vss
* reference diode, 5 ua a finger in every pmos mirror
xmref pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u
* pmos cascode bias, 0.23 v below pbias
xrcas pbias bias vss rppd w=0.5u l=90u
* tail, 200 ua for 2 ms of gm
xmtail tail pbias vdd vdd sg13_lv_pmos w=160u l=1u ng=40
* input pair in its own well, 20 um2 each for offset
* short and wide: near weak inversion at 0.05 v input
xminp foldn inp tail tail sg13_lv_pmos w=134u l=0.15u ng=10
xminn foldp inn tail tail sg13_lv_pmos w=134u l=0.15u ng=10
* folding sinks, 110 ua, gates on the cmfb control net
* 0.7 um trades the control net pole against the control diode match
xmsinkp foldp ctrl vss vss sg13_lv_nmos w=38.5u l=0.7u ng=22
xmsinkn foldn ctrl vss vss sg13_lv_nmos w=38.5u l=0.7u ng=22
* nmos cascodes, 10 ua
xmcnp outp boostp foldp vss sg13_lv_nmos w=8u l=0.3u ng=2
xmcnn outn boostn foldn vss sg13_lv_nmos w=8u l=0.3u ng=2
* gain boosters, 5 ua: they hold each folding node at one vgs
* the folding node alone is about 6 kohm, too low for 50 db
xmbp boostp foldp vss vss sg13_lv_nmos w=8u l=1u
xmbn boostn foldn vss vss sg13_lv_nmos w=8u l=1u
xmlp boostp pbias vdd vdd sg13_lv_pmos w=4u l=1u
xmln boostn pbias vdd vdd sg13_lv_pmos w=4u l=1u
* pmos cascodes and sources, 10 ua
xmcpp outp bias topp vdd sg13_lv_pmos w=8u l=0.3u ng=2
xmcpn outn bias topn vdd sg13_lv_pmos w=8u l=0.3u ng=2
xmtopp topp pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmtopn topn pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* estimated wire loads, removed when drawn
cwfoldp foldp vss 5f
cwfoldn foldn vss 5f
cwoutp outp vss 10f
cwoutn outn vss 10f
.ends filter_ota

.subckt filter_cmfb outp outn ctrl pbias vdd vss
* sense, 2 mohm a side into 500 kohm: common mode / 3
xrsp1 outp sp1 vss rppd w=0.5u l=984.3u
xrsp2 sp1 sp2 vss rppd w=0.5u l=984.3u
xrsp3 sp2 sp3 vss rppd w=0.5u l=984.3u
xrsp4 sp3 sense vss rppd w=0.5u l=984.3u
xrsn1 outn sn1 vss rppd w=0.5u l=984.3u
xrsn2 sn1 sn2 vss rppd w=0.5u l=984.3u
xrsn3 sn2 sn3 vss rppd w=0.5u l=984.3u
xrsn4 sn3 sense vss rppd w=0.5u l=984.3u
xrsd sense vss vss rppd w=0.5u l=984.3u
* feedforward capacitors in the same ratio
* without them the resistor parasitics put a pole near 2 mhz in the loop
xcsp outp sense cap_cmim w=10u l=10u
xcsn outn sense cap_cmim w=10u l=10u
xcsd sense vss cap_cmim w=18.2u l=18.2u
* reference, a copy of the sense fed from vdd and vss: vdd / 6
xrrp1 vdd rp1 vss rppd w=0.5u l=984.3u
xrrp2 rp1 rp2 vss rppd w=0.5u l=984.3u
xrrp3 rp2 rp3 vss rppd w=0.5u l=984.3u
xrrp4 rp3 ref vss rppd w=0.5u l=984.3u
xrrn1 vss rn1 vss rppd w=0.5u l=984.3u
xrrn2 rn1 rn2 vss rppd w=0.5u l=984.3u
xrrn3 rn2 rn3 vss rppd w=0.5u l=984.3u
xrrn4 rn3 ref vss rppd w=0.5u l=984.3u
xrrd ref vss vss rppd w=0.5u l=984.3u
xcrp vdd ref cap_cmim w=10u l=10u
xcrn vss ref cap_cmim w=10u l=10u
xcrd ref vss cap_cmim w=18.2u l=18.2u
* error pair, 20 ua tail, own wells
xmtail tail pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xmsense dump sense tail tail sg13_lv_pmos w=20u l=1u ng=4
xmref ctrl ref tail tail sg13_lv_pmos w=20u l=1u ng=4
* control diode, two sink fingers at 1 / 11 of the current
* large for match, as its mismatch moves the output common mode
* fingers narrower than the sinks' because the drain sits 0.1 v higher
xmctrl ctrl ctrl vss vss sg13_lv_nmos w=3.3u l=0.7u ng=2
xmdump dump dump vss vss sg13_lv_nmos w=3.3u l=0.7u ng=2
.ends filter_cmfb

.subckt chfilter inp inn outp outn bias vdd vss
xnetwork inp inn sump sumn outp outn vss filter_network
xota sumn sump outp outn ctrl bias pbias vdd vss filter_ota
xcmfb outp outn ctrl pbias vdd vss filter_cmfb
.ends chfilter
