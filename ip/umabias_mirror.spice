* umabias_mirror: PMOS copy of the core current into the wide-swing cascode input leg
.subckt umabias_mirror vdd vss pgate nbias ncas

* copy of MP1, same unit and finger count
xmp3 copy pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* Cascode on the copy. Without it the copy's drain sits on nbias while MP1's follows the
* supply, and its channel-length modulation moves the outputs 0.5% over the supply range.
* Wide and short, in weak inversion, so it keeps 0.3 V (slow, 1.14 V) above nbias.
xmpcas nbias pcas copy copy sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Cascode gate a fixed VSG below vdd, so the copy keeps about 0.38 V across it at every supply.
* Hot at ss the sink falls into triode and the gate follows the supply only about 70% of the
* way. The diode is long and narrow for a VSG near 0.85 V at 2.7 uA. Its sink is xmdiode's width
* at twice its length, so it draws about half of the 5 uA bias leg. The sink takes its gate from
* ncas and not from nbias, so the bias lives whenever the core runs: a cascode biased from
* the mirror it feeds had a second state with the mirror dead.
xmpdiode pcas pcas vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpsink pcas ncas vss vss sg13_lv_nmos w=0.9u l=6u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* input leg, one unit of each sink device
xmcas nbias ncas in vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmbot in nbias vss vss sg13_lv_nmos w=9u l=3.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* cascode bias leg, a quarter of MP3 (one finger) at 5 uA
xmp4 ncas pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Long and narrow, so its VGS sits about one bottom-device saturation voltage above the
* cascode's: the bottom drains land near 0.25 V cold and 0.33 V hot at 1.31 times the current.
xmdiode ncas ncas vss vss sg13_lv_nmos w=0.9u l=3u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* wire estimates, both lines run past nine sinks
cwnbias nbias vss 50f
cwncas ncas vss 50f
cwcopy copy vss 10f
.ends umabias_mirror
