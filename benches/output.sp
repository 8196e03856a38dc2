Umabias output compliance and line regulation
.include ip/umabias.spice
.include benches/cml_load.spice

vsupply vdd 0 {vdd}

xdut vdd 0 out0 out1 out2 out3 out4 out5 out6 out7 rext vref
+ trim0 trim1 trim2 trim3 trim4 trim5 rep_en cmp_clk cmp_out umabias

* trim code, each bit a fraction 0 or 1 of the supply
ecode0 code0 0 vdd 0 0
ecode1 code1 0 vdd 0 0
ecode2 code2 0 vdd 0 0
ecode3 code3 0 vdd 0 0
ecode4 code4 0 vdd 0 0
ecode5 code5 0 vdd 0 0
xbuf0 trim0 code0 vdd 0 sg13g2_buf_2
xbuf1 trim1 code1 vdd 0 sg13g2_buf_2
xbuf2 trim2 code2 vdd 0 sg13g2_buf_2
xbuf3 trim3 code3 vdd 0 sg13g2_buf_2
xbuf4 trim4 code4 vdd 0 sg13g2_buf_2
xbuf5 trim5 code5 vdd 0 sg13g2_buf_2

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

* Results live in the constant plot, so they outlive each analysis.
let supply = 0
let code = 0
let step = 32
let trial = 0
let bits = 0
let bit = 0
let current = 0
let below = 0
let above = 0
let cold_ua = 0
let hot_ua = 0
let load_pct = 0
let line_pct = 0
let spread = 0
let force = 0
let low = 0
let high = 0
let target = 0
let sample = 0
let cold_min = 1
let cold_max = 0
let cold_sum = 0
let hot_min = 1
let hot_max = 0
let hot_sum = 0
let n = 0
let k = 0
let side = 0
compose targets values 0.5 0.6 0.7 0.9 1.0
compose supplies values 1.14 1.2 1.26 1.32

option temp=0
op
let supply = v(vdd)

* Search from the strongest bit down, keeping each bit that leaves out0 below 100 uA.
while step >= 1
  let trial = code + step
  let bits = trial
  foreach source ecode0 ecode1 ecode2 ecode3 ecode4 ecode5
    let bit = bits - 2*floor(bits/2)
    alter $source gain = $&bit
    let bits = floor(bits/2)
  end
  op
  let current = -i(vforce)
  if current < 100e-6
    let code = trial
  end
  let step = floor(step/2)
end

* nearest of the last code below and the next one up
let trial = code
while trial <= code + 1
  let bits = trial
  foreach source ecode0 ecode1 ecode2 ecode3 ecode4 ecode5
    let bit = bits - 2*floor(bits/2)
    alter $source gain = $&bit
    let bits = floor(bits/2)
  end
  op
  if trial = code
    let below = abs(-i(vforce) - 100e-6)
  else
    let above = abs(-i(vforce) - 100e-6)
  end
  let trial = trial + 1
end
if code < 63
  if above < below
    let code = code + 1
  end
end
let bits = code
foreach source ecode0 ecode1 ecode2 ecode3 ecode4 ecode5
  let bit = bits - 2*floor(bits/2)
  alter $source gain = $&bit
  let bits = floor(bits/2)
end

* A fresh operating point at 85 C fails in the HBT self-heating model, so every point
* at 85 C is reached from 0 C by a temperature sweep. The forcing resistor
* drop is taken out with the current at each end.
alter vforce dc = 0.8
option temp=0
op
let force = 0.7 - 1e3*i(vforce)
alter vforce dc = $&force
op
let cold_ua = -i(vforce)*1e6
dc temp 0 85 5
let current = -i(vforce)
let hot_ua = current[17]*1e6

* out0 from 0.5 V to the supply
let targets[4] = supply
let n = 0
while n < 5
  let side = 0
  while side < 2
    let target = targets[n]
    if side = 0
      let force = target + cold_ua*1e-3
    else
      let force = target + hot_ua*1e-3
    end
    alter vforce dc = $&force
    if side = 0
      op
      let sample = -i(vforce)
      let cold_sum = cold_sum + sample
      if sample > cold_max
        let cold_max = sample
      end
      if sample < cold_min
        let cold_min = sample
      end
    else
      dc temp 0 85 5
      let current = -i(vforce)
      let sample = current[17]
      let hot_sum = hot_sum + sample
      if sample > hot_max
        let hot_max = sample
      end
      if sample < hot_min
        let hot_min = sample
      end
    end
    let side = side + 1
  end
  let n = n + 1
end
let load_pct = 100*(cold_max - cold_min)/(cold_sum/5)
let spread = 100*(hot_max - hot_min)/(hot_sum/5)
if spread > load_pct
  let load_pct = spread
end

* supply from 1.14 V to 1.32 V with out0 at 0.7 V
let cold_min = 1
let cold_max = 0
let cold_sum = 0
let hot_min = 1
let hot_max = 0
let hot_sum = 0
let n = 0
while n < 4
  let target = supplies[n]
  alter vsupply dc = $&target
  let side = 0
  while side < 2
    if side = 0
      let force = 0.7 + cold_ua*1e-3
    else
      let force = 0.7 + hot_ua*1e-3
    end
    alter vforce dc = $&force
    if side = 0
      op
      let sample = -i(vforce)
      let cold_sum = cold_sum + sample
      if sample > cold_max
        let cold_max = sample
      end
      if sample < cold_min
        let cold_min = sample
      end
    else
      dc temp 0 85 5
      let current = -i(vforce)
      let sample = current[17]
      let hot_sum = hot_sum + sample
      if sample > hot_max
        let hot_max = sample
      end
      if sample < hot_min
        let hot_min = sample
      end
    end
    let side = side + 1
  end
  let n = n + 1
end
let line_pct = 100*(cold_max - cold_min)/(cold_sum/4)
let spread = 100*(hot_max - hot_min)/(hot_sum/4)
if spread > line_pct
  let line_pct = spread
end

echo code = $&code
echo cold_ua = $&cold_ua
echo hot_ua = $&hot_ua
echo load_pct = $&load_pct
echo line_pct = $&line_pct
.endc
.end
