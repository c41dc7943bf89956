.subckt divider_latch d db s sb q qb en enb vdd vss
* pass gates, open while en is high
xns s en db vss sg13_lv_nmos w=3u l=0.13u ng=2 ; clock-driven, costs no supply power
xps s enb db vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; twice xns for equal pass strength
xnb sb en d vss sg13_lv_nmos w=3u l=0.13u ng=2
xpb sb enb d vdd sg13_lv_pmos w=6u l=0.13u ng=2

* keepers
xnks s sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pulls a level pair apart within a hold phase
xpks s sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice xnks, symmetric trip point
xnkb sb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpkb sb s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* start path, off unless s and sb are level
* A symmetric latch pair holds s = sb for ever in a noiseless run; these stacks pick s low.
xnstart s sb nstart vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; conducts only while sb is high
xnstartb nstart s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; and s is high
xpstart sb s pstart vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; conducts only while s is low
xpstartb pstart sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; and sb is low

* loop inverters
xnq q s vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; drives the next latch through its pass gates
xpq q s vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; twice xnq for equal edges
xnqb qb sb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xpqb qb sb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends

.subckt divider_buffer in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=2 ; half the loop inverter, light on the loop
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; twice xn
.ends

.subckt divider_align out outb vdd vss
* ties the crossings of a true and complement pair
xn outb out vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; weak against the buffers
xp outb out vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; twice xn
xnb out outb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpb out outb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends

.subckt divider ckp ckn i ib q qb vdd vss
* master transparent while ckp is high
xmaster sq sqb ms msb mq mqb ckp ckn vdd vss divider_latch
xslave mqb mq ss ssb sq sqb ckn ckp vdd vss divider_latch

* matched output buffers
xbi mqb i vdd vss divider_buffer
xbib mq ib vdd vss divider_buffer
xbq sq q vdd vss divider_buffer
xbqb sqb qb vdd vss divider_buffer
xaligni i ib vdd vss divider_align
xalignq q qb vdd vss divider_align

* route to the shaper, estimate
cwi i vss 3f
cwib ib vss 3f
cwq q vss 3f
cwqb qb vss 3f
.ends
