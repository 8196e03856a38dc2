* umabias: PTAT core, tracking OTA, start-up, cascode mirror, eight outputs, replica and comparator
.subckt umabias vdd vss out0 out1 out2 out3 out4 out5 out6 out7 rext vref
+ trim0 trim1 trim2 trim3 trim4 trim5 rep_en hold pd en0 en1 en2 en3 en4 en5 en6 en7
+ cmp_clk cmp_out

* PTAT loop, its bypass switches driven from a rail of their own
xdrive vdd vss c1 trim0 trim1 trim2 trim3 trim4 trim5 gate0 gate1 gate2 gate3 gate4 gate5 umabias_trimdrive
xcore vdd vss vb c1 c2 gate0 gate1 gate2 gate3 gate4 gate5 umabias_core
xota vdd vss c1 c2 vb umabias_ota
xstart vdd vss vb c1 up umabias_startup

* power-down
xpower vdd vss pd down up c1 c2 vb nbias ncas umabias_power

* bias distribution
xmirror vdd vss c1 nbias ncas umabias_mirror

* outputs
xout0 vdd vss out0 nbias ncas en0 umabias_sink
xout1 vdd vss out1 nbias ncas en1 umabias_sink
xout2 vdd vss out2 nbias ncas en2 umabias_sink
xout3 vdd vss out3 nbias ncas en3 umabias_sink
xout4 vdd vss out4 nbias ncas en4 umabias_sink
xout5 vdd vss out5 nbias ncas en5 umabias_sink
xout6 vdd vss out6 nbias ncas en6 umabias_sink
xout7 vdd vss out7 nbias ncas en7 umabias_sink

* replica and comparator
xreplica vdd vss rext nbias ncas rep_en umabias_sink
xcmp vdd vss rext vref cmp_clk cmp_out umabias_comparator
.ends umabias
