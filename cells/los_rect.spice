* los_rect: floating-current-source (FCS) full-wave rectifier, the core of the LOS detector.
* Technique: "Minimum component high frequency current mode rectifier" (J. Fundam. Appl. Sci.,
* 2017), sections 2 and 5: two MOS diodes steer the half-waves of the input current into two
* grounded rppd resistors; an NMOS and a PMOS differential pair, each with its own tail, compare
* them with matched reference resistors and sum into shared drains.
*
*  IIN -TG- X -+- Dp (PMOS, source X) -> RP (V1) -R1-> VSS          positive half-wave
*              +- Dn (NMOS, source X) <- RN (V2) <-R2- VDD           negative half-wave
*  CAL = 1: IIN is steered by a second switch pair into a dummy rectifier XD (Dpd, Dnd, drains
*  to the rails); Dp and Dn stay on R1 and R2 with no input, so the search nulls their own
*  quiescent current against the reference side too (review case: diode Iq error).
*  Class AB: at DC Dn's gate is VDD; a replica stack VDD-MNR-Y-MPR-VGPR carrying Iq (3 uA from
*  NB) sets Dp's gate so that Dn and Dp carry Iq at rest (translinear loop VDD-Dn-X-Dp-VGP).
*  The plan's Iq of 6 uA, sized from the crossing alone (F2), still lost 4 dB at 500 MHz with the
*  40 fF source and route (doc/failures.md). So an AC-coupled inverting booster (the plan's
*  active-diode fallback) drives both diode gates against X's swing: the DC point stays the
*  replica's, the swing at X drops about 3x from 1 MHz up, and the crossing no longer needs a
*  large Iq. Iq = 3 uA then halves the class-AB deficit (about 5.5 uA of rectified mean, nearly
*  the same at 20, 40 and 80 uA peak), which the threshold DAC's map takes off code by code.
*  FCS: the PMOS pair compares RP (V1) with RPR (top of R1'); the NMOS pair compares RNR (bottom
*  of R2') with RN (V2). Each gate is cap_cmim-coupled across an rppd level-shift resistor that
*  carries a DC current (the DC path keeps the rectified mean, design review F1), so each pair
*  sits at its own level. Split tails with an rppd between the sources (F7) keep the pairs linear.
*  OUTP - OUTN grows with the mean of |IIN| less the reference currents.
*
* Ports: RP, RPR, RN, RNR are brought out for the threshold and trim DACs; NB, PB bias rails.
.subckt los_rect VDD VSS IIN CAL RP RPR RN RNR OUTP OUTN NB PB
*
* ---- CAL inverter (static control; minimum sizes)
xmcin calb CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmcip calb CAL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
*
* ---- input steering. A series switch in a current path costs only its capacitance: the source
* is >= 1 Mohm, so ~1 kohm on-resistance changes the current by nothing at DC; at 500 MHz the pin
* (40 fF) sees X's ~3 kohm plus the switch. w 4u/8u: R_on ~ 1 kohm at X ~ 0.8 V (tt).
xmsn1 IIN calb X VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsp1 IIN CAL X VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmsn2 IIN CAL XD VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsp2 IIN calb XD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
*
* ---- the two MOS diodes (common gate). Dp: short L for the least |Vtp| and capacitance; its
* well is tied to X so no body effect eats the 1.08 V stack (Vgsn + Vsgp < VDD at ss_cold).
* Dn: L = 0.5 um where this kit's NMOS Vth is lowest (~0.36 V at tt against 0.46 V at 0.13 um).
xdp RP VGP X X sg13_lv_pmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=24.68u ps=24.68u
xdn RN VGN X VSS sg13_lv_nmos w=6u l=0.5u ng=2 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* dummy rectifier for CAL (no booster: its swing is dumped): same devices, drains to the rails, so the pin keeps its load and level
xdpd VSS VGPR XD XD sg13_lv_pmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=24.68u ps=24.68u
xdnd VDD VDD XD VSS sg13_lv_nmos w=6u l=0.5u ng=2 ad=2.04p as=2.04p pd=12.68u ps=12.68u
*
* ---- replica stack: MNR and MPR copy Dn and Dp (same sizes and body ties), 3 NB units sink Iq
xmnr VDD VDD Y VSS sg13_lv_nmos w=6u l=0.5u ng=2 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmpr VGPR VGPR Y Y sg13_lv_pmos w=12u l=0.13u ng=4 ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmiq VGPR NB VSS VSS sg13_lv_nmos w=6u l=4u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* VGPR is the dummy diode's gate too, so it must hold still while the pin swings in CAL: 0.6 pF
xcvgpr VGPR VSS cap_cmim w=20u l=20u
* DC feeds of the two diode gates: 1 Mohm rhigh (308 um at 0.5 um), 1 Mohm x 216 fF = 0.2 us,
* so the booster's coupling is flat from ~1 MHz and the gates' DC is the replica's
xrgp VGPR VGP VSS rhigh w=0.5u l=308u b=0
xrgn VDD VGN VSS rhigh w=0.5u l=308u b=0
*
* ---- high-frequency booster: a CMOS inverter biased at its own trip point by a replica
* inverter through 1 Mohm; gain ~4 at W/L 0.5/0.3 and 1/0.3 (~15 uA each), pole above 1 GHz.
* C1 (150 fF) from X: with the inverter's Miller input it sets the loop gain at 500 MHz; swept
* 96-150 fF at Iq = 3 uA (tt, 40 uA peak): 150 fF gave -0.25 dB at 500 MHz against 10 MHz.
xai AO AI VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xaip AO AI VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xair AIR AIR VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xairp AIR AIR VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrb AIR AI VSS rhigh w=0.5u l=308u b=0
xcc1 X AI cap_cmim w=10u l=10u
* C2, C3 (216 fF) couple AO to both gates; against ~15 fF of gate each the drive loss is 7 %
xcc2 AO VGP cap_cmim w=12u l=12u
xcc3 AO VGN cap_cmim w=12u l=12u
*
* ---- R1, R2 and their matched references R1', R2': 2 kohm rppd, 4 um wide (F9)
xr1 RP VSS VSS rppd w=4u l=31u b=0
xr1r RPR VSS VSS rppd w=4u l=31u b=0
xr2 VDD RN VSS rppd w=4u l=31u b=0
xr2r VDD RNR VSS rppd w=4u l=31u b=0
* reference Iq: 3 PB units into R1', 3 NB units out of R2' (zero input reads zero)
xmiqp RPR PB VDD VDD sg13_lv_pmos w=6u l=2u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmiqn RNR NB VSS VSS sg13_lv_nmos w=6u l=4u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u
*
* level-shift replicas
* Each chain puts a pair copy and a tail-type diode across VDD in series with Rc; the shift is
* Rls/Rc of VDD - Vgs(pair) - Vgs(diode), so the pair sources sit 0.33-0.40 V from their rails.
xrcn1 VDD rcn VSS rppd w=3u l=390u b=0                                     $ Rls copy, 33 kohm
xrcn2 rcn hn VSS rppd w=3u l=123u b=0                                      $ rest of Rc = Rls / 0.76
xmrn hn hn tn VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    $ pair copy at half its current
xmrtn tn tn VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u  $ tail-type diode, ~10 uA at tt
xrcp1 hp rcp VSS rppd w=3u l=390u b=0                                      $ Rls copy, 33 kohm
xrcp2 rcp tnp VSS rppd w=3u l=152u b=0                                     $ rest of Rc = Rls / 0.72
xmrp hp hp VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ pair copy at half its current
xmrtp tnp tnp VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ tail-type diode
xmrm tp tnp VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u  $ copies the chain current up
xmrd tp tp VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ gate of the PMOS shift sources
xmrk tp PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u      $ 2 PB units off the diode: 66 mV less shift

* level shifts, PMOS side
xmlsp1 GP1 tp VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ 40 um2 for matching (F10)
xmlsp2 GP2 tp VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ 40 um2 for matching (F10)
xrlsp1 GP1 RP VSS rppd w=3u l=390u b=0                                     $ 33 kohm, 3 um wide (F10)
xrlsp2 GP2 RPR VSS rppd w=3u l=390u b=0                                    $ 33 kohm, 3 um wide (F10)
xclsp1 GP1 RP cap_cmim w=10u l=10u                                         $ 150 fF, keeps the signal at 10 MHz
xclsp2 GP2 RPR cap_cmim w=10u l=10u                                        $ 150 fF, keeps the signal at 10 MHz

* level shifts, NMOS side
xmlsn1 GN1 tn VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ 80 um2 for matching (F10)
xmlsn2 GN2 tn VSS VSS sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ 80 um2 for matching (F10)
xrlsn1 RN GN1 VSS rppd w=3u l=390u b=0                                     $ 33 kohm, 3 um wide (F10)
xrlsn2 RNR GN2 VSS rppd w=3u l=390u b=0                                    $ 33 kohm, 3 um wide (F10)
xclsn1 RN GN1 cap_cmim w=10u l=10u                                         $ 150 fF, keeps the signal at 10 MHz
xclsn2 RNR GN2 cap_cmim w=10u l=10u                                        $ 150 fF, keeps the signal at 10 MHz

* PMOS pair, split tail
xmp1 OUTN GP1 SP1 VDD sg13_lv_pmos w=24u l=0.5u ng=4 ad=8.16p as=8.16p pd=48.68u ps=48.68u     $ 20 uA, moderate inversion
xmp2 OUTP GP2 SP2 VDD sg13_lv_pmos w=24u l=0.5u ng=4 ad=8.16p as=8.16p pd=48.68u ps=48.68u     $ 20 uA, moderate inversion
xmtp1 SP1 PB VDD VDD sg13_lv_pmos w=40u l=2u ng=20 ad=13.6p as=13.6p pd=80.68u ps=80.68u       $ 20 PB units
xmtp2 SP2 PB VDD VDD sg13_lv_pmos w=40u l=2u ng=20 ad=13.6p as=13.6p pd=80.68u ps=80.68u       $ 20 PB units
xrdp SP1 SP2 VSS rppd w=1u l=59u b=0                                       $ 15 kohm degeneration (F7)

* NMOS pair, split tail
xmn1 OUTP GN1 SN1 VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u      $ 20 uA, wide for a low Vdsat
xmn2 OUTN GN2 SN2 VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u      $ 20 uA, wide for a low Vdsat
xmtn1 SN1 NB VSS VSS sg13_lv_nmos w=40u l=4u ng=20 ad=13.6p as=13.6p pd=80.68u ps=80.68u       $ 20 NB units
xmtn2 SN2 NB VSS VSS sg13_lv_nmos w=40u l=4u ng=20 ad=13.6p as=13.6p pd=80.68u ps=80.68u       $ 20 NB units
xrdn SN1 SN2 VSS rppd w=1u l=59u b=0                                       $ 15 kohm degeneration (F7)
.ends los_rect
