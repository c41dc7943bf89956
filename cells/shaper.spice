.subckt nor2 start stop out vdd vss
xpo out start mid vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ; output side, starts the pulse
xps mid stop vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ; already on when the pulse starts
xnst out start vss vss sg13_lv_nmos w=0.37u l=0.13u ng=1 ; only holds the output low, kept weak so it barely fights the start
xnsp out stop vss vss sg13_lv_nmos w=1.53u l=0.13u ng=1 ; ends the pulse, sets the duty
.ends

.subckt driver in out vdd vss
xn1 m1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; light load on the nor
xp1 m1 in vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 ; about twice xn1
xn2 m2 m1 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=2 ; taper about 2.2
xp2 m2 m1 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=2 ; under twice xn2, so m2 peaks short of vdd
xn3 m3 m2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ; taper about 2.2
xp3 m3 m2 vdd vdd sg13_lv_pmos w=9.3u l=0.13u ng=4 ; sharp fall on m3 for the output rise
xn4 out m3 vss vss sg13_lv_nmos w=8.4u l=0.13u ng=8 ; two 8/0.13 switch gates, fall under 25 ps
xp4 out m3 vdd vdd sg13_lv_pmos w=19u l=0.13u ng=8 ; rise under 25 ps
.ends

.subckt shaper i ib q qb lo0 lo90 lo180 lo270 vdd vss
* pulse gates, start input first
xg0 ib q n0 vdd vss nor2
xg90 qb ib n90 vdd vss nor2
xg180 i qb n180 vdd vss nor2
xg270 q i n270 vdd vss nor2

* switch gate drivers
xd0 n0 lo0 vdd vss driver
xd90 n90 lo90 vdd vss driver
xd180 n180 lo180 vdd vss driver
xd270 n270 lo270 vdd vss driver
.ends
