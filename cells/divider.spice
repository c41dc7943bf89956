.subckt divider_write up down out en enb foot vdd vss
* data devices at the node, clock devices at the rails
xpdata out up pclock vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 ; a little under the nmos stack's strength, see the level trap below
xpclock pclock enb vdd vdd sg13_lv_pmos w=19.5u l=0.13u ng=4 ; three times the data device, its gate costs the clock source only
xnclock nclock en foot vss sg13_lv_nmos w=9u l=0.13u ng=2 ; three times the data device
xndata out down nclock vss sg13_lv_nmos w=3u l=0.13u ng=2 ; each node drives only data gates, a split inverter and a buffer
.ends divider_write

.subckt divider_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives one 3 um data gate
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice xn
.ends divider_inverter

.subckt divider_keeper in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, holds the node over a hold phase
xp out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends divider_keeper

.subckt divider_keeper_offset in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ; three times its partner, beyond the keepers' mismatch, so a floating pair resolves one way at once
xp out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends divider_keeper_offset

* x = not a, xb = not ab, transparent while en is high.
* Each pull-down data gate comes through an inverter of the opposite input, so a level input pair
* (a = ab) cannot write a level pair: high inputs turn both writes off and the keepers resolve the
* latch; low inputs pull both nodes up against the pull-downs, which the run footer can turn off.
.subckt divider_latch a ab x xb en enb run vdd vss
xinverta a ainverse vdd vss divider_inverter
xinvertab ab abinverse vdd vss divider_inverter
xwrite a abinverse x en enb foot vdd vss divider_write
xwriteb ab ainverse xb en enb foot vdd vss divider_write
xfoot foot run vss vss sg13_lv_nmos w=18u l=0.13u ng=4 ; shared by both pull-downs, wide so that it costs little speed
xkeep x xb vdd vss divider_keeper_offset
xkeepb xb x vdd vss divider_keeper
.ends divider_latch

.subckt divider_buffer in out vdd vss
xn out in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; one driver input with 65 ps edges at ss_hot, which the pulse gates need there
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; twice xn
.ends divider_buffer

* run falls when both outputs of a pair rest high, the trap in which every latch node sits low and
* each pull-down overpowers its pull-up; the long series nmos make it ignore the crossings of a
* dividing pair, and with run low every pull-down is off so the nodes rise and the keepers decide
.subckt divider_level out outb run vdd vss
xp run out vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; restores run within a crossing
xpb run outb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xn run out series vss sg13_lv_nmos w=0.15u l=1u ng=1 ; slow: a few ns to pull the footers' gates down
xnb series outb vss vss sg13_lv_nmos w=0.15u l=1u ng=1
.ends divider_level

.subckt divider ckp ckn i ib q qb vdd vss
* master transparent while ckp is high
xmaster ss ssb ms msb ckp ckn run vdd vss divider_latch
xslave msb ms ss ssb ckn ckp run vdd vss divider_latch

* matched output buffers
xbufferi msb i vdd vss divider_buffer
xbufferib ms ib vdd vss divider_buffer
xbufferq ssb q vdd vss divider_buffer
xbufferqb ss qb vdd vss divider_buffer
xlevel i ib run vdd vss divider_level
xleveldummy q qb spare vdd vss divider_level ; same load on q and qb as on i and ib

* route to the shaper, estimate
cwi i vss 3f
cwib ib vss 3f
cwq q vss 3f
cwqb qb vss 3f
.ends divider
