* umabias_sink: one 100 uA leg, five units of the mirror input leg
.subckt umabias_sink vdd vss out nbias ncas en

* cascode units, wide for low saturation voltage at 0.5 V output
xmcas1 out gate mid vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmcas2 out gate mid vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmcas3 out gate mid vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmcas4 out gate mid vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmcas5 out gate mid vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* bottom units, 30.6 um2 each for matching between legs
xmbot1 mid nbias vss vss sg13_lv_nmos w=9u l=3.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmbot2 mid nbias vss vss sg13_lv_nmos w=9u l=3.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmbot3 mid nbias vss vss sg13_lv_nmos w=9u l=3.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmbot4 mid nbias vss vss sg13_lv_nmos w=9u l=3.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmbot5 mid nbias vss vss sg13_lv_nmos w=9u l=3.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* enable inverter
xmip enable_n en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin enable_n en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Cascode gate switch. Kept near minimum size, because its channel charge and the
* cascode gates it drives are taken from ncas and nbias when the replica switches.
xmpassn ncas en gate vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpassp ncas enable_n gate vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoff gate enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire estimates
cwout out vss 10f
cwmid mid vss 10f
cwgate gate vss 5f
.ends umabias_sink
