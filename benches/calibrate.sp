calibrate: the whole macro with the search logic in d_cosim, from the supply ramp to done
.include ip/umabias.spice
.include benches/cml_load.spice

* The analog rail ramps in 2 us. The bench logic and its drivers share that rail, as a lane
* tile's logic would, through a source of their own so that i(vdd) is the macro's alone.
.param t0 = {2u * 1.14 / vdd}
vdd vdd 0 pwl(0 0 2u {vdd})
vdig vdig 0 pwl(0 0 2u {vdd})
vlane lane 0 1.2
vgate vgate 0 1.0

* pin through 5 kohm onto 5 pF, reference through 50 ohm onto a 5 pF pad
vrextref rextref 0 {vref_rext}
rpin rextref rext 5k
cpin rext 0 5p
vrefsrc vrefsrc 0 {vref_cmp}
rref vrefsrc vref 50
cref vref 0 5p

* clock, 4 MHz through 50 ohm with 2 ns edges
vclk clk_src 0 pulse(0 1.2 50n 2n 2n 123n 250n)
rclk clk_src clk_pad 50
xclk1 clk_b clk_pad vdig 0 sg13g2_inv_1
xclk2 clk clk_b vdig 0 sg13g2_inv_1

* reset released at t0, when the programmed ramp passes 1.14 V
vrst rst_src 0 pwl(0 1.2 {t0} 1.2 {t0 + 2n} 0)
xrst rst_n rst_src vdig 0 sg13g2_inv_1

* comparator output into the logic
xcmpbuf cmp_sense cmp_out vdig 0 sg13g2_buf_2

* power-down from the tile, low throughout, to the macro and the logic; every lane on
vpd pd_src 0 0
xbpd pd pd_src vdig 0 sg13g2_buf_2
xben lanes_on vdig vdig 0 sg13g2_buf_2

* search logic
.model logic_in adc_bridge(in_low=0.4 in_high=0.8)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.model sar d_cosim simulation="$ROOT/build/umabias_sar_cosim.so"
abridge_in [pd cmp_sense rst_n clk] [pd_d cmp_d rst_d clk_d] logic_in
asar [pd_d cmp_d rst_d clk_d] [hold_d fail_d done_d strobe_d rep_d t5_d t4_d t3_d t2_d t1_d t0_d] sar
abridge_out [hold_d fail_d done_d strobe_d rep_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [hold_a fail_a done_a strobe_a rep_a t5_a t4_a t3_a t2_a t1_a t0_a] logic_out

* kit buffers between the bridges and the analog inputs
xbhold hold hold_a vdig 0 sg13g2_buf_2
xbfail cal_fail fail_a vdig 0 sg13g2_buf_2
xbdone done done_a vdig 0 sg13g2_buf_2
xbstrobe cmp_clk strobe_a vdig 0 sg13g2_buf_2
xbrep rep_en rep_a vdig 0 sg13g2_buf_2
xbt5 trim5 t5_a vdig 0 sg13g2_buf_2
xbt4 trim4 t4_a vdig 0 sg13g2_buf_2
xbt3 trim3 t3_a vdig 0 sg13g2_buf_2
xbt2 trim2 t2_a vdig 0 sg13g2_buf_2
xbt1 trim1 t1_a vdig 0 sg13g2_buf_2
xbt0 trim0 t0_a vdig 0 sg13g2_buf_2

* outputs into CML pair stand-ins
vmeas0 tail0 out0 0
vmeas1 tail1 out1 0
vmeas2 tail2 out2 0
vmeas3 tail3 out3 0
vmeas4 tail4 out4 0
vmeas5 tail5 out5 0
vmeas6 tail6 out6 0
vmeas7 tail7 out7 0
xload0 tail0 lane vgate 0 cml_load
xload1 tail1 lane vgate 0 cml_load
xload2 tail2 lane vgate 0 cml_load
xload3 tail3 lane vgate 0 cml_load
xload4 tail4 lane vgate 0 cml_load
xload5 tail5 lane vgate 0 cml_load
xload6 tail6 lane vgate 0 cml_load
xload7 tail7 lane vgate 0 cml_load

xdut vdd 0 out0 out1 out2 out3 out4 out5 out6 out7 rext vref
+ trim0 trim1 trim2 trim3 trim4 trim5 rep_en hold pd
+ lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on cmp_clk cmp_out umabias

.control
save v(clk) v(done) v(cal_fail) v(rep_en) v(cmp_clk) v(rext) v(xdut.vb) v(xdut.nbias) i(vdd)
+ i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) i(vmeas4) i(vmeas5) i(vmeas6) i(vmeas7)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 5n 13.5u uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata calibrate.txt v(clk) v(done) v(cal_fail) v(rep_en) v(cmp_clk) v(rext) v(xdut.vb) v(xdut.nbias) i(vdd)
+ i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) i(vmeas4) i(vmeas5) i(vmeas6) i(vmeas7)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
