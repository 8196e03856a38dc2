recovery: PTAT loop released from the collapsed and from the zero-current state
* The supply starts at v_start and ramps to vdd. The ramp run starts from zero, the two
* hold runs from vdd, so only their held nodes differ from the intended state.
.param v_start=0 ramp=1u
vsupply vdd 0 pwl(0 {v_start} {ramp} {vdd})

* reset code 42 through kit buffers
xb0 trim0 0 vdd 0 sg13g2_buf_2
xb1 trim1 vdd vdd 0 sg13g2_buf_2
xb2 trim2 0 vdd 0 sg13g2_buf_2
xb3 trim3 vdd vdd 0 sg13g2_buf_2
xb4 trim4 0 vdd 0 sg13g2_buf_2
xb5 trim5 vdd vdd 0 sg13g2_buf_2

* core supply through an ammeter, half of it is the mean branch current
vcore vdd core_vdd 0
xdrive vdd 0 c1 trim0 trim1 trim2 trim3 trim4 trim5 gate0 gate1 gate2 gate3 gate4 gate5 umabias_trimdrive
xcore core_vdd 0 vb c1 c2 gate0 gate1 gate2 gate3 gate4 gate5 umabias_core
xota vdd 0 c1 c2 vb umabias_ota
xstart vdd 0 vb c1 up umabias_startup
xmirror vdd 0 c1 nbias ncas umabias_mirror

* power-down cell, pd held low by a kit buffer
xpower vdd 0 pd down up c1 c2 vb nbias ncas umabias_power
xbpd pd 0 vdd 0 sg13g2_buf_2

* nine sinks on the bias lines, outputs held at the supply, isolation bypassed
xsink0 vdd 0 vdd nbias ncas vdd 0 up umabias_sink
xsink1 vdd 0 vdd nbias ncas vdd 0 up umabias_sink
xsink2 vdd 0 vdd nbias ncas vdd 0 up umabias_sink
xsink3 vdd 0 vdd nbias ncas vdd 0 up umabias_sink
xsink4 vdd 0 vdd nbias ncas vdd 0 up umabias_sink
xsink5 vdd 0 vdd nbias ncas vdd 0 up umabias_sink
xsink6 vdd 0 vdd nbias ncas vdd 0 up umabias_sink
xsink7 vdd 0 vdd nbias ncas vdd 0 up umabias_sink
xsink8 vdd 0 vdd nbias ncas vdd 0 up umabias_sink

* The transient's operating point holds these nodes, and the transient releases them at once.
* Collapsed: Q1 saturated with c1 near ground and vb high, the state that once held at ss with
* fast passives and HBTs, 85 C and 1.14 V. Zero: bases at ground and no core current.
.param hold_vb=0 hold_c1=0 hold_c2=0
.ic v(vb)={hold_vb} v(c1)={hold_c1} v(c2)={hold_c2}

.control
save vdd vcore#branch vb c1 c2
let last = 0
let ramp_ua = 0
let collapsed_ua = 0
let zero_ua = 0
let supply = 0

* start-up from the supply ramp, the intended current
tran 40n 20u 0 40n
let last = length(time) - 1
let ramp_ua = vcore#branch[last] / 2 * 1e6
let supply = v(vdd)[last]

* released from the collapsed state
alterparam v_start = $&supply
alterparam hold_vb = 0.75
alterparam hold_c1 = 0.03
alterparam hold_c2 = 0.33
reset
tran 40n 20u 0 40n
let last = length(time) - 1
let collapsed_ua = vcore#branch[last] / 2 * 1e6

* released from the zero-current state
alterparam hold_vb = 0
alterparam hold_c1 = $&supply
alterparam hold_c2 = $&supply
reset
tran 40n 20u 0 40n
let last = length(time) - 1
let zero_ua = vcore#branch[last] / 2 * 1e6

let error_pct = 100 * abs(collapsed_ua - ramp_ua) / ramp_ua
if abs(zero_ua - ramp_ua) gt abs(collapsed_ua - ramp_ua)
  let error_pct = 100 * abs(zero_ua - ramp_ua) / ramp_ua
end
echo "ramp_ua = $&ramp_ua"
echo "collapsed_ua = $&collapsed_ua"
echo "zero_ua = $&zero_ua"
echo "error_pct = $&error_pct"
.endc
.end
