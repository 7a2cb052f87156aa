.subckt los_rect VDD VSS IIN CAL EN RP RPR RN RNR OUTP OUTN NB PB
* CAL and EN inverters
xmcin calb CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ static controls, least size
xmcip calb CAL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmein enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmeip enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input steering
* its capacitance costs more at 500 MHz than its resistance, so it is sized for about 1.6 kohm
* at ss_cold (X near 0.53 V, 5.7 kohm at rest) and no wider
xmsn1 IIN calb X VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     $ L = 0.5 um: the lowest Vth, carries the switch at ss_cold
xmsp1 IIN CAL X IIN sg13_lv_pmos w=12u l=0.13u ng=3 ad=4.08p as=4.08p pd=24.68u ps=24.68u     $ well on IIN: no body effect; carries it at ff_hot
xmsn2 IIN CAL XD VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsp2 IIN calb XD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* the two MOS diodes
* Dp stays at 0.13 um: the booster drives its gate against X, so its gate capacitance loads X
* multiplied, and its transit time counts at 500 MHz
xdp RP VGP X X sg13_lv_pmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=24.68u ps=24.68u     $ well on X: no body effect in the stack
xdn RN VGN X VSS sg13_lv_nmos w=6u l=0.5u ng=2 ad=2.04p as=2.04p pd=12.68u ps=12.68u     $ L = 0.5 um: the kit's lowest NMOS Vth

* dummy rectifier for CAL
xdpd VSS VGPB XD XD sg13_lv_pmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=24.68u ps=24.68u
xdnd VDD VGNR XD VSS sg13_lv_nmos w=6u l=0.5u ng=2 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* replica of the diodes at Iq
* MPR's drain is on VSS as Dp's is on RP (40 mV), so the replica copies Dp's Vsd, to which the
* short Dp is most sensitive; Iq comes from PB because the replica's top sees a steady 0.15-0.3 V
xmnr VGNR VGNR Y VSS sg13_lv_nmos w=6u l=0.5u ng=2 ad=2.04p as=2.04p pd=12.68u ps=12.68u     $ copy of Dn
xmpr VSS VGPB Y Y sg13_lv_pmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=24.68u ps=24.68u     $ copy of Dp
xmiq VGNR PB VDD VDD sg13_lv_pmos w=6u l=2u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u     $ Iq = 3 uA
* VGNR and VGPB bias the dummy too, so they must hold still while the pin swings in CAL
xcvgnr VGNR VSS cap_cmim w=20u l=20u     $ 0.6 pF

* gate level of Dp
* VGPB = VDD - 0.25 V - Vgs - Vsg sets X so that xmiq keeps about 0.25 V; at ss_cold VGPB
* reaches its floor near VSS and xmiq keeps 0.15 V
xrdropa VDD rdrop_1 VSS rppd w=0.5u l=79.86u b=0                           $ 83 kohm in 2 segments: 0.25 V at 3 uA
xrdropb rdrop_1 T VSS rppd w=0.5u l=79.86u b=0
xmnb T T U VSS sg13_lv_nmos w=6u l=0.5u ng=2 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmpb VGPB VGPB U U sg13_lv_pmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmib VGPB NB VSS VSS sg13_lv_nmos w=6u l=4u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xcvgpb VGPB VSS cap_cmim w=20u l=20u     $ 0.6 pF

* DC feeds of the diode gates
xrgpa VGPB rgp_1 VSS rhigh w=0.5u l=76.95u b=0                             $ 0.5 Mohm in 2 segments x 216 fF: 1.5 MHz, 6x the booster input's corner (phase margin)
xrgpb rgp_1 VGP VSS rhigh w=0.5u l=76.95u b=0
xrgna VGNR rgn_1 VSS rhigh w=0.5u l=76.95u b=0
xrgnb rgn_1 VGN VSS rhigh w=0.5u l=76.95u b=0

