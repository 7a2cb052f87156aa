# Block reference

The analog half of the macro is six leaf cells under los_analog, each a hand-written SPICE
subcircuit in cells/. Every current in them is a count of unit fingers copied from the two bias
rails, NB and PB, which los_bias derives from IREF. The calibration logic (rtl/los_cal.sv)
drives CAL, THR_EN, HYST_EN and TRIM[5:0].

## los_bias

IREF (10 uA from the receiver's trimmed reference) enters a cascoded NMOS diode: the cascode
diode xmcr sits on the reference diode xmref, whose gate is NB. The pin sits at the sum of the
two gate-source voltages, 0.44 to 0.75 V over the corners, so a 20 Mohm source loses 0.2 to
0.4 % of its current. A cascoded copy of the reference pulls 10 uA from the PMOS diode xmpb,
whose gate is PB. The cascode holds that copy at the reference's own drain voltage. Without it
the copy ran 0.3 to 0.6 V higher and PB read 13 % high at tt, because long-L NMOS in weak
inversion move about 0.4 % per 10 mV of drain voltage in this kit.

Every other block copies the two rails with identical unit fingers:

| rail | unit device | current |
|---|---|---|
| NB | sg13_lv_nmos w=2u l=4u, source VSS | 1.0 uA sunk |
| PB | sg13_lv_pmos w=2u l=2u, source VDD | 1.0 uA sourced |

Ratios are finger counts, never widths, because the current per micron of a weakly inverted
finger depends on its width here. With EN low, NB is pulled to VSS and PB to VDD, so every
mirror of the macro is off, and IREF is sunk to VSS. No loop closes in the block: IREF is an
external current, so there is no self-biased state to start up.

## los_rect

The rectifier is a floating-current-source (FCS) full-wave rectifier after "Minimum component
high frequency current mode rectifier" (J. Fundam. Appl. Sci., 2017), sections 2 and 5. Two MOS
diodes steer the half-waves of the input current into two grounded 2 kohm rppd resistors: Dp
carries the positive half from X into R1 (node RP), and Dn carries the negative half from R2
(node RN, below VDD) into X. A PMOS pair compares RP with RPR, the top of the matched R1', and an
NMOS pair compares RNR, the bottom of R2', with RN. Both pairs push the shared drains OUTP and
OUTN the same way, so OUTP - OUTN grows with the mean of the rectified input less the currents
that the DACs put into the references. The threshold and trim currents flow in rppd matched to
the signal's, so R, the pairs' gain and the comparator's gain cancel to first order.

### Input steering

IIN reaches X through a transmission gate while CAL is low. With CAL high a second gate steers
the current into the dummy rectifier XD, whose diodes take the same gate levels as Dp and Dn and
dump into the rails, so the pin keeps its load and level while Dp and Dn stay at rest on R1 and
R2. The calibration then nulls their quiescent-current error too.

At 1.08 V, X sits near 0.5 V, so both devices of the gate run close to their thresholds and the
NMOS carries 0.5 V of body bias. The gate's resistance against the 40 fF of source and route at
IIN then costs the 500 MHz mean at the low supply, while its capacitance costs it at every
corner. The NMOS is 6/0.25 um: at 1.08 V a 0.25 um device conducts as well as a 0.5 um one of
the same width, with half the gate area. The PMOS (16/0.13 um) has its well on IIN, so it has
no body effect, and it carries the gate at the high supply. The gate is 1.13 kohm at ss_cold,
0.67 kohm at ss, 1.08 V, 100 C, 0.31 kohm at tt and 0.16 kohm at ff_hot, at the rest level of
X (an .op of the two devices). The dummy's gate carries the input only in CAL, so it is the
least that does (2 and 4 um), which keeps its junctions off IIN.

### Diodes and replica

Dp (12/0.13 um, well on X) and Dn (6/0.5 um) each carry Iq = 3 uA at rest (class AB). A replica
of the two, fed 3 uA from PB, sets Dn's gate (VGNR). Its copy of Dp has its drain on VSS, as
Dp's drain sits on RP at about 40 mV, so the replica copies Dp's Vsd, to which the short Dp is
most sensitive. Dp's gate (VGPB) comes from a diode stack under an 83 kohm drop, which places X
so that the PB source keeps 0.15 to 0.3 V. Over the three corners Dp + Dn at rest move by -11 to
+5 % about tt (6.6 uA at tt, with V(X)/1 Mohm of the source in Dn). Dp stays at the least
length, because the booster multiplies its gate capacitance at X and its transit time counts at
500 MHz.

The class-AB law leaves a deficit: with Dp and Dn at rest current Iq, the pairs see
sqrt(Iin^2 + 4 Iq^2) - 2 Iq rather than abs(Iin), whose mean falls short of (2/pi) times the
peak by about 2 Iq ("Improved Class AB Full-Wave Rectifier", section 2.2, gives the -4 I_B to
+4 I_B error range of such a stage). The threshold DAC's map takes it off code by code (see
los_tdac).

