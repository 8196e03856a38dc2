loop: tracking loop gain broken at vb by Tian's double injection
vdd vdd 0 {vdd}

* reset code 42 through kit buffers
xb0 trim0 0 vdd 0 sg13g2_buf_2
xb1 trim1 vdd vdd 0 sg13g2_buf_2
xb2 trim2 0 vdd 0 sg13g2_buf_2
xb3 trim3 vdd vdd 0 sg13g2_buf_2
xb4 trim4 0 vdd 0 sg13g2_buf_2
xb5 trim5 vdd vdd 0 sg13g2_buf_2

xdrive vdd 0 c1 trim0 trim1 trim2 trim3 trim4 trim5 gate0 gate1 gate2 gate3 gate4 gate5 umabias_trimdrive
xcore vdd 0 vb c1 c2 gate0 gate1 gate2 gate3 gate4 gate5 umabias_core
xota vdd 0 c1 c2 drive umabias_ota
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

* Break between the OTA output (drive) and the bases (vb). The voltage probe
* carries the DC path, and the current probe feeds the drive side.
vprobe drive vb dc 0 ac 1
iprobe 0 drive dc 0 ac 0

* The bench runs this deck with every node seeded from a start-up transient of the same
* circuit, because a cold Newton solve fails or lands on the zero-current state.

.control
save drive vprobe#branch
ac dec 50 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10 1g

* T from the two runs, Tian's formula with the voltage run in ac1
let tv = -1/(1-1/(2*(ac1.vprobe#branch*v(drive) - ac1.v(drive)*vprobe#branch) + ac1.v(drive) + vprobe#branch))
let gain_db = db(tv)
let phase_deg = 180/pi*cph(tv)
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf_hz
let pm_deg = 180 + phase_ugf
if real(tv[0]) lt 0
  let pm_deg = 0
end
echo "pm_deg = $&pm_deg"
.endc
.end
