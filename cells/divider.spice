.subckt divider_latch d db q qb en enb vdd vss
* pass gates, open while en is high
xns s en db vss sg13_lv_nmos w=3u l=0.13u ng=2 ; clock-driven, costs no supply power
xps s enb db vdd sg13_lv_pmos w=6.4u l=0.13u ng=2 ; about twice xns for equal pass strength
xnb sb en d vss sg13_lv_nmos w=3u l=0.13u ng=2
xpb sb enb d vdd sg13_lv_pmos w=6.4u l=0.13u ng=2

* keepers
* These stay on and are kept near minimum, so the pass gates overwrite them without a fight.
* Their cross-coupling is what stops s and sb settling at the same level near the speed limit.
xnks s sb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum width
xpks s sb vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ; weaker than xnks, holds only
xnkb sb s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpkb sb s vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1

* loop inverters
xnq q s vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 ; drives the next latch through its pass gates
xpq q s vdd vdd sg13_lv_pmos w=5.8u l=0.13u ng=2 ; ratio sets the true-to-complement skew
xnqb qb sb vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2
xpqb qb sb vdd vdd sg13_lv_pmos w=5.8u l=0.13u ng=2
.ends

.subckt divider_buffer in out vdd vss
xn out in vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ; two nor inputs and the route to the shaper
xp out in vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 ; ratio trimmed for skew at tt
.ends

.subckt divider ckp ckn i ib q qb vdd vss
* master transparent while ckp is high
xmaster sqb sq mq mqb ckp ckn vdd vss divider_latch
xslave mq mqb sq sqb ckn ckp vdd vss divider_latch

* matched output buffers
xbi mqb i vdd vss divider_buffer
xbib mq ib vdd vss divider_buffer
xbq sqb q vdd vss divider_buffer
xbqb sq qb vdd vss divider_buffer

* route to the shaper, estimate
cwi i vss 3f
cwib ib vss 3f
cwq q vss 3f
cwqb qb vss 3f
.ends