### Booster

An NMOS common-source stage (xba, 20/0.13 um) senses X through 290 fF and drives both diode
gates in antiphase through 380 fF, so the diodes, not the input node, carry the crossing at
500 MHz. A 1/20 replica fed 5 uA from PB biases its gate through 3 Mohm, and both diode gates
take their DC through 0.5 Mohm from the replica levels. The two high-pass corners (0.18 and
0.8 MHz) lie 4.6 times apart, which keeps the phase margin at the loop's low-frequency
unity-gain crossing. The coupling caps are sized for the drawn core: each node of the loop
carries 10 to 24 fF of route, which divides the coupled swing and slows the stage.

The load xbl (96/1 um) takes its gate from AO through 1 Mohm (xrf) against about 1 pF of its
own gate, so it is a current source above 0.2 MHz and carries, at DC, whatever mean current
xba draws. A signal on AI raises that mean current with the square of its swing, and the
self-biased load absorbs it with a few mV more Vsg, so AO's mean stays at VDD less xbl's Vsg
(0.51 to 0.85 V over the corners and crossings) with a signal as at rest, clear of xba's triode
on the low swing. The replica sets only the current: xba's drain sits above the replica's, so
the stage draws 140 uA at tt (114 to 175 uA over the corners and crossings, an .op of the
schematic). The stage takes its current from PB only, so it is off with EN low. The stab bench
breaks the booster loop across xrbo, a 200 ohm rppd between the stage's output (AO) and the
coupling caps (AOC), and the load's own loop across xrf.

### Level shifts and pairs

Each pair's gates are cap_cmim-coupled (150 fF) across a 33 kohm rppd level-shift resistor that
carries a DC current, so the rectified mean reaches the pairs at DC (the cap alone would block
it) and each pair sits at its own level. The shift currents are mirrors of two replica chains.
Each chain puts a copy of a pair device at half its current and a tail-type NMOS diode across
VDD in series with an rppd Rc, so each shift is Rls/Rc times VDD less the two gate-source
voltages. The pair sources then sit 0.33 to 0.40 V from their rails at every corner, which holds
the tail's Vdsat and the code-15 swing while the shared drains near VDD/2 keep the pairs
saturated. Two PB units are taken from the PMOS-side mirror diode to lower that shift by a fixed
66 mV. The chains are the only currents in the block not mirrored from NB or PB, so EN switches
them at the top.

Each pair has a split tail of 2 x 20 uA with a 15 kohm rppd between the sources, which keeps the
code-15 half-wave within 1 % of linear. The level-shift sinks are 40 to 80 um2 and the shift
resistors 3 um wide, for an offset before trim well inside the trim range.

### Layout

los_rect is drawn by layout/los_rect.py on the kit's PCells (`make layout` writes
build/gds/los_rect.gds). The script reads every device's size from cells/los_rect.spice and
stops when its own net tables disagree with it, and tests/test_layout.py checks the tables and
the resistor segments' sums against the schematic. The core is folded into four bands, each a
lower row and a mirrored upper row that face a shared channel of Metal3 tracks, with Metal2
straps from every pin and Metal5 trunks for the nets that cross bands:

