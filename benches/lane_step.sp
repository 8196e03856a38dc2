lane_step: hold raised, then lane 0 switched off and on, its tail pulled to ground and let go, and the replica switched off
.include ip/umabias.spice
.include benches/cml_load.spice

* The bench sets the code as a step of the Gray-ordered sweep that its search runs
.param step=51
vdd vdd 0 {vdd}

xdut vdd 0 out0 out1 out2 out3 out4 out5 out6 out7 rext vref
+ trim0 trim1 trim2 trim3 trim4 trim5 rep_en hold pd
+ lane0 lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on cmp_clk cmp_out umabias

* trim code through kit buffers on vdd, one bit flipping between neighbouring steps
vstep step 0 {step}
bbit0 bit0 0 v = pwl(v(step), 0,0, 1,1.2, 2,1.2, 3,0, 4,0, 5,1.2, 6,1.2, 7,0, 8,0, 9,1.2, 10,1.2, 11,0, 12,0, 13,1.2, 14,1.2, 15,0,
+ 16,0, 17,1.2, 18,1.2, 19,0, 20,0, 21,1.2, 22,1.2, 23,0, 24,0, 25,1.2, 26,1.2, 27,0, 28,0, 29,1.2, 30,1.2, 31,0,
+ 32,0, 33,1.2, 34,1.2, 35,0, 36,0, 37,1.2, 38,1.2, 39,0, 40,0, 41,1.2, 42,1.2, 43,0, 44,0, 45,1.2, 46,1.2, 47,0,
+ 48,0, 49,1.2, 50,1.2, 51,0, 52,0, 53,1.2, 54,1.2, 55,0, 56,0, 57,1.2, 58,1.2, 59,0, 60,0, 61,1.2, 62,1.2, 63,0)
xbuf0 trim0 bit0 vdd 0 sg13g2_buf_2
bbit1 bit1 0 v = pwl(v(step), 0,0, 1,0, 2,1.2, 3,1.2, 4,1.2, 5,1.2, 6,0, 7,0, 8,0, 9,0, 10,1.2, 11,1.2, 12,1.2, 13,1.2, 14,0, 15,0,
+ 16,0, 17,0, 18,1.2, 19,1.2, 20,1.2, 21,1.2, 22,0, 23,0, 24,0, 25,0, 26,1.2, 27,1.2, 28,1.2, 29,1.2, 30,0, 31,0,
+ 32,0, 33,0, 34,1.2, 35,1.2, 36,1.2, 37,1.2, 38,0, 39,0, 40,0, 41,0, 42,1.2, 43,1.2, 44,1.2, 45,1.2, 46,0, 47,0,
+ 48,0, 49,0, 50,1.2, 51,1.2, 52,1.2, 53,1.2, 54,0, 55,0, 56,0, 57,0, 58,1.2, 59,1.2, 60,1.2, 61,1.2, 62,0, 63,0)
xbuf1 trim1 bit1 vdd 0 sg13g2_buf_2
bbit2 bit2 0 v = pwl(v(step), 0,0, 1,0, 2,0, 3,0, 4,1.2, 5,1.2, 6,1.2, 7,1.2, 8,1.2, 9,1.2, 10,1.2, 11,1.2, 12,0, 13,0, 14,0, 15,0,
+ 16,0, 17,0, 18,0, 19,0, 20,1.2, 21,1.2, 22,1.2, 23,1.2, 24,1.2, 25,1.2, 26,1.2, 27,1.2, 28,0, 29,0, 30,0, 31,0,
+ 32,0, 33,0, 34,0, 35,0, 36,1.2, 37,1.2, 38,1.2, 39,1.2, 40,1.2, 41,1.2, 42,1.2, 43,1.2, 44,0, 45,0, 46,0, 47,0,
+ 48,0, 49,0, 50,0, 51,0, 52,1.2, 53,1.2, 54,1.2, 55,1.2, 56,1.2, 57,1.2, 58,1.2, 59,1.2, 60,0, 61,0, 62,0, 63,0)
xbuf2 trim2 bit2 vdd 0 sg13g2_buf_2
bbit3 bit3 0 v = pwl(v(step), 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,1.2, 9,1.2, 10,1.2, 11,1.2, 12,1.2, 13,1.2, 14,1.2, 15,1.2,
+ 16,1.2, 17,1.2, 18,1.2, 19,1.2, 20,1.2, 21,1.2, 22,1.2, 23,1.2, 24,0, 25,0, 26,0, 27,0, 28,0, 29,0, 30,0, 31,0,
+ 32,0, 33,0, 34,0, 35,0, 36,0, 37,0, 38,0, 39,0, 40,1.2, 41,1.2, 42,1.2, 43,1.2, 44,1.2, 45,1.2, 46,1.2, 47,1.2,
+ 48,1.2, 49,1.2, 50,1.2, 51,1.2, 52,1.2, 53,1.2, 54,1.2, 55,1.2, 56,0, 57,0, 58,0, 59,0, 60,0, 61,0, 62,0, 63,0)
xbuf3 trim3 bit3 vdd 0 sg13g2_buf_2
bbit4 bit4 0 v = pwl(v(step), 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0, 9,0, 10,0, 11,0, 12,0, 13,0, 14,0, 15,0,
+ 16,1.2, 17,1.2, 18,1.2, 19,1.2, 20,1.2, 21,1.2, 22,1.2, 23,1.2, 24,1.2, 25,1.2, 26,1.2, 27,1.2, 28,1.2, 29,1.2, 30,1.2, 31,1.2,
+ 32,1.2, 33,1.2, 34,1.2, 35,1.2, 36,1.2, 37,1.2, 38,1.2, 39,1.2, 40,1.2, 41,1.2, 42,1.2, 43,1.2, 44,1.2, 45,1.2, 46,1.2, 47,1.2,
+ 48,0, 49,0, 50,0, 51,0, 52,0, 53,0, 54,0, 55,0, 56,0, 57,0, 58,0, 59,0, 60,0, 61,0, 62,0, 63,0)
xbuf4 trim4 bit4 vdd 0 sg13g2_buf_2
bbit5 bit5 0 v = pwl(v(step), 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0, 9,0, 10,0, 11,0, 12,0, 13,0, 14,0, 15,0,
+ 16,0, 17,0, 18,0, 19,0, 20,0, 21,0, 22,0, 23,0, 24,0, 25,0, 26,0, 27,0, 28,0, 29,0, 30,0, 31,0,
+ 32,1.2, 33,1.2, 34,1.2, 35,1.2, 36,1.2, 37,1.2, 38,1.2, 39,1.2, 40,1.2, 41,1.2, 42,1.2, 43,1.2, 44,1.2, 45,1.2, 46,1.2, 47,1.2,
+ 48,1.2, 49,1.2, 50,1.2, 51,1.2, 52,1.2, 53,1.2, 54,1.2, 55,1.2, 56,1.2, 57,1.2, 58,1.2, 59,1.2, 60,1.2, 61,1.2, 62,1.2, 63,1.2)
xbuf5 trim5 bit5 vdd 0 sg13g2_buf_2

