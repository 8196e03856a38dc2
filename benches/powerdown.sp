powerdown: the whole macro at the reset code, powered down twice and woken with the code kept
.include ip/umabias.spice
.include benches/cml_load.spice

* Events: settled at down1, a long power-down to measure its currents, a wake, then a short
* power-down whose wake would show a second state. hold is low from the supply ramp to hold_on,
* as during the search, then falls with pd and rises 5 us (20 clock cycles) after each release,
* as the logic drives it.
.param down1 = 7u up1 = 10u down2 = 16u up2 = 17u
.param hold_on = 5u wake = 5u

* The analog rail ramps in 1 us, with the bench logic on a source of its own so that i(vdd) is
* the macro's alone. pd, hold and the lane enables come from logic on the lowest rail, which
* shows their input stages' leak when vdd is higher.
vdd vdd 0 pwl(0 0 1u {vdd})
vdig vdig 0 pwl(0 0 1u {vdd})
vpdrail pdrail 0 1.14
vlane lane 0 1.2
vgate vgate 0 1.0

* pin and reference as in calibrate, the replica off
vrextref rextref 0 {vref_rext}
rpin rextref rext 5k
cpin rext 0 5p
vrefsrc vrefsrc 0 {vref_cmp}
rref vrefsrc vref 50
cref vref 0 5p

* reset code 42, replica off, comparator idle, every lane on
xb0 trim0 0 vdig 0 sg13g2_buf_2
xb1 trim1 vdig vdig 0 sg13g2_buf_2
xb2 trim2 0 vdig 0 sg13g2_buf_2
xb3 trim3 vdig vdig 0 sg13g2_buf_2
xb4 trim4 0 vdig 0 sg13g2_buf_2
xb5 trim5 vdig vdig 0 sg13g2_buf_2
xbrep rep_en 0 vdig 0 sg13g2_buf_2
xbclk cmp_clk 0 vdig 0 sg13g2_buf_2
xben lanes_on pdrail pdrail 0 sg13g2_buf_2

* pd and hold through 50 ohm with 2 ns edges
vpd pd_src 0 pwl(0 0 {down1} 0 {down1 + 2n} 1.14 {up1} 1.14 {up1 + 2n} 0
+ {down2} 0 {down2 + 2n} 1.14 {up2} 1.14 {up2 + 2n} 0)
rpd pd_src pd_pad 50
xbpd pd pd_pad pdrail 0 sg13g2_buf_2
vhold hold_src 0 pwl(0 0 {hold_on} 0 {hold_on + 2n} 1.2 {down1} 1.2 {down1 + 2n} 0
+ {up1 + wake} 0 {up1 + wake + 2n} 1.2 {down2} 1.2 {down2 + 2n} 0 {up2 + wake} 0 {up2 + wake + 2n} 1.2)
rhold hold_src hold_pad 50
xbhold hold hold_pad pdrail 0 sg13g2_buf_2

* outputs into CML pair stand-ins
vmeas0 tail0 out0 0
vmeas1 tail1 out1 0
vmeas2 tail2 out2 0
vmeas3 tail3 out3 0
vmeas4 tail4 out4 0
vmeas5 tail5 out5 0
vmeas6 tail6 out6 0
vmeas7 tail7 out7 0
xload0 tail0 lane vgate 0 cml_load
xload1 tail1 lane vgate 0 cml_load
xload2 tail2 lane vgate 0 cml_load
xload3 tail3 lane vgate 0 cml_load
xload4 tail4 lane vgate 0 cml_load
xload5 tail5 lane vgate 0 cml_load
xload6 tail6 lane vgate 0 cml_load
xload7 tail7 lane vgate 0 cml_load

xdut vdd 0 out0 out1 out2 out3 out4 out5 out6 out7 rext vref
+ trim0 trim1 trim2 trim3 trim4 trim5 rep_en hold pd
+ lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on lanes_on cmp_clk cmp_out umabias

* A second power cell on a supply of its own, its clamps on nets of their own, gives the cell's
* own current with the same pd.
vcell cell_vdd 0 pwl(0 0 1u {vdd})
xcell cell_vdd 0 pd cell_down cell_up cell_c1 cell_c2 cell_vb cell_nbias cell_ncas umabias_power

.control
save v(vdd) v(pd) v(hold) i(vdd) i(vcell) v(xdut.down) v(xdut.vb) v(xdut.c1) v(xdut.nbias)
+ v(xdut.ncas) v(xdut.xpower.awake)
+ i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) i(vmeas4) i(vmeas5) i(vmeas6) i(vmeas7)
* to 6 us after the second release
tran 5n 23u 0 5n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata powerdown.txt v(vdd) v(pd) v(hold) i(vdd) i(vcell) v(xdut.down) v(xdut.vb) v(xdut.c1)
+ v(xdut.nbias) v(xdut.ncas) v(xdut.xpower.awake)
+ i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) i(vmeas4) i(vmeas5) i(vmeas6) i(vmeas7)
.endc
.end
