.subckt los_rect VDD VSS IIN CAL EN RP RPR RN RNR OUTP OUTN NB PB
* CAL and EN inverters
xmcin calb CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ static controls, least size
xmcip calb CAL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmein enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmeip enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input steering
* The gate's resistance against the 40 fF at IIN costs the 500 MHz mean at 1.08 V, where X sits
* near 0.5 V and both devices are close to threshold; its capacitance costs it at every corner.
xmsn1 IIN calb X VSS sg13_lv_nmos w=6u l=0.25u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u     $ L = 0.25 um: the resistance of 0.5 um at 1.08 V for half the gate area
xmsp1 IIN CAL X IIN sg13_lv_pmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u     $ well on IIN: no body effect; carries it at the high supply
xmsn2 IIN CAL XD VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ dummy side: on only in CAL, least junction on IIN
xmsp2 IIN calb XD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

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
xrdrop VDD T VSS rppd w=0.5u l=160u b=0     $ 83 kohm: 0.25 V at 3 uA
xmnb T T U VSS sg13_lv_nmos w=6u l=0.5u ng=2 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmpb VGPB VGPB U U sg13_lv_pmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmib VGPB NB VSS VSS sg13_lv_nmos w=6u l=4u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xcvgpb VGPB VSS cap_cmim w=20u l=20u     $ 0.6 pF

* DC feeds of the diode gates
xrgp VGPB VGP VSS rhigh w=0.5u l=154u b=0     $ 0.5 Mohm x 380 fF: 0.8 MHz, 4.6x the booster input's corner (phase margin)
xrgn VGNR VGN VSS rhigh w=0.5u l=154u b=0

* high-frequency booster
* the replica biases xba's gate through xrb, not a resistor from AO: a feedback resistor would
* look A times smaller at AI and move the coupling's corner up toward 10 MHz
xba AO AI VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u     $ wide for gm/I at 140 uA
* xbl's gate takes AO's mean through xrf, so the load carries the mean current that xba draws
* with the signal on AI, and AO's mean stays at VDD less xbl's Vsg, clear of xba's triode
xbl AO AOG VDD VDD sg13_lv_pmos w=96u l=1u ng=48 ad=32.64p as=32.64p pd=192.68u ps=192.68u     $ its Vsg at 140 uA puts AO mid-supply; its gates hold AOG
xrf AO AOG VSS rhigh w=0.5u l=308u b=0     $ 1 Mohm against about 1 pF of xbl's gate: below 0.2 MHz
xbar AIR AIR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ xba x 1/20: the density of xba
xblr AIR PB VDD VDD sg13_lv_pmos w=5u l=1u ng=5 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xrb AIR AI VSS rhigh w=0.5u l=924u b=0     $ 3 Mohm: corner near 0.18 MHz
xcc1 AI X cap_cmim w=14u l=14u     $ 290 fF: keeps AI's swing against its drawn route and xba's gate
* the stab bench breaks the booster loop across xrbo (a low impedance into the coupling caps)
xrbo AO AOC VSS rppd w=2u l=1.6u b=0     $ ~200 ohm: its pole with the caps lies above 10 GHz
xcc2 VGP AOC cap_cmim w=16u l=16u     $ 380 fF against 15 fF of gate and 10 fF of drawn route
xcc3 VGN AOC cap_cmim w=16u l=16u

* R1, R2 and their matched references R1', R2': 2 kohm rppd, 4 um wide
xr1 RP VSS VSS rppd w=4u l=31u b=0
xr1r RPR VSS VSS rppd w=4u l=31u b=0
xr2 VDD RN VSS rppd w=4u l=31u b=0
xr2r VDD RNR VSS rppd w=4u l=31u b=0
* reference Iq: 3 PB units into R1', 3 NB units out of R2' (zero input reads zero)
xmiqp RPR PB VDD VDD sg13_lv_pmos w=6u l=2u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmiqn RNR NB VSS VSS sg13_lv_nmos w=6u l=4u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* level-shift replicas
* Each chain puts a pair copy and a tail-type diode across VDD in series with Rc; the shift is
* Rls/Rc of VDD - Vgs(pair) - Vgs(diode), so the pair sources sit 0.33-0.40 V from their rails.
* The chains are the only currents not mirrored from NB or PB, so EN switches them at the top.
xmsen rcs enb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ about 0.3 kohm against Rc's 43 kohm
xrcn1 rcs rcn VSS rppd w=3u l=390u b=0                                     $ Rls copy, 33 kohm
xrcn2 rcn hn VSS rppd w=3u l=123u b=0                                      $ rest of Rc = Rls / 0.76
xmrn hn hn tn VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    $ pair copy at half its current
xmrtn tn tn VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u  $ tail-type diode, ~10 uA at tt
xrcp1 hp rcp VSS rppd w=3u l=390u b=0                                      $ Rls copy, 33 kohm
xrcp2 rcp tnp VSS rppd w=3u l=152u b=0                                     $ rest of Rc = Rls / 0.72
xmsep hps enb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ as xmsen
xmrp hp hp hps VDD sg13_lv_pmos w=12u l=0.5u ng=2 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ pair copy at half its current
xmrtp tnp tnp VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ tail-type diode
xmrm tp tnp VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u  $ copies the chain current up
xmrd tp tp VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ gate of the PMOS shift sources
xmrk tp PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u      $ 2 PB units off the diode: 66 mV less shift

* level shifts, PMOS side
xmlsp1 GP1 tp VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ 40 um2 for matching
xmlsp2 GP2 tp VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ 40 um2 for matching
xrlsp1 GP1 RP VSS rppd w=3u l=390u b=0                                     $ 33 kohm, 3 um wide
xrlsp2 GP2 RPR VSS rppd w=3u l=390u b=0                                    $ 33 kohm, 3 um wide
xclsp1 GP1 RP cap_cmim w=10u l=10u                                         $ 150 fF, keeps the signal at 10 MHz
xclsp2 GP2 RPR cap_cmim w=10u l=10u                                        $ 150 fF, keeps the signal at 10 MHz

* level shifts, NMOS side
xmlsn1 GN1 tn VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ 80 um2 for matching
xmlsn2 GN2 tn VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ 80 um2 for matching
xrlsn1 RN GN1 VSS rppd w=3u l=390u b=0                                     $ 33 kohm, 3 um wide
xrlsn2 RNR GN2 VSS rppd w=3u l=390u b=0                                    $ 33 kohm, 3 um wide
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
