startup: PTAT loop, start-up and mirror under supply ramps of 1 us and 100 us
.param ramp=1u
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* reset code 42 through kit buffers on the ramping supply
xb0 trim0 0 vdd 0 sg13g2_buf_2
xb1 trim1 vdd vdd 0 sg13g2_buf_2
xb2 trim2 0 vdd 0 sg13g2_buf_2
xb3 trim3 vdd vdd 0 sg13g2_buf_2
xb4 trim4 0 vdd 0 sg13g2_buf_2
xb5 trim5 vdd vdd 0 sg13g2_buf_2

* The core takes its supply through an ammeter, and half of it is the mean branch current.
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

* The current is read 1.25 us after t0, the moment the ramp passes 1.14 V, which is the
* earliest end of the logic's settling wait at the reset code. The final value is the last point.
.control
save vdd vcore#branch vb c1 c2

* 1 us ramp, final value 8 us after it ends
tran 5n 9u 0 5n
let supply = v(vdd)[length(time) - 1]
let t0 = 1u * 1.14 / supply
let core = vcore#branch / 2 * 1e6
set wr_singlescale
set wr_vecnames
wrdata startup_1us.txt v(vdd) core
let final = core[length(time) - 1]
let read_time = t0 + 1.25u
meas tran wait_ua find core at=$&read_time
let outside = abs(core - final) gt 0.02 * final
let settle_us = (vecmax(outside * time) - t0) * 1e6
let overshoot_pct = (vecmax(core) / final - 1) * 100
set first_wait = "$&wait_ua"
set first_settle = "$&settle_us"
set first_overshoot = "$&overshoot_pct"

* 100 us ramp, final value 20 us after it ends
alterparam ramp=100u
reset
tran 100n 120u 0 100n
let supply = v(vdd)[length(time) - 1]
let t0 = 100u * 1.14 / supply
let core = vcore#branch / 2 * 1e6
let final = core[length(time) - 1]
let read_time = t0 + 1.25u
meas tran wait_ua find core at=$&read_time
let outside = abs(core - final) gt 0.02 * final
let settle_us = (vecmax(outside * time) - t0) * 1e6
let overshoot_pct = (vecmax(core) / final - 1) * 100
let last = length(time) - 1
let vb_v = vb[last]
let c1_v = c1[last]
let c2_v = c2[last]
echo "vb_v = $&vb_v"
echo "c1_v = $&c1_v"
echo "c2_v = $&c2_v"

* worse of the two ramps
let core_ua = wait_ua
if $first_wait < core_ua
  let core_ua = $first_wait
end
if $first_settle > settle_us
  let settle_us = $first_settle
end
if settle_us < 0
  let settle_us = 0
end
if $first_overshoot > overshoot_pct
  let overshoot_pct = $first_overshoot
end
echo "core_ua = $&core_ua"
echo "settle_us = $&settle_us"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
