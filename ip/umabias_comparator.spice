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
* A weak tail slows the integration phase, so the input pair builds up enough gain before the
* latch engages to keep the regenerative pair's mismatch small at the input.
xmtail tail clk vss vss sg13_lv_nmos w=0.5e-6 l=2e-6
+ as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6

* input pair, 25 um2 each for 1.1 mV offset sigma
* inp is 5.2% wider than inn so the trip sits about 4 mV below the reference.
xminp da gp tail vss sg13_lv_nmos w=10.52e-6 l=2.4e-6 ng=2
+ as=3.5768e-12 ad=1.9988e-12 ps=22.4e-6 pd=11.28e-6
xminn db gn tail vss sg13_lv_nmos w=10e-6 l=2.4e-6 ng=2
+ as=3.4e-12 ad=1.9e-12 ps=21.36e-6 pd=10.76e-6

* regenerative pairs
xmna outa outb da vss sg13_lv_nmos w=8e-6 l=1e-6 ng=2
+ as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6
xmnb outb outa db vss sg13_lv_nmos w=8e-6 l=1e-6 ng=2
+ as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6
xmpa outa outb vdd vdd sg13_lv_pmos w=2e-6 l=2e-6
+ as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmpb outb outa vdd vdd sg13_lv_pmos w=2e-6 l=2e-6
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

* decision inverters
* Inverters isolate the latch nodes from the SR latch, whose gate loads depend on its state
* and would otherwise add a few millivolts of hysteresis.
xmiap latchset outa vdd vdd sg13_lv_pmos w=0.6e-6 l=0.13e-6
+ as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6
xmian latchset outa vss vss sg13_lv_nmos w=0.4e-6 l=0.13e-6
+ as=0.136e-12 ad=0.136e-12 ps=1.48e-6 pd=1.48e-6
xmibp latchreset outb vdd vdd sg13_lv_pmos w=0.6e-6 l=0.13e-6
+ as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6
xmibn latchreset outb vss vss sg13_lv_nmos w=0.4e-6 l=0.13e-6
+ as=0.136e-12 ad=0.136e-12 ps=1.48e-6 pd=1.48e-6

* NOR SR latch
xmsp1 sx latchreset vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmsp2 q qb sx vdd sg13_lv_pmos w=1e-6 l=0.13e-6
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmsn1 q latchreset vss vss sg13_lv_nmos w=0.4e-6 l=0.13e-6
+ as=0.136e-12 ad=0.136e-12 ps=1.48e-6 pd=1.48e-6
xmsn2 q qb vss vss sg13_lv_nmos w=0.4e-6 l=0.13e-6
+ as=0.136e-12 ad=0.136e-12 ps=1.48e-6 pd=1.48e-6
xmrp1 rx latchset vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmrp2 qb q rx vdd sg13_lv_pmos w=1e-6 l=0.13e-6
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xmrn1 qb latchset vss vss sg13_lv_nmos w=0.4e-6 l=0.13e-6
+ as=0.136e-12 ad=0.136e-12 ps=1.48e-6 pd=1.48e-6
xmrn2 qb q vss vss sg13_lv_nmos w=0.4e-6 l=0.13e-6
+ as=0.136e-12 ad=0.136e-12 ps=1.48e-6 pd=1.48e-6

* output driver
xmop out qb vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6
+ as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmon out qb vss vss sg13_lv_nmos w=1e-6 l=0.13e-6
+ as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

* wire estimate
cwa outa vss 2f
cwb outb vss 2f
cwsr latchset vss 1f
cwrr latchreset vss 1f
cwq q vss 1f
cwqb qb vss 1f
cwo out vss 5f
.ends umabias_comparator
