* umabias_startup: pulls vb up until the mirror's nbias line carries current
.subckt umabias_startup vdd vss vb nbias

* sense: nbias against a weak pull-up, well under 1 uA once released
xmsense sense nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmpull sense vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.83u pd=0.83u

* inverter to the injector gate
xmip kick sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=0.98u pd=0.98u
xmin kick sense vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=0.98u pd=0.98u

* injector, long so it gives a few uA and leaves the OTA in charge once the core runs
xminj vb kick vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u

* wire estimates
cws sense vss 5f
cwk kick vss 5f
.ends umabias_startup
