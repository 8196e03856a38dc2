* umabias_startup: pulls vb up until a copy of the core current flows from c1
.subckt umabias_startup vdd vss vb c1 up

* sense, one finger of MP1, so it follows the core without the mirror's lag
xmsense sense c1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Weak pull-down, 0.5 uA to 0.7 uA. The sense outweighs it above about a tenth of the
* final core current, and it is all the cell draws after release. Its gates are on up, so it
* is cut in power-down.
xmpull1 sense up stack1 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpull2 stack1 up stack2 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpull3 stack2 up stack3 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpull4 stack3 up vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Injector into the 9.6 pF on vb. Its gate is the sense node itself, so it throttles as the
* core comes up. The charge it puts on vb before it throttles sets the core's overshoot: at
* 1 um wide the core overshot by 97% (typical) and 143% (slow) on a 1 us ramp, and at 0.3 um
* by about 18% and 14%, while the core still settles within 0.5 us of the ramp's end at slow.
xminj vb sense vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* In power-down sense is held at vdd, so the injector is off, and every release starts from
* sense pulled low by the stack, so the start-up fires again.
xmhigh sense up vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire estimate
cws sense vss 5f
.ends umabias_startup
