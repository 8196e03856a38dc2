* CML pair stand-in: the tail is one umabias output, fed from the lane's own supply
.subckt cml_load tail lane vgate vss
xpos dpos vgate tail vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xneg dneg vgate tail vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* about 1.9 kohm loads, 0.1 V swing at 50 uA a side
xrpos lane dpos vss rppd w=1u l=7u
xrneg lane dneg vss rppd w=1u l=7u
.ends cml_load
