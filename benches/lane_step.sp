lane_step: one lane's tail pulled to ground and let go, the others in their CML pairs
.include ip/umabias.spice
.include benches/cml_load.spice

vdd vdd 0 {vdd}

xdut vdd 0 out0 out1 out2 out3 out4 out5 out6 out7 rext vref
+ trim0 trim1 trim2 trim3 trim4 trim5 rep_en hold pd
+ lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on cmp_clk cmp_out umabias

* reset code 42 through kit buffers on vdd
xbuf0 trim0 0 vdd 0 sg13g2_buf_2
xbuf1 trim1 vdd vdd 0 sg13g2_buf_2
xbuf2 trim2 0 vdd 0 sg13g2_buf_2
xbuf3 trim3 vdd vdd 0 sg13g2_buf_2
xbuf4 trim4 0 vdd 0 sg13g2_buf_2
xbuf5 trim5 vdd vdd 0 sg13g2_buf_2

* replica off and comparator idle
xbufrep rep_en 0 vdd 0 sg13g2_buf_2
xbufclk cmp_clk 0 vdd 0 sg13g2_buf_2

* code held, powered up, every lane on
xbufhold hold vdd vdd 0 sg13g2_buf_2
xbufpd pd 0 vdd 0 sg13g2_buf_2
xbufen lanes_on vdd vdd 0 sg13g2_buf_2

* bench references onto their pads
vrefsource vref_in 0 {vref_cmp}
rvref vref_in vref 50
cvref vref 0 5p
vrextsource rext_in 0 {vref_rext}
rrext rext_in rext 5k
crext rext 0 5p

* Lane 0's pair takes its gates from a source through 1 kohm. The source stays at 1.0 V in the
* start-up, and the bench gives it its edges, so out0 falls from the tail voltage to ground
* when the pair turns off and comes back when it turns on.
vlane lane 0 1.2
vgate vgate 0 1.0
vstep step 0 pulse(1.0 1.0 0 1n 1n 1 2)
rstep step gate0 1k
xload0 out0 lane gate0 0 cml_load

* the other lanes, out1 through an ammeter
vsense tail1 out1 0
xload1 tail1 lane vgate 0 cml_load
xload2 out2 lane vgate 0 cml_load
xload3 out3 lane vgate 0 cml_load
xload4 out4 lane vgate 0 cml_load
xload5 out5 lane vgate 0 cml_load
xload6 out6 lane vgate 0 cml_load
xload7 out7 lane vgate 0 cml_load

* The bench runs this deck with every node seeded from a start-up transient and checks the
* transient's first point against it. Pull at 0.5 us, release at 2.5 us.
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save vsense#branch out0 xdut.ncas xdut.vb xdut.c1
alter @vstep[pulse] = [ 1.0 0 0.5u 1n 1n 2u 10u ]
tran 1n 4.5u 0 5n
let out1_ua = vsense#branch * 1e6
let ncas_v = v(xdut.ncas)
wrdata lane_step.txt out1_ua ncas_v v(out0)
let vb_v = v(xdut.vb)[0]
let c1_v = v(xdut.c1)[0]
echo "vb_v = $&vb_v"
echo "c1_v = $&c1_v"
.endc
.end
