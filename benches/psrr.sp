psrr: out0 against ripple on vdd, AC from a seeded operating point
.include ip/umabias.spice
.include benches/cml_load.spice

vdd vdd 0 {vdd}

* The ripple source sits between the supply and the macro's rail, which also feeds the
* buffers, because a lane tile's logic shares the analog rail.
vripple vdd rail dc 0 ac 1

xdut rail 0 out0 out1 out2 out3 out4 out5 out6 out7 rext vref
+ trim0 trim1 trim2 trim3 trim4 trim5 rep_en hold pd
+ lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on cmp_clk cmp_out umabias

* reset code 42 through kit buffers on the rail
xbuf0 trim0 0 rail 0 sg13g2_buf_2
xbuf1 trim1 rail rail 0 sg13g2_buf_2
xbuf2 trim2 0 rail 0 sg13g2_buf_2
xbuf3 trim3 rail rail 0 sg13g2_buf_2
xbuf4 trim4 0 rail 0 sg13g2_buf_2
xbuf5 trim5 rail rail 0 sg13g2_buf_2

* replica off and comparator idle
xbufrep rep_en 0 rail 0 sg13g2_buf_2
xbufclk cmp_clk 0 rail 0 sg13g2_buf_2

* code held, powered up, every lane on
xbufhold hold rail rail 0 sg13g2_buf_2
xbufpd pd 0 rail 0 sg13g2_buf_2
xbufen lanes_on rail rail 0 sg13g2_buf_2

* bench references onto their pads
vrefsource vref_in 0 {vref_cmp}
rvref vref_in vref 50
cvref vref 0 5p
vrextsource rext_in 0 {vref_rext}
rrext rext_in rext 5k
crext rext 0 5p

* every output into a CML pair on the lane's own quiet supply, out0 through an ammeter
vlane lane 0 1.2
vgate vgate 0 1.0
vsense tail0 out0 0
xload0 tail0 lane vgate 0 cml_load
xload1 out1 lane vgate 0 cml_load
xload2 out2 lane vgate 0 cml_load
xload3 out3 lane vgate 0 cml_load
xload4 out4 lane vgate 0 cml_load
xload5 out5 lane vgate 0 cml_load
xload6 out6 lane vgate 0 cml_load
xload7 out7 lane vgate 0 cml_load

* The bench runs this deck with every node seeded from a start-up transient, and checks the
* operating point against it. The sweep holds exactly 1 kHz and 100 MHz.
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let output_ua = vsense#branch * 1e6
let vb_v = v(xdut.vb)
let c1_v = v(xdut.c1)
echo "output_ua = $&output_ua"
echo "vb_v = $&vb_v"
echo "c1_v = $&c1_v"

ac dec 40 100 1g
let frequency_hz = real(frequency)
let ua_per_v = abs(vsense#branch) * 1e6
wrdata psrr.txt ua_per_v
meas ac low_ua_per_v find ua_per_v at=1k
meas ac high_ua_per_v find ua_per_v at=100meg
let peak_ua_per_v = vecmax(ua_per_v)
let peak_hz = vecmax(frequency_hz * (ua_per_v ge peak_ua_per_v))
echo "low_ua_per_v = $&low_ua_per_v"
echo "peak_ua_per_v = $&peak_ua_per_v"
echo "peak_hz = $&peak_hz"
echo "high_ua_per_v = $&high_ua_per_v"
.endc
.end
