* umabias_core: npn PTAT pair with trimmed emitter resistor and PMOS diode loads
.subckt umabias_core vdd vss vb c1 c2 trim0 trim1 trim2 trim3 trim4 trim5

* diode loads, VSG near 0.6 V at the slow corner keeps Q1 out of saturation
xmp1 c1 c1 vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.08p ad=2.72p ps=10.04u pd=1.36u
xmp2 c2 c2 vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.08p ad=2.72p ps=10.04u pd=1.36u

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
* Fixed part, 58 R_u: seven units and four in parallel. The four move the span 3.6% down, so the
* fast corner's code 0 and the slow corner's code 63 keep about equal margins.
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
xsw5 s5 trim5 s4 vss sg13_lv_nmos w=40u l=0.13u ng=4 m=1 as=10.2p ad=6.8p ps=22.04u pd=1.36u
xsw4 s4 trim4 s3 vss sg13_lv_nmos w=40u l=0.13u ng=4 m=2 as=10.2p ad=6.8p ps=22.04u pd=1.36u
xsw3 s3 trim3 s2 vss sg13_lv_nmos w=40u l=0.13u ng=4 m=4 as=10.2p ad=6.8p ps=22.04u pd=1.36u
xsw2 s2 trim2 s1 vss sg13_lv_nmos w=40u l=0.13u ng=4 m=8 as=10.2p ad=6.8p ps=22.04u pd=1.36u
xsw1 s1 trim1 s0 vss sg13_lv_nmos w=40u l=0.13u ng=4 m=16 as=10.2p ad=6.8p ps=22.04u pd=1.36u
xsw0 s0 trim0 vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=32 as=10.2p ad=6.8p ps=22.04u pd=1.36u

.ends umabias_core