* The control block gives hold, the replica's enable, lane 0's enable and its pair's gates their
* edges, so the start-up that seeds the deck and the search see none.
vrep rep_in 0 pulse(1.2 1.2 0 2n 2n 1 2)
xbufrep rep_en rep_in vdd 0 sg13g2_buf_2
ven0 en0_in 0 pulse(1.2 1.2 0 2n 2n 1 2)
xbufen0 lane0 en0_in vdd 0 sg13g2_buf_2
xbufen lanes_on vdd vdd 0 sg13g2_buf_2

* comparator idle, powered up
vhold hold_in 0 pulse(0 0 0 2n 2n 1 2)
xbufhold hold hold_in vdd 0 sg13g2_buf_2
xbufclk cmp_clk 0 vdd 0 sg13g2_buf_2
xbufpd pd 0 vdd 0 sg13g2_buf_2

* references onto their pads, the pin through an ammeter
vrefsource vref_in 0 {vref_cmp}
rvref vref_in vref 50
cvref vref 0 5p
vrextsource rext_in 0 {vref_rext}
rrext rext_in pin 5k
vmeasrep pin rext 0
crext rext 0 5p

* Every output into a CML pair with its gates 50 mV below the rail, each through an ammeter,
* which puts the tails at 0.55 V (slow) to 0.9 V (fast). Lane 0's gates come through 1 kohm, and
* at 0 V the pair is off and the sink pulls its tail to ground, from 34.5 us to 40.5 us.
vlane lane 0 1.2
vgate vgate 0 {vdd - 0.05}
vpair pair 0 pwl(0 {vdd - 0.05} 34.5u {vdd - 0.05} 34.502u 0 40.502u 0 40.504u {vdd - 0.05})
rpair pair gate0 1k
vmeas0 tail0 out0 0
xload0 tail0 lane gate0 0 cml_load
vmeas1 tail1 out1 0
xload1 tail1 lane vgate 0 cml_load
vmeas2 tail2 out2 0
xload2 tail2 lane vgate 0 cml_load
vmeas3 tail3 out3 0
xload3 tail3 lane vgate 0 cml_load
vmeas4 tail4 out4 0
xload4 tail4 lane vgate 0 cml_load
vmeas5 tail5 out5 0
xload5 tail5 lane vgate 0 cml_load
vmeas6 tail6 out6 0
xload6 tail6 lane vgate 0 cml_load
vmeas7 tail7 out7 0
xload7 tail7 lane vgate 0 cml_load

* The bench runs this deck from a 1 us supply ramp at the code that its search found, because
* the operating point at the crossing corner failed even in the search's state. The macro
* settles with hold low as during the search, and hold rises at 8 us. Lane 0 is off at 16 us and
* on at 20.5 us, its tail is pulled to ground at 34.5 us and let go at 40.5 us, and the replica
* is off at 48.5 us.
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save vmeas0#branch vmeas1#branch vmeas2#branch vmeas3#branch vmeas4#branch vmeas5#branch vmeas6#branch vmeas7#branch vmeasrep#branch out1 xdut.vb xdut.c1
alter @vhold[pulse] = [ 0 1.2 8u 2n 2n 1 2 ]
alter @ven0[pulse] = [ 1.2 0 16u 2n 2n 4.5u 1 ]
alter @vrep[pulse] = [ 1.2 0 48.5u 2n 2n 1 2 ]
tran 2n 52.5u 0 20n
wrdata lane_step.txt vmeas0#branch vmeas1#branch vmeas2#branch vmeas3#branch vmeas4#branch vmeas5#branch vmeas6#branch vmeas7#branch vmeasrep#branch
meas tran vb_v find v(xdut.vb) at=7.9u
meas tran c1_v find v(xdut.c1) at=7.9u
meas tran tail_v find v(out1) at=7.9u
echo "vb_v = $&vb_v"
echo "c1_v = $&c1_v"
echo "tail_v = $&tail_v"
.endc
.end
