.subckt bias ibias biasi biasq vdd vss
* 20 ua reference diode, long for output resistance
xmref ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=4
* one 5 ua copy for each filter reference diode
xmi biasi ibias vss vss sg13_lv_nmos w=2u l=2u
xmq biasq ibias vss vss sg13_lv_nmos w=2u l=2u
* vdd is a pin of the cell only; the nmos mirror needs no supply
.ends bias
