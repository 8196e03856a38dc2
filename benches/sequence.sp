sequence: the search logic in d_cosim against a patterned comparator

vsupply vdd 0 {vdd}

* 4 MHz clock through 50 ohm and a kit inverter pair
vclock clocksource 0 pulse(0 {vdd} 50n 2n 2n 123n 250n)
rclock clocksource clockin 50
xclock1 clockbar clockin vdd 0 sg13g2_inv_1
xclock2 clock clockbar vdd 0 sg13g2_inv_1

* reset released through a kit inverter at 400 ns
vreset resetsource 0 pwl(0 {vdd} 400n {vdd} 402n 0)
xreset rst_n resetsource vdd 0 sg13g2_inv_1

* comparator stand-in
* The decisions 1 0 1 1 0 1 are held across the sampling edges 10, 14, 18, 22, 25 and 28 after
* the release, so the search must end at code 45. Its check then reads code 44 as too low at
* edge 31 and code 47 as too high at edge 34.
vdecision cmp_out 0 pwl(0 {vdd} 3.3u {vdd} 3.302u 0 4.3u 0 4.302u {vdd} 6.175u {vdd} 6.177u 0
+ 6.925u 0 6.927u {vdd} 8.425u {vdd} 8.427u 0)

* search logic and bridges
.model logic_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.model sar d_cosim simulation="$ROOT/build/umabias_sar_cosim.so"
vpd pd 0 0
abridge_in [pd cmp_out rst_n clock] [pd_digital cmp_digital rst_digital clock_digital] logic_in
asar [pd_digital cmp_digital rst_digital clock_digital]
+ [hold_digital cal_fail_digital done_digital cmp_clk_digital rep_en_digital trim5_digital trim4_digital
+ trim3_digital trim2_digital trim1_digital trim0_digital] sar
abridge_out [hold_digital cal_fail_digital done_digital cmp_clk_digital rep_en_digital trim5_digital
+ trim4_digital trim3_digital trim2_digital trim1_digital trim0_digital]
+ [hold_bridge cal_fail_bridge done_bridge cmp_clk_bridge rep_en_bridge trim5_bridge trim4_bridge
+ trim3_bridge trim2_bridge trim1_bridge trim0_bridge] logic_out

* kit buffers as the drivers of the analog inputs
xhold hold hold_bridge vdd 0 sg13g2_buf_2
xcal_fail cal_fail cal_fail_bridge vdd 0 sg13g2_buf_2
xdone done done_bridge vdd 0 sg13g2_buf_2
xcmp_clk cmp_clk cmp_clk_bridge vdd 0 sg13g2_buf_2
xrep_en rep_en rep_en_bridge vdd 0 sg13g2_buf_2
xtrim5 trim5 trim5_bridge vdd 0 sg13g2_buf_2
xtrim4 trim4 trim4_bridge vdd 0 sg13g2_buf_2
xtrim3 trim3 trim3_bridge vdd 0 sg13g2_buf_2
xtrim2 trim2 trim2_bridge vdd 0 sg13g2_buf_2
xtrim1 trim1 trim1_bridge vdd 0 sg13g2_buf_2
xtrim0 trim0 trim0_bridge vdd 0 sg13g2_buf_2

.control
set num_threads=1
save clock rst_n cal_fail done hold cmp_clk rep_en trim5 trim4 trim3 trim2 trim1 trim0 vdd
tran 1n 11u
let half = v(vdd)[0] / 2
let trim_code = (trim5 gt half) * 32 + (trim4 gt half) * 16 + (trim3 gt half) * 8
+ + (trim2 gt half) * 4 + (trim1 gt half) * 2 + (trim0 gt half)
meas tran t_edge when v(clock)=$&half rise=1
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran t_replica_off when v(rep_en)=$&half fall=1
meas tran t_hold when v(hold)=$&half rise=1
meas tran strobe_time integ v(cmp_clk) from=0 to=11u
meas tran code find trim_code at=10.9u
meas tran flag_level find v(cal_fail) at=10.9u
let t_after = t_replica_off + 20n
meas tran code_replica_off find trim_code at=$&t_after

* rising clock edges after the release up to and including the one that raised done
let cal_cycles = floor((t_done - t_edge) / 250n) - floor((t_release - t_edge) / 250n)
let strobes = floor(strobe_time / (250n * v(vdd)[0]) + 0.5)
print cal_cycles
print strobes
print code
print code_replica_off
let hold_lead = (t_replica_off - t_hold) / 250n
print hold_lead
let cal_fail = flag_level gt half
print cal_fail
.endc

.end
