* umabias_comparator: StrongARM latch with an SR latch behind it
.subckt umabias_comparator vdd vss inp inn clk out

* input filters
* Equal RC at both inputs: during the decision the kickback lands on these capacitors, not on
* the unequal source impedances of the pin and the reference.
xrinp inp gp vss rppd w=0.5e-6 l=19e-6 b=0
xrinn inn gn vss rppd w=0.5e-6 l=19e-6 b=0
xcinp gp vss cap_cmim w=26e-6 l=26e-6
xcinn gn vss cap_cmim w=26e-6 l=26e-6

* tail switch
xmtail tail clk vss vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=2
+ as=1.36e-12 ad=0.76e-12 ps=9.36e-6 pd=4.76e-6

* input pair, 2 um long for matching
* inp is 5% wider than inn so the trip sits about 4 mV below the reference.
xminp da gp tail vss sg13_lv_nmos w=8.4e-6 l=2e-6 ng=2
+ as=2.856e-12 ad=1.596e-12 ps=18.16e-6 pd=9.16e-6
xminn db gn tail vss sg13_lv_nmos w=8e-6 l=2e-6 ng=2
+ as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6

* regenerative pair, long enough to keep their offset small at the input
xmna outa outb da vss sg13_lv_nmos w=2e-6 l=0.5e-6
+ as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmnb outb outa db vss sg13_lv_nmos w=2e-6 l=0.5e-6
+ as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmpa outa outb vdd vdd sg13_lv_pmos w=2e-6 l=0.5e-6
+ as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmpb outb outa vdd vdd sg13_lv_pmos w=2e-6 l=0.5e-6
+ as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

* precharge
xmca outa clk vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmcb outb clk vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmcda da clk vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmcdb db clk vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

* SR latch, outa sets and outb resets
xmsp1 q outa vdd vdd sg13_lv_pmos w=0.6e-6 l=0.13e-6
+ as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6
xmsp2 q qb vdd vdd sg13_lv_pmos w=0.6e-6 l=0.13e-6
+ as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6
xmsn1 q outa sx vss sg13_lv_nmos w=0.6e-6 l=0.13e-6
+ as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6
xmsn2 sx qb vss vss sg13_lv_nmos w=0.6e-6 l=0.13e-6
+ as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6
xmrp1 qb outb vdd vdd sg13_lv_pmos w=0.6e-6 l=0.13e-6
+ as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6
xmrp2 qb q vdd vdd sg13_lv_pmos w=0.6e-6 l=0.13e-6
+ as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6
xmrn1 qb outb rx vss sg13_lv_nmos w=0.6e-6 l=0.13e-6
+ as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6
xmrn2 rx q vss vss sg13_lv_nmos w=0.6e-6 l=0.13e-6
+ as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6

* output driver
xmop out qb vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6
+ as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmon out qb vss vss sg13_lv_nmos w=1e-6 l=0.13e-6
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

* wire estimate
cwa outa vss 2f
cwb outb vss 2f
cwq q vss 1f
cwqb qb vss 1f
cwo out vss 5f
.ends umabias_comparator
