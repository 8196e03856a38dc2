* umabias_trimdrive: gate drivers of the six bypass switches on a rail that does not follow vdd
.subckt umabias_trimdrive vdd vss pgate trim0 trim1 trim2 trim3 trim4 trim5
+ gate0 gate1 gate2 gate3 gate4 gate5

* Rail for the switch gates. A copy of half the core current into two NMOS diodes sets vhigh
* near 0.93 V at ss, 0 C and code 63, where the source keeps 0.2 V of VSD at 1.14 V, so the
* switches' on-resistance no longer moves with the supply. At ss, 85 C and code 63 the stack
* asks for 1.02 V, and at 1.14 V the source runs short of VSD and vhigh falls 58 mV, a third of
* the supply's move. At ff and 85 C vhigh sits near 0.73 V. The MSB's switch sits highest in
* the string, so a lower rail costs it more overdrive than bit 0's, and three weak-inversion
* diodes (0.5 V at ff) took the step from 31 to 32 down to 2% of a code. The stack tracks the
* switches' threshold across process. The drivers draw no static current, so all of the
* source's current is free to recharge the switch gates (3 pF for bit 0) after a code change.
xmsource vhigh pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmupper vhigh vhigh stack vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmlower stack stack vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Two inverters a bit on vhigh. The input stage takes the tile's logic level, which may sit
* above vhigh: its PMOS is then off with VSG below zero. It is near minimum size, since it only
* drives the output stage. The output stage's PMOS passes far more than the source's 5 uA to
* 18 uA, so the rail and not the driver sets how fast the gates charge, and its NMOS empties
* bit 0's 3 pF of gate in under 10 ns.
xmin0p first0 trim0 vhigh vhigh sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin0n first0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmout0p gate0 first0 vhigh vhigh sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout0n gate0 first0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmin1p first1 trim1 vhigh vhigh sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin1n first1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmout1p gate1 first1 vhigh vhigh sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout1n gate1 first1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmin2p first2 trim2 vhigh vhigh sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin2n first2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmout2p gate2 first2 vhigh vhigh sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout2n gate2 first2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmin3p first3 trim3 vhigh vhigh sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin3n first3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmout3p gate3 first3 vhigh vhigh sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout3n gate3 first3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmin4p first4 trim4 vhigh vhigh sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin4n first4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmout4p gate4 first4 vhigh vhigh sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout4n gate4 first4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmin5p first5 trim5 vhigh vhigh sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin5n first5 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmout5p gate5 first5 vhigh vhigh sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmout5n gate5 first5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates, the gate lines run the length of the switch row
cwhigh vhigh vss 20f
cwgate0 gate0 vss 20f
cwgate1 gate1 vss 20f
cwgate2 gate2 vss 20f
cwgate3 gate3 vss 20f
cwgate4 gate4 vss 20f
cwgate5 gate5 vss 20f
.ends umabias_trimdrive
