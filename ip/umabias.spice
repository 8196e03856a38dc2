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

* enables and hold onto vdd, cleared in power-down
xinputs vdd vss down en0 en1 en2 en3 en4 en5 en6 en7 rep_en hold
+ lane0 lane1 lane2 lane3 lane4 lane5 lane6 lane7 replica held umabias_inputs

* outputs
xout0 vdd vss out0 nbias ncas lane0 held up umabias_sink
xout1 vdd vss out1 nbias ncas lane1 held up umabias_sink
xout2 vdd vss out2 nbias ncas lane2 held up umabias_sink
xout3 vdd vss out3 nbias ncas lane3 held up umabias_sink
xout4 vdd vss out4 nbias ncas lane4 held up umabias_sink
xout5 vdd vss out5 nbias ncas lane5 held up umabias_sink
xout6 vdd vss out6 nbias ncas lane6 held up umabias_sink
xout7 vdd vss out7 nbias ncas lane7 held up umabias_sink

* replica and comparator
xreplica vdd vss rext nbias ncas replica held up umabias_sink
xcmp vdd vss rext vref cmp_clk cmp_out umabias_comparator
.ends umabias
