Umabias output compliance and line regulation at one code and temperature
.include ip/umabias.spice
.include benches/cml_load.spice

.param code=42 drive=0.8
vdd vdd 0 {vdd}

xdut vdd 0 out0 out1 out2 out3 out4 out5 out6 out7 rext vref
+ trim0 trim1 trim2 trim3 trim4 trim5 rep_en hold pd
+ lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on cmp_clk cmp_out umabias

* trim code ahead of kit buffers on the analog rail, as a lane tile's logic would drive it
vbit0 bit0 0 {1.2 * (code - 2 * floor(code / 2))}
vbit1 bit1 0 {1.2 * (floor(code / 2) - 2 * floor(code / 4))}
vbit2 bit2 0 {1.2 * (floor(code / 4) - 2 * floor(code / 8))}
vbit3 bit3 0 {1.2 * (floor(code / 8) - 2 * floor(code / 16))}
vbit4 bit4 0 {1.2 * (floor(code / 16) - 2 * floor(code / 32))}
vbit5 bit5 0 {1.2 * (floor(code / 32) - 2 * floor(code / 64))}
xbuf0 trim0 bit0 vdd 0 sg13g2_buf_2
xbuf1 trim1 bit1 vdd 0 sg13g2_buf_2
xbuf2 trim2 bit2 vdd 0 sg13g2_buf_2
xbuf3 trim3 bit3 vdd 0 sg13g2_buf_2
xbuf4 trim4 bit4 vdd 0 sg13g2_buf_2
xbuf5 trim5 bit5 vdd 0 sg13g2_buf_2

* replica off and comparator idle
xbufrep rep_en 0 vdd 0 sg13g2_buf_2
xbufclk cmp_clk 0 vdd 0 sg13g2_buf_2

* Code held, powered up, every lane on. The legs' isolation is bypassed (hold low), because the
* seeded operating points failed at every gmin step with it engaged. At DC the isolation only
* carries the bottoms' own gate current, which lane_step reports as its hold step.
xbufhold hold 0 vdd 0 sg13g2_buf_2
xbufpd pd 0 vdd 0 sg13g2_buf_2
xbufen lanes_on vdd vdd 0 sg13g2_buf_2

* bench references onto their pads
vrefsource vref_in 0 {vref_cmp}
rvref vref_in vref 50
cvref vref 0 5p
vrextsource rext_in 0 {vref_rext}
rrext rext_in rext 5k
crext rext 0 5p

* Output under test, forced through 1 kohm. With a stiff source on out0 the first
* operating point failed at the slow corner and 85 C.
vforce force 0 {drive}
rforce force out0 1k

* the other outputs into CML pairs on their own lane supply
vlane lane 0 1.2
vgate vgate 0 1.0
xload1 out1 lane vgate 0 cml_load
xload2 out2 lane vgate 0 cml_load
xload3 out3 lane vgate 0 cml_load
xload4 out4 lane vgate 0 cml_load
xload5 out5 lane vgate 0 cml_load
xload6 out6 lane vgate 0 cml_load
xload7 out7 lane vgate 0 cml_load

* The bench sets the code and the drive that puts out0 at 0.7 V, and runs this deck with every
* node seeded from a start-up transient at the same code, drive and temperature. Its own
* analyses replace the control block below.
.control
op
.endc
.end
