loop: tracking loop gain broken at vb by Tian's double injection
* The supply ramps only in the settling transient, and stands at vdd for the AC runs.
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* reset code 42 through kit buffers
xb0 trim0 0 vdd 0 sg13g2_buf_2
xb1 trim1 vdd vdd 0 sg13g2_buf_2
xb2 trim2 0 vdd 0 sg13g2_buf_2
xb3 trim3 vdd vdd 0 sg13g2_buf_2
xb4 trim4 0 vdd 0 sg13g2_buf_2
xb5 trim5 vdd vdd 0 sg13g2_buf_2

xcore vdd 0 vb c1 c2 trim0 trim1 trim2 trim3 trim4 trim5 umabias_core
xota vdd 0 c1 c2 drive c1 umabias_ota
xstart vdd 0 vb c1 umabias_startup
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

* Break between the OTA output (drive) and the bases (vb). The voltage probe
* carries the DC path, and the current probe feeds the drive side.
vprobe drive vb dc 0 ac 1
iprobe 0 drive dc 0 ac 0

* The operating point is seeded from a start-up transient, because a cold
* Newton solve often fails or lands on the zero-current state.
.param seed_vb=0.72 seed_c1=0.62 seed_c2=0.62 seed_nbias=0.41 seed_ncas=0.55
.nodeset v(vb)={seed_vb} v(drive)={seed_vb} v(c1)={seed_c1} v(c2)={seed_c2}
+ v(nbias)={seed_nbias} v(ncas)={seed_ncas}

.control
save vb c1 c2 nbias ncas
tran 10n 10u
let last = length(time) - 1
let start_vb = v(vb)[last]
let start_c1 = v(c1)[last]
let start_c2 = v(c2)[last]
let start_nbias = v(nbias)[last]
let start_ncas = v(ncas)[last]
alterparam seed_vb = $&start_vb
alterparam seed_c1 = $&start_c1
alterparam seed_c2 = $&start_c2
alterparam seed_nbias = $&start_nbias
alterparam seed_ncas = $&start_ncas
reset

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
if real(tv[0]) < 0
  let pm_deg = 0
end
echo "pm_deg = $&pm_deg"
.endc
.end
