startup: PTAT loop, start-up and mirror under supply ramps of 1 us and 100 us
.param ramp=1u
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* reset code 40 through kit buffers on the ramping supply
xb0 trim0 0 vdd 0 sg13g2_buf_2
xb1 trim1 0 vdd 0 sg13g2_buf_2
xb2 trim2 0 vdd 0 sg13g2_buf_2
xb3 trim3 vdd vdd 0 sg13g2_buf_2
xb4 trim4 0 vdd 0 sg13g2_buf_2
xb5 trim5 vdd vdd 0 sg13g2_buf_2

* The core takes its supply through an ammeter, and half of it is the mean branch current.
vcore vdd core_vdd 0
xcore core_vdd 0 vb c1 c2 trim0 trim1 trim2 trim3 trim4 trim5 umabias_core
xota vdd 0 c1 c2 vb c1 umabias_ota
xstart vdd 0 vb nbias umabias_startup
xmirror vdd 0 c1 nbias ncas umabias_mirror

* nine sinks on the bias lines, outputs held at the supply
xsink0 vdd 0 vdd nbias ncas vdd umabias_sink
xsink1 vdd 0 vdd nbias ncas vdd umabias_sink
xsink2 vdd 0 vdd nbias ncas vdd umabias_sink
xsink3 vdd 0 vdd nbias ncas vdd umabias_sink
xsink4 vdd 0 vdd nbias ncas vdd umabias_sink
xsink5 vdd 0 vdd nbias ncas vdd umabias_sink
xsink6 vdd 0 vdd nbias ncas vdd umabias_sink
xsink7 vdd 0 vdd nbias ncas vdd umabias_sink
xsink8 vdd 0 vdd nbias ncas vdd umabias_sink

.control
save vcore#branch

* 1 us ramp, read 10 us after it ends
tran 10n 11u
let core_ua = vcore#branch[length(time) - 1] / 2 * 1e6
echo "core_ua = $&core_ua"

* 100 us ramp, read 20 us after it ends
alterparam ramp=100u
reset
tran 100n 120u
let core_ua = vcore#branch[length(time) - 1] / 2 * 1e6
echo "core_ua = $&core_ua"
.endc
.end