* high-frequency booster
* the replica biases xba's gate through xrb, not a resistor from AO: a feedback resistor would
* look A times smaller at AI and move the coupling's corner up toward 10 MHz
xba AO AI VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u     $ wide for gm/I at 40 uA
xbl AO PB VDD VDD sg13_lv_pmos w=40u l=1u ng=40 ad=13.6p as=13.6p pd=80.68u ps=80.68u     $ 40 uA: flat 500 MHz at tt and the hot corners; 1 um fingers keep AO light
xbar AIR AIR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ xba x 5/40: the density of xba
xblr AIR PB VDD VDD sg13_lv_pmos w=5u l=1u ng=5 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xrba AIR rb_1 VSS rhigh w=0.5u l=76.91u b=0                                $ 3 Mohm in 12 segments: corner near 0.3 MHz
xrbb rb_1 rb_2 VSS rhigh w=0.5u l=76.91u b=0
xrbc rb_2 rb_3 VSS rhigh w=0.5u l=76.91u b=0
xrbd rb_3 rb_4 VSS rhigh w=0.5u l=76.91u b=0
xrbe rb_4 rb_5 VSS rhigh w=0.5u l=76.91u b=0
xrbf rb_5 rb_6 VSS rhigh w=0.5u l=76.91u b=0
xrbg rb_6 rb_7 VSS rhigh w=0.5u l=76.91u b=0
xrbh rb_7 rb_8 VSS rhigh w=0.5u l=76.91u b=0
xrbi rb_8 rb_9 VSS rhigh w=0.5u l=76.91u b=0
xrbj rb_9 rb_10 VSS rhigh w=0.5u l=76.91u b=0
xrbk rb_10 rb_11 VSS rhigh w=0.5u l=76.91u b=0
xrbl rb_11 AI VSS rhigh w=0.5u l=76.91u b=0
* MIM bottom plates (second node) on the low-impedance side
xcc1 AI X cap_cmim w=10u l=10u     $ 150 fF
* the stab bench breaks the booster loop across xrbo (a low impedance into the coupling caps)
xrbo AO AOC VSS rppd w=2u l=1.6u b=0     $ ~200 ohm: its pole with the caps lies above 10 GHz
xcc2 VGP AOC cap_cmim w=12u l=12u     $ 216 fF against about 15 fF of gate
xcc3 VGN AOC cap_cmim w=12u l=12u

* R1, R2 and their matched references R1', R2': 2 kohm rppd, 4 um wide, two segments each
xr1a RP r1_1 VSS rppd w=4u l=15.36u b=0
xr1b r1_1 VSS VSS rppd w=4u l=15.36u b=0
xr1ra RPR r1r_1 VSS rppd w=4u l=15.36u b=0
xr1rb r1r_1 VSS VSS rppd w=4u l=15.36u b=0
xr2a VDD r2_1 VSS rppd w=4u l=15.36u b=0
xr2b r2_1 RN VSS rppd w=4u l=15.36u b=0
xr2ra VDD r2r_1 VSS rppd w=4u l=15.36u b=0
xr2rb r2r_1 RNR VSS rppd w=4u l=15.36u b=0
* reference Iq: 3 PB units into R1', 3 NB units out of R2' (zero input reads zero)
xmiqp RPR PB VDD VDD sg13_lv_pmos w=6u l=2u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmiqn RNR NB VSS VSS sg13_lv_nmos w=6u l=4u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* level-shift replicas
* Each chain puts a pair copy and a tail-type diode across VDD in series with Rc; the shift is
* Rls/Rc of VDD - Vgs(pair) - Vgs(diode), so the pair sources sit 0.33-0.40 V from their rails.
* The chains are the only currents not mirrored from NB or PB, so EN switches them at the top.
xmsen rcs enb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ about 0.3 kohm against Rc's 43 kohm
xrcn1a rcs rcn1_1 VSS rppd w=3u l=77.78u b=0                               $ Rls copy, 33 kohm in 5 segments
xrcn1b rcn1_1 rcn1_2 VSS rppd w=3u l=77.78u b=0
xrcn1c rcn1_2 rcn1_3 VSS rppd w=3u l=77.78u b=0
xrcn1d rcn1_3 rcn1_4 VSS rppd w=3u l=77.78u b=0
xrcn1e rcn1_4 rcn VSS rppd w=3u l=77.78u b=0
xrcn2a rcn rcn2_1 VSS rppd w=3u l=61.36u b=0                               $ rest of Rc = Rls / 0.76, 2 segments
xrcn2b rcn2_1 hn VSS rppd w=3u l=61.36u b=0
xmrn hn hn tn VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    $ pair copy at half its current
xmrtn tn tn VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u  $ tail-type diode, ~10 uA at tt
xrcp1a hp rcp1_1 VSS rppd w=3u l=77.78u b=0                                $ Rls copy, 33 kohm in 5 segments
xrcp1b rcp1_1 rcp1_2 VSS rppd w=3u l=77.78u b=0
xrcp1c rcp1_2 rcp1_3 VSS rppd w=3u l=77.78u b=0
xrcp1d rcp1_3 rcp1_4 VSS rppd w=3u l=77.78u b=0
xrcp1e rcp1_4 rcp VSS rppd w=3u l=77.78u b=0
xrcp2a rcp rcp2_1 VSS rppd w=3u l=75.86u b=0                               $ rest of Rc = Rls / 0.72, 2 segments
xrcp2b rcp2_1 tnp VSS rppd w=3u l=75.86u b=0
xmsep hps enb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ as xmsen
xmrp hp hp hps VDD sg13_lv_pmos w=12u l=0.5u ng=2 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ pair copy at half its current
xmrtp tnp tnp VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ tail-type diode
xmrm tp tnp VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u  $ copies the chain current up
xmrd tp tp VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ gate of the PMOS shift sources
xmrk tp PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u      $ 2 PB units off the diode: 66 mV less shift

