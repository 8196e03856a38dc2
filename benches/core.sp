core: PTAT current of the drawn core at the reset code, cold and hot, inside the tracking loop
.include ip/umabias_ota.spice
.include ip/umabias_startup.spice
.include ip/umabias_mirror.spice
.include ip/umabias_sink.spice

* The supply ramps only in the start-up transients, and stands at vdd for the operating points.
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* reset code 42 through kit buffers
xb0 trim0 0 vdd 0 sg13g2_buf_2
xb1 trim1 vdd vdd 0 sg13g2_buf_2
xb2 trim2 0 vdd 0 sg13g2_buf_2
xb3 trim3 vdd vdd 0 sg13g2_buf_2
xb4 trim4 0 vdd 0 sg13g2_buf_2
xb5 trim5 vdd vdd 0 sg13g2_buf_2

* The core takes its supply through an ammeter, and half of it is the mean branch current.
vcore vdd core_vdd 0
xcore core_vdd 0 vb c1 c2 trim0 trim1 trim2 trim3 trim4 trim5 umabias_core
xota vdd 0 c1 c2 vb umabias_ota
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

* Each operating point is seeded from a start-up transient at its own temperature. The npns
* heat themselves, and a cold Newton solve from no current stalls.
.param seed_vb=0.72 seed_c1=0.62 seed_c2=0.62 seed_nbias=0.41 seed_ncas=0.55
.nodeset v(vb)={seed_vb} v(c1)={seed_c1} v(c2)={seed_c2}
+ v(nbias)={seed_nbias} v(ncas)={seed_ncas}

.control
save vb c1 c2 nbias ncas vcore#branch

* cold
option temp=0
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
let settled = vcore#branch[last] / 2 * 1e6
set cold_tran_ua = "$&settled"
reset
option temp=0
op
let branch = vcore#branch / 2 * 1e6
set cold_ua = "$&branch"

* hot
option temp=85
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
let settled = vcore#branch[last] / 2 * 1e6
set hot_tran_ua = "$&settled"
reset
option temp=85
op
let branch = vcore#branch / 2 * 1e6
set hot_ua = "$&branch"

let ratio = $hot_ua / $cold_ua
echo "cold_ua = $cold_ua"
echo "hot_ua = $hot_ua"
echo "cold_tran_ua = $cold_tran_ua"
echo "hot_tran_ua = $hot_tran_ua"
echo "ratio = $&ratio"
.endc
.end
