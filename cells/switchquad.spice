.subckt switchquad rfp rfn lo0 lo90 lo180 lo270 hip hin hqp hqn vss
* i switches, drain on the rf side
* 3/0.13 um: 227 ohm at tt, 320 ohm at ss_hot; ng=2 puts the rf node on the inner diffusion
xm0p rfp lo0 hip vss sg13_lv_nmos w=3u l=0.13u ng=2
xm0n rfn lo0 hin vss sg13_lv_nmos w=3u l=0.13u ng=2
xm180p rfp lo180 hin vss sg13_lv_nmos w=3u l=0.13u ng=2
xm180n rfn lo180 hip vss sg13_lv_nmos w=3u l=0.13u ng=2
* q switches, crossed so that q lags i for rf above the lo
xm90p rfp lo90 hqn vss sg13_lv_nmos w=3u l=0.13u ng=2
xm90n rfn lo90 hqp vss sg13_lv_nmos w=3u l=0.13u ng=2
xm270p rfp lo270 hqp vss sg13_lv_nmos w=3u l=0.13u ng=2
xm270n rfn lo270 hqn vss sg13_lv_nmos w=3u l=0.13u ng=2

* i hold capacitor, 14.2 pf differential
* c = d / (2 pi (ra + ron) b) with ra 500, ron 227, d 0.195, b 3 mhz
* unit with its top plates on hip
xci1 hip hin cap_cmim w=34u l=34u
xci2 hip hin cap_cmim w=34u l=34u
xci3 hip hin cap_cmim w=34u l=34u
xci4 hip hin cap_cmim w=34u l=34u
* unit with its top plates on hin
xci5 hin hip cap_cmim w=34u l=34u
xci6 hin hip cap_cmim w=34u l=34u
xci7 hin hip cap_cmim w=34u l=34u
xci8 hin hip cap_cmim w=34u l=34u

* q hold capacitor, same as i
xcq1 hqp hqn cap_cmim w=34u l=34u
xcq2 hqp hqn cap_cmim w=34u l=34u
xcq3 hqp hqn cap_cmim w=34u l=34u
xcq4 hqp hqn cap_cmim w=34u l=34u
xcq5 hqn hqp cap_cmim w=34u l=34u
xcq6 hqn hqp cap_cmim w=34u l=34u
xcq7 hqn hqp cap_cmim w=34u l=34u
xcq8 hqn hqp cap_cmim w=34u l=34u
.ends switchquad
