* umabias_mirror: PMOS copy of the core current into the wide-swing cascode input leg
.subckt umabias_mirror vdd vss pgate nbias ncas

* Copy of MP1, same unit and finger count, and half a copy more. The input leg runs at 30 uA
* on one and a half units, so its gm lowers the impedance of nbias, from which a lane draws its
* bottom-gate charge, by a third.
xmp3 copy pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp3half copy pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* Cascode on the copy. Without it the copy's drain sits on nbias while MP1's follows the
* supply, and its channel-length modulation moves the outputs 0.5% over the supply range.
* Wide and short, in weak inversion, so it keeps 0.3 V (slow, 1.14 V) above nbias.
xmpcas nbias pcas copy copy sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Cascode gate a fixed VSG below vdd, so the copy keeps about 0.4 V across it at every supply.
* The diode is long and narrow for a VSG near 0.85 V at 1.9 uA.
xmpdiode pcas pcas vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The diode's sink must stay saturated for pcas to follow the supply. Fed from ncas it had
* 0.3 V of overdrive and fell into triode hot at ss, where pcas followed the supply only about
* half of the way. The sink now mirrors its own diode at under 0.2 V of overdrive, long for
* output resistance. Its current comes from a copy of MP1 (1.5 um of its 16 um), so the bias
* lives whenever the core runs: a cascode biased from the mirror it feeds had a second state
* with the mirror dead.
xmpsink pcas nlow vss vss sg13_lv_nmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmnlow nlow nlow vss vss sg13_lv_nmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmplow nlow pgate vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* input leg, one and a half units of each sink device
xmcas nbias ncas in vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmcashalf nbias ncas in vss sg13_lv_nmos w=20u l=2u ng=2 as=5.44p ad=3.04p ps=31.36u pd=20.76u
xmbot in nbias vss vss sg13_lv_nmos w=9u l=3.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
* The half unit is 5 um wide, because one of 4.5 um carried 0.43 of a full unit's current and
* raised every output by 4%. At 5 um the outputs lie within 1.6% of a whole-unit leg across the
* corners, which the search takes up.
xmbothalf in nbias vss vss sg13_lv_nmos w=5u l=3.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* cascode bias leg, a quarter of MP3 (one finger) at 5 uA
xmp4 ncas pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Long and narrow, so its VGS sits about one bottom-device saturation voltage above the
* cascode's: the bottom drains land near 0.25 V cold and 0.33 V hot at 1.31 times the current.
xmdiode ncas ncas vss vss sg13_lv_nmos w=0.9u l=3u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* wire estimates, both lines run past nine sinks
cwnbias nbias vss 50f
cwncas ncas vss 50f
cwcopy copy vss 10f
cwnlow nlow vss 5f
.ends umabias_mirror