| band | contents |
|---|---|
| 0 (bottom) | R1/R1', the input (CAL switches, Dp, Dn, their replicas, the dummy rectifier) and the booster loop in loop order: xcc2, xrgp/xrgn, xcc3, xrbo, the load's xrf, the booster column (xba under xbl in three facing rows), xcc1, xrb, then the EN and CAL inverters |
| 1 | PMOS tails under the PMOS pair (ABBA), the PMOS level-shift sources, xrdp and xrdn, NMOS tails under the NMOS pair, the NMOS level-shift sinks, xmiqn, xrdrop |
| 2 | the PMOS level-shift resistors Rls with their caps above them, the PMOS replica chain and its resistors with xcvgpb |
| 3 (top) | R2/R2', the NMOS Rls with their caps, the NMOS replica chain, xmiq/xmiqp, the gate-level diode, the NMOS chain's resistors with xcvgnr |

Pairs, tails and level-shift sources are common-centroid (ABBA) with end dummies in guard rings,
and R1/R1', R2/R2' and both pairs of Rls are interdigitated (ABBA repeated) with end dummies.
Every long rppd and rhigh is drawn as equal series segments, which LVS merges into the
schematic's single device. The five PMOS whose n-well is not on VDD (Dp on X, the CAL switch on
IIN, the dummy Dp on XD, the gate-level diode on U and the replica Dp on Y) sit in tight wells
with one tap on one side, 19.0 to 20.7 um2 and 17.7 to 18.2 um of edge, so each junction adds
12.6 to 14.2 fF to its node. In the booster loop the fast nets keep two free tracks from any
other net, the caps' plates are raised above the tracks that pass under them, and AI and AO
never share the channel, because the booster's gain multiplies the coupling between them.

