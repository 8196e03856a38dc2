tempco: one output at the reset code, operating point at one temperature
.include ip/umabias.spice
.include benches/cml_load.spice

vdd vdd 0 {vdd}
vlane lane 0 1.2
vgate vgate 0 1.0
vrextref rextref 0 {vref_rext}
rpin rextref rext 5k
vrefsrc vref 0 {vref_cmp}

* reset code 42, replica off, strobe low
xb0 trim0 0 vdd 0 sg13g2_buf_2
xb1 trim1 vdd vdd 0 sg13g2_buf_2
xb2 trim2 0 vdd 0 sg13g2_buf_2
xb3 trim3 vdd vdd 0 sg13g2_buf_2
xb4 trim4 0 vdd 0 sg13g2_buf_2
xb5 trim5 vdd vdd 0 sg13g2_buf_2
xbrep rep_en 0 vdd 0 sg13g2_buf_2
xbclk cmp_clk 0 vdd 0 sg13g2_buf_2

* code held, powered up, every lane on
xbufhold hold vdd vdd 0 sg13g2_buf_2
xbufpd pd 0 vdd 0 sg13g2_buf_2
xbufen lanes_on vdd vdd 0 sg13g2_buf_2

vmeas tail out0 0
xload tail lane vgate 0 cml_load
xload1 tail1 lane vgate 0 cml_load
xload2 tail2 lane vgate 0 cml_load
xload3 tail3 lane vgate 0 cml_load
xload4 tail4 lane vgate 0 cml_load
xload5 tail5 lane vgate 0 cml_load
xload6 tail6 lane vgate 0 cml_load
xload7 tail7 lane vgate 0 cml_load
xdut vdd 0 out0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 rext vref
+ trim0 trim1 trim2 trim3 trim4 trim5 rep_en hold pd
+ lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on cmp_clk cmp_out umabias

* The bench runs this deck at 0 C and at 85 C, each time with every node seeded from a
* start-up transient at that temperature, and takes the ratio.
.control
op
let output_ua = vmeas#branch * 1e6
let vb_v = v(xdut.vb)
let c1_v = v(xdut.c1)
echo "output_ua = $&output_ua"
echo "vb_v = $&vb_v"
echo "c1_v = $&c1_v"
.endc
.end
