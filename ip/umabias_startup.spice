* umabias_startup: pulls vb up until a copy of the core current flows from c1
.subckt umabias_startup vdd vss vb c1

* sense, one finger of MP1, so it follows the core without the mirror's lag
xmsense sense c1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Weak pull-down, 0.5 uA to 0.7 uA. The sense outweighs it above about a tenth of the
* final core current, and it is all the cell draws after release.
xmpull1 sense vdd stack1 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpull2 stack1 vdd stack2 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpull3 stack2 vdd stack3 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpull4 stack3 vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Injector, 30 uA to 37 uA into the 9.6 pF on vb. Its gate is the sense node itself, so
* it throttles as the core comes up. Twice as wide doubled the overshoot on a 1 us ramp.
xminj vb sense vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimate
cws sense vss 5f
.ends umabias_startup
