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
* ---- input steering
* the PMOS's well is tied to IIN: with no body effect it stays on at ss_cold, where X sits at
* 0.66 V and the NMOS is half off
xmsn1 IIN calb X VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     $ on-resistance ~1 kohm at tt
xmsp1 IIN CAL X IIN sg13_lv_pmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u   $ small against X at ss_cold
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
* DC feeds of the two diode gates: the gates' DC is the replica's
xrgp VGPR VGP VSS rhigh w=0.5u l=154u b=0     $ 0.5 Mohm x 216 fF: 1.5 MHz, 6x above the booster input's corner (loop phase margin)
xrgn VDD VGN VSS rhigh w=0.5u l=154u b=0
*
* ---- high-frequency booster
* NMOS common source with a PB current-source load, so its current follows IREF and stops with
* EN low; a 1/4 replica biases its gate through 1 Mohm (no Miller multiplication of the resistor)
xba AO AI VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u     $ weak inversion: gm/I high at 16 uA
xbl AO PB VDD VDD sg13_lv_pmos w=16u l=1u ng=16 ad=5.44p as=5.44p pd=32.68u ps=32.68u     $ 16 uA; 1 um fingers halve the load's drain capacitance on AO
xbar AIR AIR VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xblr AIR PB VDD VDD sg13_lv_pmos w=4u l=1u ng=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u     $ 1/4 of xba and xbl
xrb AIR AI VSS rhigh w=0.5u l=924u b=0     $ 3 Mohm
xcc1 X AI cap_cmim w=10u l=10u
* the stab bench breaks the booster loop across xrbo (a low impedance into the coupling caps)
xrbo AO AOC VSS rppd w=2u l=1.6u b=0     $ ~200 ohm: its pole with the caps lies above 10 GHz
xcc2 AOC VGP cap_cmim w=12u l=12u
xcc3 AOC VGN cap_cmim w=12u l=12u

* ---- R1, R2 and their matched references R1', R2': 2 kohm rppd, 4 um wide (F9)
xr1 RP VSS VSS rppd w=4u l=31u b=0
xr1r RPR VSS VSS rppd w=4u l=31u b=0
xr2 VDD RN VSS rppd w=4u l=31u b=0
xr2r VDD RNR VSS rppd w=4u l=31u b=0
* reference Iq: 3 PB units into R1', 3 NB units out of R2' (zero input reads zero)
xmiqp RPR PB VDD VDD sg13_lv_pmos w=6u l=2u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmiqn RNR NB VSS VSS sg13_lv_nmos w=6u l=4u ng=3 ad=2.04p as=2.04p pd=12.68u ps=12.68u
*
* ---- level shifts. PMOS side: Ils_p = 15 uA (15 PB units) down 20 kohm: gates 0.3 V above V1.
* NMOS side: Ils_n = 12 uA (12 NB units) down 30 kohm: gates 0.36 V below V2.
* Sinks >= 25 um2 and Rls >= 3 um wide for matching against the trim range (F10).
xmlsp1 GP1 PB VDD VDD sg13_lv_pmos w=30u l=2u ng=15 ad=10.2p as=10.2p pd=60.68u ps=60.68u
xmlsp2 GP2 PB VDD VDD sg13_lv_pmos w=30u l=2u ng=15 ad=10.2p as=10.2p pd=60.68u ps=60.68u
xrlsp1 GP1 RP VSS rppd w=3u l=236u b=0
xrlsp2 GP2 RPR VSS rppd w=3u l=236u b=0
xclsp1 GP1 RP cap_cmim w=10u l=10u
xclsp2 GP2 RPR cap_cmim w=10u l=10u
xmlsn1 GN1 NB VSS VSS sg13_lv_nmos w=24u l=4u ng=12 ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmlsn2 GN2 NB VSS VSS sg13_lv_nmos w=24u l=4u ng=12 ad=8.16p as=8.16p pd=48.68u ps=48.68u
xrlsn1 RN GN1 VSS rppd w=3u l=354u b=0
xrlsn2 RNR GN2 VSS rppd w=3u l=354u b=0
xclsn1 RN GN1 cap_cmim w=10u l=10u
xclsn2 RNR GN2 cap_cmim w=10u l=10u
*
* ---- PMOS pair, split tail 2 x 20 uA (PB units), Rdeg 15 kohm between the sources
xmp1 OUTN GP1 SP1 VDD sg13_lv_pmos w=24u l=0.5u ng=4 ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmp2 OUTP GP2 SP2 VDD sg13_lv_pmos w=24u l=0.5u ng=4 ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmtp1 SP1 PB VDD VDD sg13_lv_pmos w=40u l=2u ng=20 ad=13.6p as=13.6p pd=80.68u ps=80.68u
xmtp2 SP2 PB VDD VDD sg13_lv_pmos w=40u l=2u ng=20 ad=13.6p as=13.6p pd=80.68u ps=80.68u
xrdp SP1 SP2 VSS rppd w=1u l=59u b=0
* ---- NMOS pair, split tail 2 x 20 uA (NB units), Rdeg 15 kohm
xmn1 OUTP GN1 SN1 VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn2 OUTN GN2 SN2 VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtn1 SN1 NB VSS VSS sg13_lv_nmos w=40u l=4u ng=20 ad=13.6p as=13.6p pd=80.68u ps=80.68u
xmtn2 SN2 NB VSS VSS sg13_lv_nmos w=40u l=4u ng=20 ad=13.6p as=13.6p pd=80.68u ps=80.68u
xrdn SN1 SN2 VSS rppd w=1u l=59u b=0
.ends los_rect
