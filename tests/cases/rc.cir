* rc low-pass for the waveform reader tests; ngspice 45 wrote rc_tran.txt and rc_ac.txt beside this deck
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.ic v(out)=0.5
.control
set wr_singlescale
set wr_vecnames
tran 50n 5u
wrdata rc_tran.txt v(out) v(in)
ac dec 10 1k 100meg
let t = v(out)/v(in)
wrdata rc_ac.txt t
.endc
.end
