core: PTAT current of the drawn core at the reset code inside the tracking loop, at one temperature
.include ip/umabias_ota.spice
.include ip/umabias_startup.spice
.include ip/umabias_mirror.spice
.include ip/umabias_sink.spice
.include ip/umabias_trimdrive.spice

vdd vdd 0 {vdd}

* reset code 42 through kit buffers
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
xstart vdd 0 vb c1 vdd umabias_startup
xmirror vdd 0 c1 nbias ncas umabias_mirror

* powered up
xbup up vdd vdd 0 sg13g2_buf_2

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

* The bench runs this deck at 0 C and at 85 C, each time with every node seeded from a
* start-up transient at that temperature, and takes the ratio.
.control
op
let branch_ua = vcore#branch / 2 * 1e6
let vb_v = v(vb)
let c1_v = v(c1)
echo "branch_ua = $&branch_ua"
echo "vb_v = $&vb_v"
echo "c1_v = $&c1_v"
.endc
.end
