noise: short-circuit noise current of one output at the reset code, from .noise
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

* out0 held at 0.8 V, so all of its noise current flows in vmeas; the 1 ohm transresistance
* turns it into the voltage that .noise needs
vheld held 0 dc 0.8 ac 1
vmeas held out0 0
hsense sense 0 vmeas 1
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

* rppd check: one core unit against a plain resistor of 275 ohm, whose noise is 4kT/R
iunit 0 unit dc 1u ac 1
xunit unit 0 0 rppd w=2u l=1.86u
iplain 0 plain dc 1u ac 1
rplain plain 0 275

.control
op
let output_ua = vmeas#branch * 1e6
let vb_v = v(xdut.vb)
let c1_v = v(xdut.c1)
echo "output_ua = $&output_ua"
echo "vb_v = $&vb_v"
echo "c1_v = $&c1_v"
let unit_ohm = v(unit) / 1e-6
let plain_ohm = v(plain) / 1e-6
echo "unit_ohm = $&unit_ohm"

noise v(sense) vheld dec 20 10 1g
setplot noise1
let density_1khz_pa = onoise_spectrum[40] * 1e12
let density_1mhz_pa = onoise_spectrum[100] * 1e12
let density_1khz_at_hz = frequency[40]
let density_1mhz_at_hz = frequency[100]
echo "density_1khz_pa = $&density_1khz_pa"
echo "density_1mhz_pa = $&density_1mhz_pa"
echo "density_1khz_at_hz = $&density_1khz_at_hz"
echo "density_1mhz_at_hz = $&density_1mhz_at_hz"
setplot noise2
let total_na = onoise_total * 1e9
echo "total_na = $&total_na"

* total from 10 kHz up, where the lanes' own bandwidth starts to matter
noise v(sense) vheld dec 20 10k 1g
setplot noise4
let band_na = onoise_total * 1e9
echo "band_na = $&band_na"

noise v(unit) iunit dec 5 1k 10k
setplot noise5
let unit_nv = onoise_spectrum[0]
noise v(plain) iplain dec 5 1k 10k
setplot noise7
let plain_nv = onoise_spectrum[0]

* noise power over resistance against the plain resistor's, 1 when the unit makes 4kT/R
let unit_ratio = (noise5.unit_nv / plain_nv)^2 * op1.plain_ohm / op1.unit_ohm
echo "unit_ratio = $&unit_ratio"
.endc
.end
