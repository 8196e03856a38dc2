Umabias comparator offset behind the calibration sources

* supply
vsupply vdd 0 {vdd}

* pin side, the bench voltage is vref_cmp plus vdelta
vbase pinbase 0 {vref_cmp}
vdelta pinsource pinbase 0
rpin pinsource rext 5k
cpin rext 0 5p

* reference side
vreference refsource 0 {vref_cmp}
rreference refsource vref 50
cpad vref 0 5p

* 4 MHz strobe through a kit buffer
vstrobe strobesource 0 pulse(0 {vdd} 100n 2n 2n 123n 250n)
rstrobe strobesource strobein 50
xstrobe cmp_clk strobein vdd 0 sg13g2_buf_2

xdut vdd 0 rext vref cmp_clk cmp_out umabias_comparator
xload loadout cmp_out vdd 0 sg13g2_buf_2

.control
set num_threads=1
save cmp_out vdd

* Bisect vdelta over +-16 mV in nine steps of two strobes each, reading the latch after the
* second strobe, whose kickback history matches the calibration's.
* The first pass uses the calibration sources, the second zero-impedance ones.
setplot const
let result = vector(2)
let pass = 0
while pass lt 2
  if pass eq 1
    alter rpin = 1
    alter rreference = 1
  end
  let low = -16m
  let high = 16m
  let step = 0
  while step lt 9
    let middle = (low + high) / 2
    alter vdelta dc = $&middle
    * Capping the step near 0.5 ns avoids a timestep collapse during regeneration with the
    * zero-impedance sources.
    tran 1n 490n 0 0.5n
    let decision = v(cmp_out)[length(v(cmp_out)) - 1] gt v(vdd)[0] / 2
    set tripped = $&decision
    destroy all
    if $tripped
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end

  * A trip point at either end of the window means the bisection never bracketed it.
  if low lt -15.9m
    echo "error: trip point below the search window"
    quit 1
  end
  if high gt 15.9m
    echo "error: trip point above the search window"
    quit 1
  end
  let result[pass] = 1000 * (low + high) / 2
  let pass = pass + 1
end

let offset_mv = result[0]
let offset_ideal_mv = result[1]
print offset_mv
print offset_ideal_mv
quit 0
.endc

.end
