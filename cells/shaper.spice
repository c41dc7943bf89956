.subckt driver in out vdd vss
xn1 inverse in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; input load fixed with the divider
xp1 inverse in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; input load fixed with the divider
xn2 out inverse vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; sharp edges keep the gap flat across corners
xp2 out inverse vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 ; near-equal edges, the skew is in the pulse gate
.ends driver

.subckt pulse start stop out vdd vss
xnst low start mid vss sg13_lv_nmos w=7.5u l=0.13u ng=2 ; output side, weaker than the stop nmos: late start
xnsp mid stop vss vss sg13_lv_nmos w=9u l=0.13u ng=2 ; strong, brings the nand output to the rail at ss_hot
xpst low start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; only holds the nand output between pulses
xpsp low stop vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ; strong, ends the pulse early; each driver feeds one start and one stop
xn out low vss vss sg13_lv_nmos w=6.5u l=0.13u ng=2 ; stronger than the pmos, low threshold: late rise, early fall
xp out low vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=2 ; two 3 um switch gates, within 5 % of the rail at ss_hot
.ends pulse

.subckt shaper i ib q qb lo0 lo90 lo180 lo270 vdd vss
xdi i di vdd vss driver
xdib ib dib vdd vss driver
xdq q dq vdd vss driver
xdqb qb dqb vdd vss driver

* nand then inverter: lo0 = i and qb = nor(ib, q), start input next to the output
xg0 di dqb lo0 vdd vss pulse
xg90 dq di lo90 vdd vss pulse
xg180 dib dq lo180 vdd vss pulse
xg270 dqb dib lo270 vdd vss pulse
.ends shaper
