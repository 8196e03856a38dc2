* umabias_core: npn PTAT pair with trimmed emitter resistor and PMOS diode loads
.subckt umabias_core vdd vss vb c1 c2 trim0 trim1 trim2 trim3 trim4 trim5

* Diode loads, VSG near 0.6 V at the slow corner keeps Q1 out of saturation. Each is drawn as
* four single-finger units interdigitated with the other load, so both sides have four outer
* diffusions of 0.34 um by 4 um.
xmp1 c1 c1 vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=18.72u pd=18.72u
xmp2 c2 c2 vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=18.72u pd=18.72u

* Q1, two units
xq1a c1 vb vss vss npn13G2 Nx=1
xq1b c1 vb vss vss npn13G2 Nx=1

* Q2, sixteen units, so the ratio is 8 with independent area draws
xq2a c2 vb e2 vss npn13G2 Nx=1
xq2b c2 vb e2 vss npn13G2 Nx=1
xq2c c2 vb e2 vss npn13G2 Nx=1
xq2d c2 vb e2 vss npn13G2 Nx=1
xq2e c2 vb e2 vss npn13G2 Nx=1
xq2f c2 vb e2 vss npn13G2 Nx=1
xq2g c2 vb e2 vss npn13G2 Nx=1
xq2h c2 vb e2 vss npn13G2 Nx=1
xq2i c2 vb e2 vss npn13G2 Nx=1
xq2j c2 vb e2 vss npn13G2 Nx=1
xq2k c2 vb e2 vss npn13G2 Nx=1
xq2l c2 vb e2 vss npn13G2 Nx=1
xq2m c2 vb e2 vss npn13G2 Nx=1
xq2n c2 vb e2 vss npn13G2 Nx=1
xq2o c2 vb e2 vss npn13G2 Nx=1
xq2p c2 vb e2 vss npn13G2 Nx=1

* R_E from one rppd unit (about 275 ohm), R_u = unit/8 = 34 ohm
* Fixed part, 57.14 R_u: seven units and seven in parallel. With the switch drive's lower rail the
* switches add more at code 63, so the last unit became seven in parallel. That lifts code 63 by
* 1.5% at slow and code 0 by 0.7% at fast, and the two ends keep about equal margins.
xrf1 e2 f1 vss rppd w=2u l=1.86u
xrf2 f1 f2 vss rppd w=2u l=1.86u
xrf3 f2 f3 vss rppd w=2u l=1.86u
xrf4 f3 f4 vss rppd w=2u l=1.86u
xrf5 f4 f5 vss rppd w=2u l=1.86u
xrf6 f5 f6 vss rppd w=2u l=1.86u
xrf7 f6 f7 vss rppd w=2u l=1.86u
xrf8 f7 s5 vss rppd w=2u l=1.86u
xrf9 f7 s5 vss rppd w=2u l=1.86u
xrf10 f7 s5 vss rppd w=2u l=1.86u
xrf11 f7 s5 vss rppd w=2u l=1.86u
xrf12 f7 s5 vss rppd w=2u l=1.86u
xrf13 f7 s5 vss rppd w=2u l=1.86u
xrf14 f7 s5 vss rppd w=2u l=1.86u

* bit 5, 32 R_u: four units in series
xr5a s5 r5a vss rppd w=2u l=1.86u
xr5b r5a r5b vss rppd w=2u l=1.86u
xr5c r5b r5c vss rppd w=2u l=1.86u
xr5d r5c s4 vss rppd w=2u l=1.86u

* bit 4, 16 R_u: two in series
xr4a s4 r4a vss rppd w=2u l=1.86u
xr4b r4a s3 vss rppd w=2u l=1.86u

* bit 3, 8 R_u: one unit
xr3a s3 s2 vss rppd w=2u l=1.86u

* bit 2, 4 R_u: two in parallel
xr2a s2 s1 vss rppd w=2u l=1.86u
xr2b s2 s1 vss rppd w=2u l=1.86u

* bit 1, 2 R_u: four in parallel
xr1a s1 s0 vss rppd w=2u l=1.86u
xr1b s1 s0 vss rppd w=2u l=1.86u
xr1c s1 s0 vss rppd w=2u l=1.86u
xr1d s1 s0 vss rppd w=2u l=1.86u

* bit 0, R_u: eight in parallel
xr0a s0 vss vss rppd w=2u l=1.86u
xr0b s0 vss vss rppd w=2u l=1.86u
xr0c s0 vss vss rppd w=2u l=1.86u
xr0d s0 vss vss rppd w=2u l=1.86u
xr0e s0 vss vss rppd w=2u l=1.86u
xr0f s0 vss vss rppd w=2u l=1.86u
xr0g s0 vss vss rppd w=2u l=1.86u
xr0h s0 vss vss rppd w=2u l=1.86u

* Bypass switches. Bit i uses 2^(5-i) copies of one 40 um switch, so its on-resistance
* is 2^i times bit 0's (about 0.5 ohm at the slow corner) and every code step is the same.
* Junctions as drawn: the source takes both outer diffusions (0.34 um) and the middle one, the
* drain the two inner ones, which are 0.38 um wide between fingers.
xsw5 s5 trim5 s4 vss sg13_lv_nmos w=40u l=0.13u ng=4 m=1 as=10.6p ad=7.6p ps=22.12u pd=1.52u
xsw4 s4 trim4 s3 vss sg13_lv_nmos w=40u l=0.13u ng=4 m=2 as=10.6p ad=7.6p ps=22.12u pd=1.52u
xsw3 s3 trim3 s2 vss sg13_lv_nmos w=40u l=0.13u ng=4 m=4 as=10.6p ad=7.6p ps=22.12u pd=1.52u
xsw2 s2 trim2 s1 vss sg13_lv_nmos w=40u l=0.13u ng=4 m=8 as=10.6p ad=7.6p ps=22.12u pd=1.52u
xsw1 s1 trim1 s0 vss sg13_lv_nmos w=40u l=0.13u ng=4 m=16 as=10.6p ad=7.6p ps=22.12u pd=1.52u
xsw0 s0 trim0 vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=32 as=10.6p ad=7.6p ps=22.12u pd=1.52u

.ends umabias_core