* level shifts, PMOS side
xmlsp1 GP1 tp VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ 40 um2 for matching
xmlsp2 GP2 tp VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ 40 um2 for matching
xrlsp1a GP1 rlsp1_1 VSS rppd w=3u l=77.78u b=0                             $ 33 kohm in 5 segments, 3 um wide
xrlsp1b rlsp1_1 rlsp1_2 VSS rppd w=3u l=77.78u b=0
xrlsp1c rlsp1_2 rlsp1_3 VSS rppd w=3u l=77.78u b=0
xrlsp1d rlsp1_3 rlsp1_4 VSS rppd w=3u l=77.78u b=0
xrlsp1e rlsp1_4 RP VSS rppd w=3u l=77.78u b=0
xrlsp2a GP2 rlsp2_1 VSS rppd w=3u l=77.78u b=0                             $ 33 kohm in 5 segments, 3 um wide
xrlsp2b rlsp2_1 rlsp2_2 VSS rppd w=3u l=77.78u b=0
xrlsp2c rlsp2_2 rlsp2_3 VSS rppd w=3u l=77.78u b=0
xrlsp2d rlsp2_3 rlsp2_4 VSS rppd w=3u l=77.78u b=0
xrlsp2e rlsp2_4 RPR VSS rppd w=3u l=77.78u b=0
xclsp1 GP1 RP cap_cmim w=10u l=10u                                         $ 150 fF, keeps the signal at 10 MHz
xclsp2 GP2 RPR cap_cmim w=10u l=10u                                        $ 150 fF, keeps the signal at 10 MHz

* level shifts, NMOS side
xmlsn1 GN1 tn VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ 80 um2 for matching
xmlsn2 GN2 tn VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ 80 um2 for matching
xrlsn1a RN rlsn1_1 VSS rppd w=3u l=77.78u b=0                              $ 33 kohm in 5 segments, 3 um wide
xrlsn1b rlsn1_1 rlsn1_2 VSS rppd w=3u l=77.78u b=0
xrlsn1c rlsn1_2 rlsn1_3 VSS rppd w=3u l=77.78u b=0
xrlsn1d rlsn1_3 rlsn1_4 VSS rppd w=3u l=77.78u b=0
xrlsn1e rlsn1_4 GN1 VSS rppd w=3u l=77.78u b=0
xrlsn2a RNR rlsn2_1 VSS rppd w=3u l=77.78u b=0                             $ 33 kohm in 5 segments, 3 um wide
xrlsn2b rlsn2_1 rlsn2_2 VSS rppd w=3u l=77.78u b=0
xrlsn2c rlsn2_2 rlsn2_3 VSS rppd w=3u l=77.78u b=0
xrlsn2d rlsn2_3 rlsn2_4 VSS rppd w=3u l=77.78u b=0
xrlsn2e rlsn2_4 GN2 VSS rppd w=3u l=77.78u b=0
xclsn1 GN1 RN cap_cmim w=10u l=10u                                         $ 150 fF, keeps the signal at 10 MHz
xclsn2 GN2 RNR cap_cmim w=10u l=10u                                        $ 150 fF, keeps the signal at 10 MHz

* PMOS pair, split tail
xmp1 OUTN GP1 SP1 VDD sg13_lv_pmos w=24u l=0.5u ng=4 ad=8.16p as=8.16p pd=48.68u ps=48.68u     $ 20 uA, moderate inversion
xmp2 OUTP GP2 SP2 VDD sg13_lv_pmos w=24u l=0.5u ng=4 ad=8.16p as=8.16p pd=48.68u ps=48.68u     $ 20 uA, moderate inversion
xmtp1 SP1 PB VDD VDD sg13_lv_pmos w=40u l=2u ng=20 ad=13.6p as=13.6p pd=80.68u ps=80.68u       $ 20 PB units
xmtp2 SP2 PB VDD VDD sg13_lv_pmos w=40u l=2u ng=20 ad=13.6p as=13.6p pd=80.68u ps=80.68u       $ 20 PB units
xrdp SP1 SP2 VSS rppd w=1u l=59u b=0                                       $ 15 kohm degeneration

* NMOS pair, split tail
xmn1 OUTP GN1 SN1 VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u      $ 20 uA, wide for a low Vdsat
xmn2 OUTN GN2 SN2 VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u      $ 20 uA, wide for a low Vdsat
xmtn1 SN1 NB VSS VSS sg13_lv_nmos w=40u l=4u ng=20 ad=13.6p as=13.6p pd=80.68u ps=80.68u       $ 20 NB units
xmtn2 SN2 NB VSS VSS sg13_lv_nmos w=40u l=4u ng=20 ad=13.6p as=13.6p pd=80.68u ps=80.68u       $ 20 NB units
xrdn SN1 SN2 VSS rppd w=1u l=59u b=0                                       $ 15 kohm degeneration
.ends los_rect
