Umabias output compliance and line regulation at one code and temperature
.include ip/umabias.spice
.include benches/cml_load.spice

.param code=42 drive=0.8
vdd vdd 0 {vdd}

xdut vdd 0 out0 out1 out2 out3 out4 out5 out6 out7 rext vref
+ trim0 trim1 trim2 trim3 trim4 trim5 rep_en cmp_clk cmp_out umabias

* trim code as logic levels ahead of the kit buffers
vbit0 bit0 0 {1.2 * (code - 2 * floor(code / 2))}
vbit1 bit1 0 {1.2 * (floor(code / 2) - 2 * floor(code / 4))}
vbit2 bit2 0 {1.2 * (floor(code / 4) - 2 * floor(code / 8))}
vbit3 bit3 0 {1.2 * (floor(code / 8) - 2 * floor(code / 16))}
vbit4 bit4 0 {1.2 * (floor(code / 16) - 2 * floor(code / 32))}
vbit5 bit5 0 {1.2 * (floor(code / 32) - 2 * floor(code / 64))}
vdig vdig 0 1.2
xbuf0 trim0 bit0 vdig 0 sg13g2_buf_2
xbuf1 trim1 bit1 vdig 0 sg13g2_buf_2
xbuf2 trim2 bit2 vdig 0 sg13g2_buf_2
xbuf3 trim3 bit3 vdig 0 sg13g2_buf_2
xbuf4 trim4 bit4 vdig 0 sg13g2_buf_2
xbuf5 trim5 bit5 vdig 0 sg13g2_buf_2

* replica off and comparator idle
xbufrep rep_en 0 vdig 0 sg13g2_buf_2
xbufclk cmp_clk 0 vdig 0 sg13g2_buf_2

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
* node seeded from a start-up transient at the same code, drive and temperature. A second
* analysis in one circuit once settled in a wrong state (103 uA instead of 99.4 uA at the slow
* corner), so the circuit is reset before each sweep, and each sweep starts at the seeded point.
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let nominal_ua = 0
let drive = 0
let supply = 0
let step = 0
let stop = 0
let steps = 0

* operating point
op
let nominal_ua = -i(vforce) * 1e6
let drive = v(force)
let supply = v(vdd)
let vb_v = v(xdut.vb)
let c1_v = v(xdut.c1)
echo "nominal_ua = $&nominal_ua"
echo "vb_v = $&vb_v"
echo "c1_v = $&c1_v"

* out0 down to 0.5 V, 2 mV past the end. The stop lies half a step beyond the last point,
* so rounding never drops that point.
reset
optran 0 1 1 0 0 0
let step = -0.202 / 20
let stop = drive - 0.202 + step / 2
dc vforce $&drive $&stop $&step
wrdata load_down.txt i(vforce)

* out0 up to the supply
reset
optran 0 1 1 0 0 0
let steps = ceil((supply + 0.002 - 0.7) / 0.01)
let step = (supply + 0.002 - 0.7) / steps
let stop = drive + step * (steps + 0.5)
dc vforce $&drive $&stop $&step
wrdata load_up.txt i(vforce)

* supply down to 1.14 V and up to 1.32 V, one point where the corner is at that end
reset
optran 0 1 1 0 0 0
dc vdd $&supply 1.139999 -0.01
wrdata line_down.txt i(vforce)
reset
optran 0 1 1 0 0 0
dc vdd $&supply 1.320001 0.01
wrdata line_up.txt i(vforce)
.endc
.end
