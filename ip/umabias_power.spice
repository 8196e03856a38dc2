* umabias_power: the pd input, its vdd-level controls and the clamps that hold the macro off
.subckt umabias_power vdd vss pd down up c1 c2 vb nbias ncas

* pd inverter, on a rail one NMOS diode below vdd
* With pd at 1.14 V and vdd at 1.32 V the diode and the inverter's PMOS share the 0.18 V in
* weak inversion. At fast the stage then draws 0.5 nA, against 7.6 nA for the same inverter on
* vdd. pd meets only this PMOS and NMOS gates.
xmdrop vdd vdd low vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlowp pd_n pd low vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlown pd_n pd vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* level shifter
* Short, wide pull-downs against long loads, so the latch flips with pd at 1.14 V and pd_n a
* threshold below vdd.
xmsetn set pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmresetn reset pd_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsetp set reset vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmresetp reset set vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* down and up drivers
xmdownp down set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdownn down set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmupp up down vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmupn up down vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* core clamps
* c1 and c2 at vdd turn off MP1, MP2 and everything that copies them (MP3, MP4, the trim
* drive's rail, the start-up's sense and the OTA's tail).
xmc1 c1 up vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc2 c2 up vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvb vb down vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nbias release
* A copy of the core current charges awake after each release, and nbias stays clamped until
* awake crosses the first inverter's threshold, 0.4 us to 0.8 us after the core has come up. By
* then ncas, released with the core, has charged the cascode gates. With both lines released
* together the outputs overshot by 68%. The delay tracks the corner, since it comes from the
* core current itself.
xmcopy awake c1 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmclear awake down vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcawake awake vss cap_cmim w=18u l=18u

* Minimum first stage. awake crosses its threshold slowly, which costs a short crowbar current
* once a wake, but with 1 um devices here the tempco operating point at the crossing corner failed
* at every gmin step.
xmwake1p wake1 awake vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmwake1n wake1 awake vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmwake2p wake2 wake1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmwake2n wake2 wake1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmwake3p mirror_off wake2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmwake3n mirror_off wake2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* mirror clamps, ncas on down
xmnbias nbias mirror_off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmncas ncas down vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
cwpd pd vss 2f
cwpdn pd_n vss 1f
cwset set vss 1f
cwreset reset vss 1f
cwdown down vss 20f
cwup up vss 20f
cwoff mirror_off vss 5f
.ends umabias_power
