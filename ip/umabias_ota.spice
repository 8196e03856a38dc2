* umabias_ota: five-transistor OTA that holds c1 = c2 and drives the npn bases
.subckt umabias_ota vdd vss inp inn out

* Tail, a quarter of MP2 on the c2 line, so it follows the core current. Its gate is the
* inverting input and not c1: when c1 collapsed with Q1 saturated, a tail on c1 grew to four
* times its current, pushed the pair's c1 device into triode against the mirror diode, and
* the output side held vb up. c2 falls far less in that state.
xmt tail inn vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u

* Input pair in weak inversion. Its well is on vdd and not on the tail, so body effect
* lifts the tail about 35 mV. That goes to the output-side device, which sits between the
* tail and vb with only 0.16 V at 1.14 V (slow), while the diode-side device has 0.47 V. Their
* drain sensitivities differ, so the offset moves as the tail follows the supply. At L = 1 um
* that set most of the line regulation at high codes (0.5% at slow and code 63), and L = 2 um
* halves it at the same W/L. The tail keeps about 0.2 V, some 15 mV short of its saturation
* voltage at every corner, so it carries about 5% less than its quarter share.
xm1 d1 inp tail vdd sg13_lv_pmos w=80u l=2u ng=8 as=17p ad=13.6p ps=23.4u pd=2.72u
xm2 out inn tail vdd sg13_lv_pmos w=80u l=2u ng=8 as=17p ad=13.6p ps=23.4u pd=2.72u

* Mirror load. The output sits near 0.7 V, about 0.3 V above the diode, and these
* short devices carry more current there. MN2 is 8% narrower to cancel the
* resulting 4 mV systematic offset (within 1.5 mV at every corner). Keep L at 6 um.
* The tail's current change reaches the output uncancelled above the mirror pole, so
* a longer mirror costs phase margin (L = 10 um cost 11 degrees with the tail on c1).
xmn1 d1 d1 vss vss sg13_lv_nmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmn2 out d1 vss vss sg13_lv_nmos w=1.84u l=6u ng=1 as=0.6256p ad=0.6256p ps=2.52u pd=2.52u

* dominant pole of the loop, about 9.6 pF
xcc out vss cap_cmim w=80u l=80u

* wire estimates
cwt tail vss 10f
cwd d1 vss 5f
.ends umabias_ota
