* los_bias: master bias of the LOS detector.
* IREF (10 uA from the receiver's trimmed reference, >= 20 Mohm || 50 fF) enters a cascoded
* NMOS diode pair: MCR (the cascode's diode) over MREF (the reference diode, whose gate is NB).
* The pin sits at Vgs(MREF) + Vgs(MCR), about 0.65 V at tt; a 20 Mohm source then loses
* 0.65 V / 20 Mohm = 33 nA (0.33 %). The cascode holds the PB feed at the reference's own drain
* voltage: uncascoded, that feed ran 0.3-0.6 V above it and PB read 13 % high at tt and 19 % at
* ff_hot (long-L weak-inversion drain dependence; doc/failures.md).
* NB and PB are the two mirror rails that every other block copies:
*   unit NMOS  sg13_lv_nmos w=2u l=4u, source VSS, gate NB   -> sinks 1.0 uA
*   unit PMOS  sg13_lv_pmos w=2u l=2u, source VDD, gate PB   -> sources 1.0 uA
* Ratios are counts of identical 2 um fingers (the kit's narrow-finger effect breaks W scaling).
* EN = 0: NB is pulled to VSS and PB to VDD, so every mirror of the macro is off.
* No loop closes here: IREF is an external current, so there is no self-biased start-up state.
.subckt los_bias VDD VSS IREF EN NB PB
* EN inverter, minimum logic sizes (a static control)
xmien enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmipen enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* reference diode: 10 unit fingers (w=20u l=4u) at 10 uA, so NB is the unit gate voltage;
* L = 4 um puts Vgs near 0.3 V (weak-moderate inversion)
xmref NB NB VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* cascode diode on top: the pin IREF is its gate and drain, NB its source
xmcr IREF IREF NB VSS sg13_lv_nmos w=20u l=1u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* EN = 0: pull the pin and NB to VSS, so IREF flows to VSS and every mirror is off
xmnboff NB enb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrfoff IREF enb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* NB decoupling against coupling from the DAC switches: 0.6 pF cap_cmim
xcnb NB VSS cap_cmim w=20u l=20u
* PB: a cascoded copy of the reference (10 fingers under 10 cascode fingers, gate IREF) pulls
* 10 uA out of a PMOS diode of 10 unit fingers (w=20u l=2u)
xmnpb npb NB VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmnpbc PB IREF npb VSS sg13_lv_nmos w=20u l=1u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmpb PB PB VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* EN = 0: pull PB to VDD (PMOS on when EN low)
xmpboff PB EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcpb VDD PB cap_cmim w=20u l=20u
.ends los_bias
