.subckt switchquad rfp rfn lo0 lo90 lo180 lo270 hip hin hqp hqn vss
* i switches, drain on the rf side
* 4/0.13 um: 166 ohm at tt, 234 ohm at ss_hot; ng=2 puts the rf node on the inner diffusion
xm0p rfp lo0 hip vss sg13_lv_nmos w=4u l=0.13u ng=2
xm0n rfn lo0 hin vss sg13_lv_nmos w=4u l=0.13u ng=2
xm180p rfp lo180 hin vss sg13_lv_nmos w=4u l=0.13u ng=2
xm180n rfn lo180 hip vss sg13_lv_nmos w=4u l=0.13u ng=2
* q switches, crossed so that q lags i for rf above the lo
xm90p rfp lo90 hqn vss sg13_lv_nmos w=4u l=0.13u ng=2
xm90n rfn lo90 hqp vss sg13_lv_nmos w=4u l=0.13u ng=2
xm270p rfp lo270 hqp vss sg13_lv_nmos w=4u l=0.13u ng=2
xm270n rfn lo270 hqn vss sg13_lv_nmos w=4u l=0.13u ng=2

* i hold capacitor, 16.0 pf differential
* c = d / (2 pi (ra + ron) b) with ra 500, ron 166, d 0.200, b 3 mhz
* unit with its top plates on hip
xci1 hip hin cap_cmim w=36.5u l=36.5u
xci2 hip hin cap_cmim w=36.5u l=36.5u
xci3 hip hin cap_cmim w=36.5u l=36.5u
xci4 hip hin cap_cmim w=36.5u l=36.5u
* unit with its top plates on hin
xci5 hin hip cap_cmim w=36.5u l=36.5u
xci6 hin hip cap_cmim w=36.5u l=36.5u
xci7 hin hip cap_cmim w=36.5u l=36.5u
xci8 hin hip cap_cmim w=36.5u l=36.5u

* q hold capacitor, same as i
xcq1 hqp hqn cap_cmim w=36.5u l=36.5u
xcq2 hqp hqn cap_cmim w=36.5u l=36.5u
xcq3 hqp hqn cap_cmim w=36.5u l=36.5u
xcq4 hqp hqn cap_cmim w=36.5u l=36.5u
xcq5 hqn hqp cap_cmim w=36.5u l=36.5u
xcq6 hqn hqp cap_cmim w=36.5u l=36.5u
xcq7 hqn hqp cap_cmim w=36.5u l=36.5u
xcq8 hqn hqp cap_cmim w=36.5u l=36.5u
.ends switchquad
