* umabias_sink: one 100 uA leg, five units of the mirror input leg, with its enable and isolation
.subckt umabias_sink vdd vss out nbias ncas en hold up

* cascode units, wide for low saturation voltage at 0.5 V output
xmcas1 out casgate mid vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmcas2 out casgate mid vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmcas3 out casgate mid vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmcas4 out casgate mid vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmcas5 out casgate mid vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* bottom units, 30.6 um2 each for matching between legs
xmbot1 mid botgate vss vss sg13_lv_nmos w=9u l=3.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmbot2 mid botgate vss vss sg13_lv_nmos w=9u l=3.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmbot3 mid botgate vss vss sg13_lv_nmos w=9u l=3.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmbot4 mid botgate vss vss sg13_lv_nmos w=9u l=3.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmbot5 mid botgate vss vss sg13_lv_nmos w=9u l=3.4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* The lane's logic is of minimum devices (0.3 um by 0.13 um, 0.15 um by 1 um in the delay): each
* gate drives only a few fF of switch gates, and a lane switches rarely.

* lane on while enabled and powered up
xmonpa on_n en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmonpb on_n up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmonna on_n en onstack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmonnb onstack up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmonp on on_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmonn on on_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Delayed copy of on, from two long inverters. The series path opens before the local gates are
* grounded, and the ground switches open before the series path closes, so an enable never
* joins nbias or ncas to ground.
xmdel1p late_n on vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmdel1n late_n on vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmdel2p late late_n vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmdel2n late late_n vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* series path closed: on and its delayed copy
xmlinkpa link_n on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlinkpb link_n late vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlinkna link_n on linkstack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlinknb linkstack late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlinkp link link_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlinkn link link_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* local gates grounded: neither on nor its delayed copy
xmgroundpa groundstack on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmgroundpb ground late groundstack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmgroundna ground on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmgroundnb ground late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bypass closed: series path closed and hold low
xmbypasspa bypassstack link_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbypasspb bypass hold bypassstack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbypassna bypass link_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbypassnb bypass hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbypassp bypass_n bypass vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbypassn bypass_n bypass vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* mid pull-up on: gates grounded and powered up
xmpullpa pull_n ground vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpullpb pull_n up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpullna pull_n ground pullstack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpullnb pullstack up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Isolation from the shared lines, an rhigh strip of about 0.8 Mohm on each. A resistor has no
* gate to leak into the local node and conducts at any supply, where a long transmission gate
* lifted the outputs 0.55% at fast through its own gate current and left the local nodes floating
* during the operating point's source stepping.
xrisob nbias bottomfeed vss rhigh w=0.5u l=270u b=0
xrisoc ncas cascodefeed vss rhigh w=0.5u l=270u b=0

* series switches, on the local side of the isolation, so their channel charge stays local
xmlinkbn botgate link bottomfeed vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmlinkbp botgate link_n bottomfeed vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmlinkcn casgate link cascodefeed vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmlinkcp casgate link_n cascodefeed vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bypass of the isolation while the code moves
xmbypbn botgate bypass nbias vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbypbp botgate bypass_n nbias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbypcn casgate bypass ncas vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbypcp casgate bypass_n ncas vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Local gates to ground. The bottom gate's path is two devices in series, and while the lane is
* on the keeper holds their middle node on nbias, so the upper one has no drain voltage: an off
* NMOS at ff and 85 C passes about 4 nA at 0.4 V whatever its length (0.15 um wide, 0.5 um and
* 2 um alike), which through the isolation lowered the local gate by 2.85 mV and moved the output
* by 1.9% when hold rose. With the keeper the step is 0.31%, from the bottoms' own gate current.
* The keeper is minimum size: its channel charge on nbias is about 0.2 fC.
xmgndb botgate ground gndmid vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmgndb2 gndmid ground vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmgndbk gndmid link nbias vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* The cascode gate's drop through its own ground switch moves the output by under 0.01%.
xmgndc casgate ground vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Mid pull-up of a lane that is off. The cascodes then sit at negative VGS, and the supply, not
* the output, feeds the bottoms' leakage.
xmpull mid pull_n vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire estimates
cwout out vss 10f
cwmid mid vss 10f
cwbot botgate vss 5f
cwcas casgate vss 5f
.ends umabias_sink
