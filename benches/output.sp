Umabias output compliance and line regulation
.include ip/umabias.spice
.include benches/cml_load.spice

vsupply vdd 0 {vdd}

xdut vdd 0 out0 out1 out2 out3 out4 out5 out6 out7 rext vref
+ trim0 trim1 trim2 trim3 trim4 trim5 rep_en cmp_clk cmp_out umabias

* Trim code as one voltage, so a single DC sweep steps through every code. The
* behavioural sources only turn it into logic levels ahead of the kit buffers.
vcode code_level 0 0
bbit0 bit0 0 v = v(vdd) * (floor(v(code_level) / 1 + 0.01) - 2 * floor(v(code_level) / 2 + 0.005))
bbit1 bit1 0 v = v(vdd) * (floor(v(code_level) / 2 + 0.005) - 2 * floor(v(code_level) / 4 + 0.0025))
bbit2 bit2 0 v = v(vdd) * (floor(v(code_level) / 4 + 0.0025) - 2 * floor(v(code_level) / 8 + 0.00125))
bbit3 bit3 0 v = v(vdd) * (floor(v(code_level) / 8 + 0.00125) - 2 * floor(v(code_level) / 16 + 0.000625))
bbit4 bit4 0 v = v(vdd) * (floor(v(code_level) / 16 + 0.000625) - 2 * floor(v(code_level) / 32 + 0.0003125))
bbit5 bit5 0 v = v(vdd) * (floor(v(code_level) / 32 + 0.0003125) - 2 * floor(v(code_level) / 64 + 0.00015625))
xbuf0 trim0 bit0 vdd 0 sg13g2_buf_2
xbuf1 trim1 bit1 vdd 0 sg13g2_buf_2
xbuf2 trim2 bit2 vdd 0 sg13g2_buf_2
xbuf3 trim3 bit3 vdd 0 sg13g2_buf_2
xbuf4 trim4 bit4 vdd 0 sg13g2_buf_2
xbuf5 trim5 bit5 vdd 0 sg13g2_buf_2

* replica off and comparator idle
xbufrep rep_en 0 vdd 0 sg13g2_buf_2
xbufclk cmp_clk 0 vdd 0 sg13g2_buf_2

* bench references onto their pads
vrefsource vref_in 0 {vref_cmp}
rvref vref_in vref 50
cvref vref 0 5p
vrextsource rext_in 0 {vref_rext}
rrext rext_in rext 5k
crext rext 0 5p

* Output under test, forced through 1 kohm. With a stiff source on out0 the first
* operating point fails at the slow corner and 85 C.
vforce force 0 0.8
rforce force out0 1k

* the other outputs into CML pairs on their own lane supply
vlane lane 0 1.2
vgate vgate 0 1.0
xload1 out1 lane vgate 0 cml_load
xload2 out2 lane vgate 0 cml_load
xload3 out3 lane vgate 0 cml_load
xload4 out4 lane vgate 0 cml_load
xload5 out5 lane vgate 0 cml_load
xload6 out6 lane vgate 0 cml_load
xload7 out7 lane vgate 0 cml_load

* Guesses for the loop nodes, so a sweep never starts from the zero-current state
.nodeset v(xdut.vb)=0.72 v(xdut.c1)=0.62 v(xdut.c2)=0.62 v(xdut.nbias)=0.42 v(xdut.ncas)=0.56

.control
set num_threads=1

* Results are declared in the constant plot, so they outlive each analysis. Their
* names must differ from every node, which would hide them in a sweep's plot.
let code = 0
let best = 1
let error = 0
let k = 0
let search = 0
let drive = 0
let supply = 0
let step = 0
let steps = 0
let stop = 0
let low = 0
let high = 0
let sample = 0
let nominal = 0
let side = 0
let pass = 0
let swept = 0
let temperature = 0
let change = 0
let cold_ua = 0
let hot_ua = 0
let load_cold_pct = 0
let load_hot_pct = 0
let line_cold_pct = 0
let line_hot_pct = 0
let load_pct = 0
let line_pct = 0

* code nearest 100 uA at 0 C, out0 near 0.7 V
option temp=0
dc vcode 0 63 1
let search = -i(vforce)
while k < 64
  let error = abs(search[k] - 100e-6)
  if error < best
    let best = error
    let code = k
  end
  let k = k + 1
end

* A second analysis in one circuit can settle in a wrong state (at the slow corner
* 103 uA instead of 99.4 uA, with c1 and c2 3 mV apart), so the circuit is reset
* before each one and the code, drive and temperature are applied again. Every
* sweep starts at 0.7 V and the corner supply and runs away from there.
let drive = 0.7 + 1e3*search[code]
while side < 2
  if side = 1
    let temperature = 85
  end
  let pass = 0
  while pass < 5
    let swept = 0
    reset
    option temp=$&temperature
    alter vcode dc = $&code
    alter vforce dc = $&drive

    * operating point, forcing drop taken out with its current
    if pass = 0
      op
      let nominal = -i(vforce)
      let supply = v(vdd)
      let drive = 0.7 + 1e3*nominal
      let low = nominal
      let high = nominal
    end

    * out0 down to 0.5 V and up to the supply, 2 mV past both ends. Each stop lies
    * half a step beyond the last point, so rounding never drops that point.
    if pass = 1
      let step = -0.202/20
      let stop = drive - 0.202 + step/2
      dc vforce $&drive $&stop $&step
      let swept = 1
    end
    if pass = 2
      let steps = ceil((supply + 0.002 - 0.7)/0.01)
      let step = (supply + 0.002 - 0.7)/steps
      let stop = drive + step*(steps + 0.5)
      dc vforce $&drive $&stop $&step
      let swept = 1
    end

    * supply down to 1.14 V and up to 1.32 V, skipped where the corner is at that end
    if pass = 3
      if supply > 1.145
        dc vsupply $&supply 1.139999 -0.01
        let swept = 1
      end
    end
    if pass = 4
      if supply < 1.315
        dc vsupply $&supply 1.320001 0.01
        let swept = 1
      end
    end

    if swept = 1
      let sample = vecmin(-i(vforce))
      if sample < low
        let low = sample
      end
      let sample = vecmax(-i(vforce))
      if sample > high
        let high = sample
      end
    end
    if pass = 2
      let change = 100*(high - low)/nominal
      if side = 0
        let cold_ua = nominal*1e6
        let load_cold_pct = change
      else
        let hot_ua = nominal*1e6
        let load_hot_pct = change
      end
      let low = nominal
      let high = nominal
    end
    if pass = 4
      let change = 100*(high - low)/nominal
      if side = 0
        let line_cold_pct = change
      else
        let line_hot_pct = change
      end
    end
    let pass = pass + 1
  end
  let side = side + 1
end

* worse of the two temperatures
let load_pct = load_cold_pct
if load_hot_pct > load_pct
  let load_pct = load_hot_pct
end
let line_pct = line_cold_pct
if line_hot_pct > line_pct
  let line_pct = line_hot_pct
end

echo code = $&code
echo cold_ua = $&cold_ua
echo hot_ua = $&hot_ua
echo load_cold_pct = $&load_cold_pct
echo load_hot_pct = $&load_hot_pct
echo line_cold_pct = $&line_cold_pct
echo line_hot_pct = $&line_hot_pct
echo load_pct = $&load_pct
echo line_pct = $&line_pct
.endc
.end
