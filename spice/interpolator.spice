* START or STOP interpolator

.subckt interpolator event arm d0 db0 d1 db1 d2 db2 d3 db3 d4 db4 d5 db5 d6 db6 d7 db7 d8 db8 d9 db9 d10 db10 d11 db11 d12 db12 d13 db13 d14 db14 d15 db15 hit q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss

* capture and strobe
xcapture event arm strobe hit vdd vss capture

* samplers, one a tap
xsampler0 strobe d0 db0 q0 qb0 vdd vss saff
xsampler1 strobe d1 db1 q1 qb1 vdd vss saff
xsampler2 strobe d2 db2 q2 qb2 vdd vss saff
xsampler3 strobe d3 db3 q3 qb3 vdd vss saff
xsampler4 strobe d4 db4 q4 qb4 vdd vss saff
xsampler5 strobe d5 db5 q5 qb5 vdd vss saff
xsampler6 strobe d6 db6 q6 qb6 vdd vss saff
xsampler7 strobe d7 db7 q7 qb7 vdd vss saff
xsampler8 strobe d8 db8 q8 qb8 vdd vss saff
xsampler9 strobe d9 db9 q9 qb9 vdd vss saff
xsampler10 strobe d10 db10 q10 qb10 vdd vss saff
xsampler11 strobe d11 db11 q11 qb11 vdd vss saff
xsampler12 strobe d12 db12 q12 qb12 vdd vss saff
xsampler13 strobe d13 db13 q13 qb13 vdd vss saff
xsampler14 strobe d14 db14 q14 qb14 vdd vss saff
xsampler15 strobe d15 db15 q15 qb15 vdd vss saff

* wire estimates until drawn
cwire_d0 d0 vss 2f
cwire_db0 db0 vss 2f
cwire_d1 d1 vss 2f
cwire_db1 db1 vss 2f
cwire_d2 d2 vss 2f
cwire_db2 db2 vss 2f
cwire_d3 d3 vss 2f
cwire_db3 db3 vss 2f
cwire_d4 d4 vss 2f
cwire_db4 db4 vss 2f
cwire_d5 d5 vss 2f
cwire_db5 db5 vss 2f
cwire_d6 d6 vss 2f
cwire_db6 db6 vss 2f
cwire_d7 d7 vss 2f
cwire_db7 db7 vss 2f
cwire_d8 d8 vss 2f
cwire_db8 db8 vss 2f
cwire_d9 d9 vss 2f
cwire_db9 db9 vss 2f
cwire_d10 d10 vss 2f
cwire_db10 db10 vss 2f
cwire_d11 d11 vss 2f
cwire_db11 db11 vss 2f
cwire_d12 d12 vss 2f
cwire_db12 db12 vss 2f
cwire_d13 d13 vss 2f
cwire_db13 db13 vss 2f
cwire_d14 d14 vss 2f
cwire_db14 db14 vss 2f
cwire_d15 d15 vss 2f
cwire_db15 db15 vss 2f
.ends interpolator
