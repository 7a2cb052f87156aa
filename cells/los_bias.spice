.subckt los_bias VDD VSS IREF EN NB PB

* enable inverter
xmien enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    $ static control, least size
xmipen enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reference diode and its cascode
xmref NB NB VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u        $ 10 unit fingers at 10 uA; l 4u for Vgs near 0.3 V
xmcr IREF IREF NB VSS sg13_lv_nmos w=20u l=1u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u      $ holds the PB feed at the reference's own drain

* off state
xmnboff NB enb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    $ EN low: NB to VSS
xmrfoff IREF enb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ EN low: IREF sunk
xcnb NB VSS cap_cmim w=20u l=20u    $ 0.6 pF against DAC switch kicks

* PB rail
xmnpb npb NB VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u       $ copy of the reference, 10 uA
xmnpbc PB IREF npb VSS sg13_lv_nmos w=20u l=1u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u     $ cascode from the pin
xmpb PB PB VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u         $ 10 unit fingers at 10 uA
xmpboff PB EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     $ EN low: PB to VDD
xcpb VDD PB cap_cmim w=20u l=20u    $ 0.6 pF

.ends los_bias