| fast net (Magic's extraction in the clean-clone .ci/run of commit 3a2eb56, every capacitor on the net) | X | AI | AO | AOC | VGP | VGN | IIN |
|---|---|---|---|---|---|---|---|
| capacitance (fF) | 30.5 | 12.0 | 24.1 | 20.0 | 12.9 | 14.2 | 11.3 |

Every port, the inner nets that the benches probe (X, AO, AOC, GP1, GP2, GN1, GN2, SP1, SP2,
SN1, SN2) and the nets of the wells (XD, U, Y) carry a label on Metal3 in the top cell.

| figure (`signoff run signoff/rect.toml` in the clean-clone .ci/run of commit 3a2eb56) | value |
|---|---|
| DRC (the kit's deck) | 0 errors |
| LVS | match |
| area (268.5 x 148.1 um, aspect 1.8) | 39,763 um2 |
| wiring capacitance (Magic) | 3,048 fF |
| rectified mean at 500 MHz against 10 MHz, 40 uA peak, extracted with the wells, tt | +0.34 dB |

The whole-circuit benches (signoff/los.toml) simulate this core as Magic extracts it (C only),
with each group of parallel fingers (same drain and source either way round, gate, bulk, model,
w and l) merged into one instance with m = their count by layout/pex_reduce.py (`make pex`).
Its ad, as, pd and ps are the fingers' mean, so the drawn totals stay; fingers with all four
terminals on one net carry no current and are dropped; every net, resistor segment and wiring
capacitor stays. They
run with KLU, whose ordering keeps the extraction's coupling capacitors from filling the
factors (doc/failures.md, item 52).

Magic's IHP rules extract no capacitance from an n-well to the substrate, so a well tied to a
signal node would load that node in silicon and not in the netlist. layout/pex_reduce.py
therefore adds one capacitor to VSS for every n-well whose net is not VDD. It finds each well's
net in the GDS by tracing the well's tap up through the metals to a label, so the drawn core
labels those nets (X, IIN, XD, U, Y), and it stops when a well has no tap, sits on an unlabelled
net, or does not match the PMOS bodies of the extraction. The value is the kit's well diode
(ddnwpsub at xd = 0) at the drawn area and perimeter, taken at the node's lowest level, which
gives the largest capacitance:

C = 70.13 aF/um2 x A / (1 + V/0.336)^0.387 + 471.3 aF/um x P / (1 + V/0.637)^0.284 + 5.61 fF / (1 + V/0.51)^0.303

| well net | device | lowest level (V) |
|---|---|---|
| X | Dp (xdp) | 0.47 |
| IIN | CAL switch (xmsp1) | 0.20, with the input steered to the dummy in CAL |
| XD | dummy Dp (xdpd) | 0.28, in CAL |
| U | gate-level diode (xmpb) | 0.50 |
| Y | replica Dp (xmpr) | 0.50 |

The levels are the lowest that benches/wells.sp read over the three corners and five crossings
with an 80 uA peak at 10 MHz (`signoff sim benches/records.toml wells` on the extracted core of
commit c071ee0; the lowest at ss, 1.08 V, 100 C). Both signoff/rect.toml and signoff/los.toml
simulate this netlist (`extracted =`).

#### Supplies

VDD and VSS run as a pair of 2 um Metal4 rails along every band edge (five pairs), each doubled
by a 2 um Metal3 strip under it and stitched to it by a Via3 array every 10 um, and every
supply pin of a group goes straight out to its rail. Two 5 um Metal5 feeds at each end of the
block (VSS outermost) tie every rail of their net together, and each feed carries its net's
label at both the top and the bottom edge, where the macro's ring meets it. The drops follow
from the drawn widths with the kit's sheet resistance for Metal3 to Metal5 in Magic's IHP
rules (88 mohm/sq typical, 103 at the high corner) and the currents that the schematic sets
(the block draws 0.29 mA at tt). A line fed at both ends (length L, r per um) drops
r a (L - a) / L at a point a from one end, at most r L / 4 in the middle:

| path | drawn | r | worst point | current taken there | drop, 88 / 103 mohm/sq |
|---|---|---|---|---|---|
| feed, either label to a rail | Metal5, 5 um x 148 um | 17.6 mohm/um | the middle: 0.65 ohm | half the block's, 0.145 mA | 0.09 / 0.11 mV |
| rail, feed to feed (VDD, band 0 to band 1) | Metal4 and Metal3, 2 um each, 251 um | 22 mohm/um | the middle: 1.38 ohm | xbl's 140 uA and the PMOS tails' 40 uA | 0.25 / 0.29 mV |
| rail, feed to feed (VSS, bottom) | the same, 263 um | 22 mohm/um | the middle: 1.45 ohm | xba's and xbar's 145 uA | 0.21 / 0.25 mV |

Each bound lumps all of a rail's current at its worst point. With each group's drawn position
and its current in an .op of the schematic at tt, superposed on the rails and the feeds (not
lumped), the copies read as below, all inside the mirrors' budget of 0.3 mV between a diode in
los_bias and its copies. xbl is not a copy (its gate follows AO), so its own drop of 0.25 mV
moves only AO's level.

| copy (mirror) | rail | current | drop at 88 mohm/sq |
|---|---|---|---|
| xmtp1, xmtp2 (PB) | VDD, band 0 to band 1 | 20 uA each | 0.13 mV |
| xmlsp1, xmlsp2 (tp) | VDD, band 1 to band 2 | 9 uA each | 0.07 mV |
| xmrk, xmrd (PB, tp) | VDD, band 2 to band 3 | 2 and 9 uA | 0.04 mV |
| xmiq, xmiqp (PB) | VDD, top | 3 uA each | 0.01 mV |
| xba, xbar (the booster and its 1/20 replica, one group) | VSS, bottom | 140 and 5 uA | 0.18 mV |
| xmtn1, xmtn2 (NB) | VSS, band 0 to band 1 | 20 uA each | 0.08 mV |
| xmlsn1, xmlsn2 (tn) | VSS, band 1 to band 2 | 13 uA each | 0.08 mV |
| xmiqn (NB) | VSS, band 1 to band 2 | 4 uA | 0.05 mV |

`make rail-run` puts the bounds at 103 mohm/sq into the netlist as 1.4 ohm in series with
los_rect's VDD pin and 1.2 ohm with its VSS pin, which carry its 0.29 mA with 0.40 and
0.36 mV. On commit 3a2eb56 it read, at ff_hot, a least headroom of 54.9 mV and code-5 assert
errors of +1.93 / +1.89 / +4.28 % at 10 / 50 / 500 MHz (3.10 dB of hysteresis at 50 MHz),
against 54.7 mV, +1.94 / +2.03 / +4.31 % and 3.10 dB in that commit's sign-off run without
them.

doc/los_rect_layout.png shows the floorplan with its groups named (`make picture`).

![los_rect layout](los_rect_layout.png)

## los_filt

The filter loads each output with 100 kohm to each rail, which sets the common mode at VDD/2
without an amplifier. A 2 pF cap_cmim across the outputs gives a differential time constant of
200 ns with the 50 kohm Thevenin load on each side. The PMOS and NMOS tails of the rectifier
differ by less than 1 uA, which moves the common mode by less than 25 mV. The rectifier's own
output conductance is in parallel with these loads, so the loaded time constant is shorter
than 200 ns wherever a pair runs near triode. The loads draw 12 uA from VDD at tt, so a PMOS
switch at their shared top and an NMOS switch at their shared bottom open with EN low. Both
switches carry only the common-mode current, so they drop about 10 mV and leave the
differential time constant as it is.

## los_comp

The comparator is a continuous-time NMOS pair with a split tail (4 uA a side) and an 8.8 kohm
rppd between the two sources. Its PMOS diode loads are copied and folded so that the node o2
carries the difference of the two drain currents, and both pair drains are diode nodes, so
neither input sees Miller capacitance. The decision device xm9 is one finger of the NMOS mirror
diode fed with a quarter of its current, so it trips at the mirror's balance (o2 equal to d3).
A logic threshold at o2 had left 6.4 mV of systematic offset. An NMOS input was chosen because
the filter's common mode reaches 0.64 V at ss_cold, where a PMOS pair and its tail would need
about 0.6 V above it.

The hysteresis current Ih (one PB unit) is steered by the output state into one tail node:
into s1 while SIG = 0 and into s2 while SIG = 1. The pair then balances only when Rs carries
Ih/2, so the total hysteresis is n Ih Rs, about 11 mV, with n near 1.15 from the pair's body
effect. It is set by a bias current and an rppd, not by the pair's gm, so it holds within about
10 % over the corners. HYON = 0 holds both steering gates low, which removes the hysteresis and
the output's kick into the tail during the offset search.

With EN low the bias rails are off, xme opens the decision device's source and xmpu pulls o3
high, so SIG is a defined 0.

Every inner net carries an estimated 1 fF of wire until the cell is drawn, so the hysteresis
loop (o3, nint, g1 and g2 into the steering switches) is not left with almost no capacitance.

| figure (bench comp, tt, schematic) | value |
|---|---|
| hysteresis, HYON = 1 | 10.96 mV |
| hysteresis, HYON = 0 | 0.22 mV |
| offset | -0.66 mV |
| rise and fall delay | 15.1 and 19.0 ns |
| supply current | 15.5 uA |

These figures are from `signoff sim signoff/los.toml comp --corner tt` on commit e9643cd.

## los_tdac

The threshold DAC adds its current to both reference resistors, half on each side: the P side
sources into RPR (the top of R1') and the N side sinks from RNR (the bottom of R2'). Its unit is
u = 7/22 uA, made by seven NB units feeding a 22-finger PMOS diode, because 1/pi uA cannot be
made by width in this kit. Every weight is a count of identical fingers of u:

| weight | fingers of u, per side | switched by |
|---|---|---|
| threshold base | 14 | THR_EN |
| threshold bits 0 to 3 | 4, 8, 15, 31 | THR[3:0] and THR_EN |
| hysteresis base | 5 | HYS and THR_EN |
| hysteresis bits 0 to 3 | 2, 3, 7, 13 | THR[3:0], HYS and THR_EN |

The netlist is typed out by cells/los_tdac.py from this table. Each bit exceeds the sum of the
bits below it, so the DAC is monotonic.

The map is the rectifier's, not the ideal (2/pi) times the peak. With M(A) the mean rectified
current that the pairs see for a sine of peak A, and h the comparator's own half-hysteresis
referred to that mean, the assert level at code c sets the threshold current to
I_T(c) = M(20 + 4c) + h, and the deassert level sets I_T(c) + H(c) = M(1.414 (20 + 4c)) - h.
M is about (2/pi) A less the class-AB deficit, which is close to twice the diodes' rest current
and so scales with the replica's Iq. The weights were tuned on the thr bench at tt
(doc/failures.md, items 15, 28 and 44).

Every mirror is cascoded, so each output mirror runs at the drain voltage of its reference. PBT
is a wide-swing cascoded diode, NBT is stacked under a cascode diode, and the NB feed's cascode
gate comes from a replica stack. The N-side cascodes are 8 um long, because an output cascode's
drain sits at VDD less a switch's Vgs, while the replica's sits at its gate. Each weight is
steered between its output and a dump by a pair of switches of the cascode's own polarity, so
the mirrors never turn off and the bias lines are not kicked by a code or HYS change. A change
settles in about 1.5 ns. The block draws 2 x 32 uA of steered output current and 17 uA of bias.
With EN low the feeds leak 1.1 uA at ff_hot.

## los_odac

The trim DAC sources x times 0.4 uA into RPR, where x is TRIM[5:0], and a fixed 32 times
0.4 uA = 12.8 uA into RP. Code 32 is no trim, and the range is -12.8 to +12.4 uA
input-referred. A larger code raises the threshold side, so SIG falls. Two PB units feed a
5-finger NMOS diode (NBO, 0.4 uA a finger), and five NBO fingers feed a 5-finger PMOS diode
(PBO), so each bit is 2^k identical PBO fingers. A narrower finger for 0.4 uA would not scale
with width in this kit.

The NBO diode is stacked under a cascode diode, so its feed runs at its own drain voltage. PBO
is a wide-swing cascoded diode whose cascode gate sits 2 uA times 88 kohm below a PMOS diode,
so every PMOS mirror runs at about 0.17 V of Vsd. The fixed RP source has the same cascode and
the same pair of switches as TRIM5, held on and off, so the zero at code 32 does not depend on
the voltages of RP and RPR. The MSB step (31 to 32) is 32 fingers against 31 at the same
density, one LSB up to the fingers' random mismatch.

Each weight is steered between RPR and a VSS dump by two PMOS switches driven from kit
inverters, so the PBO and VCPO lines are never kicked during the search. A code change settles
in about 0.5 ns, and the outputs settle to 0.5 % within 0.8 us of the bias turning on, inside
the calibration's 2 us start wait. The block draws 38 uA of steered output current and 6 uA of
bias. The PB units of the NBO feed run at a Vsd of 0.40 to 0.95 V against the bias diode's
0.40 to 0.55 V, so the LSB reads up to 3 % high at ff_hot. The calibration absorbs that, since
it needs only a monotonic DAC.

## los_analog

los_analog joins the six leaves and the hysteresis gate, HYS = HYST_EN and not SIG, from two
kit cells. The comparator's own hysteresis is on only with HYST_EN, so the offset search runs
with no hysteresis at all. Every net between blocks carries an estimated 5 fF of wire, and
nets inside the leaves carry their junction areas but no wire load until they are drawn. The
20 fF of IIN's route is in the benches, with the source.
