# Design failures

Each entry gives what failed, the run that showed it, the cause and the fix. Runs named
"probe" were runs of one block at one corner during design, outside CI.

## Rectifier (los_rect)

1. **500 MHz flatness, -4.0 dB with the plan's passive class-AB diodes.** Probe at tt, 40 uA
   peak from the 1 Mohm || 40 fF source: rectified mean 14.9 uA at 10 MHz, 9.4 uA at 500 MHz.
   Without the external 40 fF the loss was -1.4 dB, and the input switch cost 0.6 dB of it.
   Cause: with Iq of 6-7 uA the input node's impedance at the crossing (~3 kohm) against 60 fF
   loses a third of each half-cycle's charge at 500 MHz (the review's F2 case, still there at
   the planned Iq). Doubling Iq only recovered 1.1 dB. Fix: the plan's fallback, an active
   diode, built as an AC-coupled inverting booster that drives both diode gates against the
   input's swing above ~1 MHz while the replica keeps the DC point. Flat bench, tt: -0.30 dB.
2. **Booster peaking.** The first booster sizes gave +2.9 dB (inverter 1/2 um, C1 64 fF) and
   +1.9 dB (2/4 um) at 500 MHz: the loop's second pole sat near the crossover and the diodes'
   currents were pumped up on both half-waves. Fix: a smaller inverter (0.5/1 um at L 0.3 um)
   and C1 swept for the loop gain at 500 MHz (96-150 fF at Iq = 3 uA; 150 fF chosen).
3. **Class-AB deficit of 40 % at code 5.** Probe at tt, Iq 6-7 uA: mean 15.2 uA against the
   ideal 25.5 uA at 40 uA peak, and 4.9 against 12.7 uA at 20 uA peak: the per-code map would
   have had to cancel a large, law-dependent error. Cause: the quiescent current lost by the
   idle diode on each half-wave (the "-4 I_B" error of "Improved Class AB Full-Wave
   Rectifier", section 2.2). Fix: with the booster carrying the crossing, Iq was cut to 3 uA:
   the deficit fell to about 5.5 uA and became nearly the same at 20, 40 and 80 uA, so a
   linear map (base and step) takes it off.
4. **PMOS pair out of saturation at tt.** First op: Vds - Vdsat = -12 mV with a 8/0.5 um pair
   and a 0.2 V shift. Fix: 24/0.5 um pair (lower Vsg and Vdsat) and 15 uA of level shift
   (0.3 V).
5. **Output common mode 0.64 V from a 4 uA tail imbalance.** Cause: PB read 13 % high (item 7),
   so the PMOS tails outran the NMOS tails into the filter's 25 kohm common-mode resistance.
   Fix: PB cascoded; the filter's divider is back at VDD/2; NMOS shift 12 uA. tt op: every
   pair and tail device has at least 120 mV of Vds - Vdsat.
6. **ff_hot and ss_cold windows (design review F5), open.** tt-sized fixed level shifts leave
   the NMOS pair in triode at ff_hot (Vds - Vdsat = -149 mV) and the PMOS tails and the
   replica sink with under 20 mV at ss_cold. Cause: the shifts are fixed currents in fixed
   resistors and do not track VDD - Vtn - |Vtp| as the plan asks. Not fixed in this first
   cut (work at tt only); listed in signoff/pending.

## Bias (los_bias)

7. **PB 13 % high at tt, 19 % at ff_hot.** Found by the DAC block's bench. Cause: the NMOS copy
   that feeds the PB diode ran 0.3-0.6 V above the reference's drain, and long-L NMOS in weak
   inversion move about 0.4 % per 10 mV of drain voltage here. Fix: a cascoded input (IREF into
   a cascode diode over the reference diode) holds the copy at the reference's drain voltage:
   +1.5 % (tt), +1.0 % (ss_cold), +2.0 % (ff_hot) at 0.9 V across the copy. The IREF pin now
   sits at 0.44-0.75 V instead of the plan's 0.25 V: a 20 Mohm source loses 0.2-0.4 %.
8. **Width scaling.** A 1 uA unit of w=2u copied from a w=20u ng=4 diode gave 0.81 uA. Cause:
   finger width changes the current density at these currents. Fix: every mirror is a count
   of identical 2 um fingers.

## Benches

9. **Parameter expressions in a control block.** `tran 0.5n {tend}` in .control stopped
   ngspice (TSTOP invalid). Fix: .tran and .meas cards, which take parameters.
10. **A measure's level from another measure.** `.meas ... when v(x)='rul_0 + ...'` is not
    evaluated. Fix: the filter ruler's time constant from two fixed-time samples.
11. **Operating points after a transient.** The first offset and cal decks solved an op at each
    trim code after the calibration transient. The ops first saw EN low (an op reads a PWL
    source at time 0), and once that was mended, every op re-initialised the d_cosim instance
    ("This VVP simulation has already run", "mismatched co-simulator counts"), which voids the
    run. Fix: the sweep is part of the one transient (benches/include/force.sp): after RDY a
    bench mux hands CAL, THR_EN, HYST_EN and TRIM to behavioural sources that step the code
    through the final code +/- 4, 0.6 us (3 filter time constants) a step.
12. **The preamplifier's zero is not the comparator's trip.** First offset deck, tt: SIG flipped
    between trim codes 30 and 31 while the preamplifier's differential output crossed zero
    near 33 (6.6 mV of systematic offset in the first comparator's second stage). Fix: the
    reworked comparator decides with a copy of its mirror diode, and the sweep interpolates its
    decision node against that mirror node (o2 - d3).
13. **A jumping behavioural source.** The sweep's code source followed the logic's outputs from
    time 0, and the floor() of their edges stopped the transient at 0.1 ns (timestep too
    small on that node). Fix: the code sources are held at 0 until 50 ns before the sweep.
14. **Measures that take other measures.** `from='t_up+1e-6'` and `when v(x)='rul_0 + ...'`
    are not evaluated by ngspice; differential `v(a,b)` of saved nodes was not found. Fix:
    fixed windows, two fixed-time samples for the ruler's time constant, one measure a node.

## Threshold map (los_tdac)

15. **Deassert out of reach with the ideal map.** thr bench, tt, code 5: with the ideal map
    (I_T = (2/pi) x peak, hysteresis 0.41 I_T), LOS never fell on a ramp to 1.7 x 40 uA. Cause:
    the rectified mean is the ideal less the class-AB deficit (5.4-6.8 uA), so the threshold
    sat near 50 uA. Fix: the map is the rectifier's measured mean plus the comparator's own
    half-hysteresis (base 11, step 4 fingers; hysteresis base 5, step 1.65). Then thr, tt:
    assert -16.1 / -3.05 / -0.29 % and hysteresis 3.54 / 3.07 / 2.89 dB at codes 0 / 5 / 15;
    retuned to base 12 and a 31-finger MSB to centre codes 5 and 15.

## Logic and its bridge (from the logic block's report)

16. Icarus `$isunknown` on a concatenation returned 1 for known values (Icarus 12 and 13);
    the bench tests with a reduction XOR against x instead.
17. EN declared with an initial 0 gave no negedge, so the asynchronous-reset flops stayed
    unknown until the first clock; the bench starts EN unknown and drives it low.
18. Two Icarus installs (12 in /usr/bin, 13 on PATH); ngspice's libvvp is 13, so the vvp must
    be compiled by 13 (the Makefile uses PATH's).
19. For about 0.2 ns after time 0 the d_cosim outputs are 0 V, before Icarus runs its reset:
    the top bench's LOS window starts 10 ns after EN.

## DACs (from the DAC block's report)

20. A 20 um single-finger reference against 2 um units was off by 2.2x, a 2.546 um finger by
    +5 %: ratios are finger counts (7/22 for 1/pi, 2/5 for 0.4 uA).
21. NMOS cascodes at l = 2 um left +1.85 % at ff_hot; l = 4 um brought it to +1.46 % (inside
    the DAC's 2 % corner target, not fully fixed).

## Comparator (from the comparator block's report; its bench is benches/comp.sp)

22. Systematic offset of 6.4 mV in the first version: a logic threshold at the output node and
    mirror Vds mismatch. Fix: a decision device that copies the mirror diode (trips at the
    mirror's balance): offset under 1.8 mV over 30 corner and crossing runs.
23. Hysteresis 17 % above Ih x Rs: the steering gates follow the source nodes (body effect).
    Fix: Rs cut from 10.9 to 8.8 kohm.
24. Output node pole near 1 MHz, fall delay 42-46 ns. Fix: a 1 um2 decision device and a clamp
    about 0.3 V above the mirror node: delays 14-19 ns.
25. With HYON = 0 a regenerative loop remained through the steering gates and stopped the
    solver at ss_cold. Fix: the steering gates are NORed with HYON.
26. Timestep too small on the supply node behind the bench's 1 ohm with almost no capacitance
    (ss, 1.32 V, -20 C). Fix in that bench: 10 pF of decoupling. The whole-circuit decks have
    the same 1 ohm feed and ran at tt without it; not yet tried at the crossings.

## First whole-circuit runs (tt, then the sign-off run)

27. **Timestep too small at a trim-code step of the bench sweep.** calsig deck, tt (160 uA at
    50 MHz present): the transient stopped at 11.30 us, at a code step, with the bits ramping
    over 0.2 ns. With 20 ns code steps the cal deck stopped in turn at 11.32 us, at the
    31 -> 32 step where all six bits turn, 18 ns into the step, where each bit began its ramp
    (the last tenth of the step). Cause: the kinks of min() and max() in the bits' behavioural
    sources fell between the solver's breakpoints. Fix (bench, benches/include/force.sp): each
    bit ramps over the whole 20 ns step, so every kink falls on a breakpoint of the step's PWL
    source. Then cal: code_err_lsb -1, 160 cycles; calsig: -1; offset 0.434 uA (signoff sim,
    tt, commit 9cab303).
28. **Code 0 assert level at -10.1 %.** thr bench, tt, code 0, with the threshold map of item
    15 (base 12 fingers): assert_err_pct -10.07 %, outside threshold_20's +/-10 %. Cause: the
    rectifier's deficit is not quite the same at 20 uA as at 40 and 80 uA, and the base was set
    for codes 5 and 15. Fix: base 13 fingers with bits of 4, 8, 15 and 31 fingers, which keeps
    the code-5 and code-15 levels: code 0 -4.13 % and 3.10 dB (signoff sim thr, tt, code 0,
    commit c3c2e59); codes 5 and 15 in the sign-off run (README, Results).
29. **The search ends one code below the sweep's best code at tt.** cal deck, tt: final code
    33, while the static sweep in the same run trips between 34 and 35 (the comparator's
    decision node is +2.3 mV, about 0.04 LSB, past its trip at code 34). Cause: the search
    tests code 34 right after code 36; with 10 cycles (2.5 filter time constants) for bit 1 the
    2-LSB step has not settled to 0.04 LSB, so SIG reads the old side. Within the limit
    (+/-1 LSB) and left: a search that settles each step to 0.05 LSB needs about 22 more
    cycles (182 of the 200 allowed) and still has a tie zone; the residual offset it leaves is
    0.43 uA, inside the 0.5 uA budget.
30. **The code sweep after the calibration stopped with 'timestep too small' at some corners
    and samples.** Sign-off run on commit 05f58f0 (`signoff run signoff/los.toml -j 8`): cal at
    ss_cold and offset at ff_hot (13.11 us), offset at tt samples 1 (10.71 us) and 4 (13.11 us),
    each some 9 ns after a code step of the bench sweep, while the same decks passed at the
    other corners. A rerun of offset at tt with trtol 7 then stopped the same way at 10.71 us.
    Cause: the bench computed the swept code in behavioural sources (floor arithmetic turned
    into 20 ns ramps) and fed it to the trim pins through kit muxes; whichever kink or bridge
    event the solver trips on there, it is the bench's own, since the logic's own search makes
    the same code steps through the bridge and kit buffers and never stopped. Fix (bench): the
    sweep moved into a Verilog bench wrapper around the unchanged los_cal
    (benches/rtl/los_cal_sweep_cosim.sv, with its own Icarus test), so every code step is a
    digital edge through the same bridge and buffers as the search's. Then cal at ss_cold:
    code_err_lsb +1 (final 30, best 29); offset at tt 0.433 uA (0.434 before) and at tt sample
    1 0.225 uA (signoff sim, commit of this entry).
31. **Whole-circuit runs stop with 'timestep too small' and 'cause unrecorded' (an ngspice
    defect).** A few whole-circuit runs stop with a step near 6e-22 s, most at an edge of SIG or
    where an output of the logic switches. Every sign-off run since commit 010bff5 (.ci/run on a
    clean clone), except that of commit 2e204e8 below, stops thr at tt in the same three of its
    16 mismatch samples: code 5 sample 8 (14.26 us) and code 15 samples 3 and 8 (11.61 us).
    Earlier sign-off runs (the first with xtrtol 7, then commits 936a12c, 44c17f5, ee45f45 and
    469f92a), `make mismatch-corners` (commits 7d1feb4 and 9a3e7df), `make phases` (commit
    3c49601) and `make records-freq-spot` (commit 9259e7c) stopped one to five runs each, among
    them thr, top, offset and calsig. On the folded core, the sign-off runs of commits 5d51589
    and bfd286e stopped thr at tt in code 5 samples 4 and 5 and code 15 samples 2 and 5, and
    top at ss_cold (11.03 us); that of commit 3cd397e (top at a 0.25 ns step, the core's rails
    doubled) stopped only thr at tt code 15 sample 2 (9.12 us).

    Cause: a defect of ngspice 45 with OSDI devices, and the kit's PSP MOS are OSDI. It was
    traced on the three thr samples with a build of the same release that prints every Newton
    iteration. One 0.5 ns step spans SIG's whole flip (the comparator's last stage, the
    hysteresis gate, the threshold DAC's hysteresis switches and the logic's input buffer switch
    together). PSP as compiled has no voltage limiting and nodedamping acts only at the
    operating point, so Newton wanders there and one attempt ends in NaN. ngspice then starts
    every smaller retried step from that attempt's last iterate (CKTrhsOld), so every retry sees
    NaN in all unknowns and the step falls to 1e-11 of its largest, where the run stops. A NaN
    names no node, hence 'cause unrecorded'. A build of the same release that restarts each
    retry from the last accepted solution (one copy in dctran.c after the step cut) ran all
    three samples to the end (+1.30, +0.22 and +0.28 %, inside the spread of the samples that
    ran) and changed nothing in runs without a Newton failure. Nothing in the circuit causes the
    stops.

    Tried, one change a run on the stopping decks and in sign-off runs: the logic's output delay
    in d_cosim (2 ps, 100 ps, 1, 2 and 2.5 ns), the input bridge's delay (20 ps), the DAC
    bridges' edges (200 ps, 1 ns), a band on the input bridge, the input bridge held after
    calibration, LOS as a register output, either hysteresis loop off, wire loads on los_comp's
    inner nets (1, 3 and 10 fF), 1 Tohm on the blocks' inner nets, rshunt, itl4 (50, 500), gmin
    (1e-11), method (trap), reltol (1e-4), vntol (1e-5), abstol (1e-10), chgtol (1e-13), trtol 1
    or xtrtol 2 in place of xtrtol 7, and the largest step of thr (0.7, 1 and 2 ns). Each only
    moved which runs stop. chgtol 1e-13 (a charge floor of 0.1 pC in the truncation error) ran
    every stop then known on its own deck, among them thr at ss_cold code 15 sample 7 of
    `make mismatch-corners` (-0.46 %), and was first read as removing a cause at the femto-farad
    nodes near SIG. It did not find or remove one. Its sign-off run (commit 2e204e8) ran the
    three samples but stopped thr at tt code 15 sample 6 (14.36 us) and top at ss_cold (11.03
    us), which failed four locked rows there, and commit 14afe07 took it out. With
    `set xtrtol=7` taken out on commit 029093f, thr at tt ran all 16 samples (signoff sim, codes
    5 and 15, -1.41 to +1.83 %), but `signoff run signoff/los.toml` with that change stopped the
    nominal thr at ff_hot code 15 (11.62 us).

    Fix: none is possible in the project, because the machine's ngspice cannot be changed. The
    decks keep the settings under which the fewest runs stop and none at a nominal corner (the
    logic's output delay of 100 ps, 100 ps DAC bridge edges, xtrtol 7 of item 70, rshunt = 1e12,
    1 fF of estimated wire on each inner net of los_comp, a 0.5 ns largest step in thr and in
    top). top had a 1 ns step until the sign-off runs of commits 5d51589 and bfd286e stopped it
    at ss_cold (11.03 us), a nominal corner; with 0.25 ns it ran at all three corners on the core
    of commit 8c575b2 (`signoff sim`, tt, ss_cold and ff_hot) at about 2.4 times the CPU. That
    CPU lengthened the sign-off, which is bound by its total CPU (item 76), and 0.5 ns also runs
    at all three corners.
    `make tool-reruns` reruns the stopped thr runs outside CI with a 0.25 ns largest step, which
    resolves the flip. That step ran the three decks of the trace at 1.3 to 1.7 times the CPU,
    within 0.2 points of the restarting build's figures. The rows whose runs stop carry a
    pending reason that starts with 'tool:' (threshold_40_80_mismatch, mismatch_stops).
32. Merged into item 31.
33. Merged into item 31.
34. Merged into item 31.
35. Merged into item 31.

## Corners (second stage)

The runs below are `signoff sim` runs of one bench at one corner on the commit named, on the
schematic.

36. **Headroom at ss_cold with fixed level shifts.** Bench head (rest, code balances and signal
    peaks, both DACs connected) on the cells of 9d0e3e2: -81 mV at ss_cold, every case failing,
    worst the PMOS tails; -13 mV at tt. Cause: the shifts were fixed currents in fixed
    resistors and did not follow VDD - Vtn - abs(Vtp) (item 6). Fix: each shift is a mirror of
    a replica chain (a pair copy at half its current and a tail-type NMOS diode across VDD in
    series with an rppd Rc), so the shift is Rls/Rc of VDD less the two gate-source voltages.
    A chain with only a tail-type diode under the PMOS pair copy could not work, because that
    diode's Vsg at the tail's density (0.49 to 0.55 V) exceeds the wanted tail Vsd (about
    0.37 V): the PMOS chain uses an NMOS diode and a mirror up (hand .op, not a recorded run).
37. **First tuning of the chains.** Rls/Rc = 0.72 on both sides with 3 PB units taken off the
    PMOS diode: 41 mV at the ss_cold code-15 peak (PMOS pair) and 34.7 mV at rest at ff_hot
    (NMOS pair), commit 2b880ae's predecessor on the back-end branch. Fix: NMOS ratio 0.76 and
    2 PB units off the diode. Then head at ss_cold 62.4 mV; at tt and ff_hot the remaining
    misses are in Dn at the code-15 peak.
38. **Longer N-side cascodes alone leave little margin on dac_ratio.** dac at ff_hot: l = 8 um
    (from 4 um) brought the worst threshold-DAC error from 1.52 % to 1.30 % (limit 1.5 %).
    Cause: the reference cascode's drain sits at its gate while an output's sits at VDD less a
    switch's Vgs, a difference that moves the opposite way to VCNT - NBT over the corners, so
    no fixed offset follows it. Met, with 0.2 % of margin; a follower or a switch replica would
    hold the drains equal.
39. **The search read the old side of a close null.** cal at tt on 9d0e3e2: final code 33
    against a best of 34 (item 29). Cause: bit 1's 2-LSB step had about 0.07 LSB left after
    10 + 3 cycles, and the null lay 0.046 LSB past code 34. Fix (rtl/los_cal.sv): settle waits
    of 24/21/18/16/13 cycles for bits 4 to 0, about 0.04 LSB left at the slowest corner; 186
    cycles in all (limit 200). cal then ends on the best code at tt, ss_cold and ff_hot (commit
    3c49601), and prints the fractional null code.
40. **thr's lag from an unloaded ruler.** The ruler copy of los_filt read 201/165/241 ns at
    tt/ff_hot/ss_cold against a loaded filter of about 154/63/194 ns, so assert read high by 0.8
    to 1.7 %. Fix: each ramp is preceded by a small amplitude step on the circuit itself, and
    three means of the loaded filter's output give its time constant (185/224/104 ns with the
    comparator's 30 ns, tt/ss_cold/ff_hot). `make thr-check` (commit 3c49601): assert 40.273 uA
    from the ramp against 40.200 uA from held amplitudes, +0.18 % (limit 0.5 %). The first
    measure, `avg v(xana.outp,xana.outn)`, was not found by ngspice; `par()` of the difference
    works.
41. Merged into item 31.
42. **thr's CPU.** One thr run alone takes 165 s at tt (limit 240 s, design review F11), with
    KLU 5 % faster and the same figures. A 0.6 ns maximum step (150 s) moved assert by +0.19 %,
    and stopping CLK after RDY (151 s) by -0.15 %, so neither was taken. Eight runs sharing
    eight cores are slower (item 70's ratio suggests about 256 s).
43. **The booster's DC point under mismatch (design review D1), first attempt not taken.**
    The review found the booster's output set open loop by a 1/8 replica: 30 mismatch samples
    at tt put AO between 0.10 and 0.64 V, two of them with the gain device in triode, and a
    20 mV replica offset at ss, 1.08 V, 100 C moved the code-5 500 MHz ratio to -2.5 dB. The
    attempt (branch work, commit e0324cd): the replica removed and AO's DC set by a T-network
    from AO to AI (0.5 + 8.5 Mohm rhigh, 7.35 pF cap_cmim to VSS at the midpoint, 3 Mohm to
    AI), with the bias loop broken in stab too. It held the gain device's headroom at 344 to
    353 mV in every sample, but the booster loop's phase margin fell to 47.2 degrees at ss_cold
    (58 before), flat at ss, 1.08 V, 100 C read -1.31 dB nominal and -1.44 dB in its worst of 8
    samples (limit 1.5), and the booster took 36 us after EN to reach its DC point, after RDY.
    The first T values (3 Mohm, 2 pF, 1.5 Mohm) crossed on the booster loop's own low-frequency
    crossing with 3 to 6 degrees of margin, and one 2772 um rhigh put 130 fF of its own
    capacitance on AO (flat -5.8 dB). Not taken: a precharge of the T during CAL and a faster
    booster loop are the next steps. D1 stays open (signoff/pending).
44. **Threshold map after the new replica.** With Dp's rest current tracking the replica the
    class-AB deficit fell (flat, 50 MHz, tt: mean 7.80 / 19.77 / 44.84 uA at codes 0 / 5 / 15,
    against 7.30 / 19.11 / 44.17 before), so the map of item 28 would have read low. The base
    went from 13 to 14 fingers; then thr, schematic, commit f2820e4: assert -1.5 to +3.1 % and
    hysteresis 2.95 to 3.11 dB over codes 0, 5, 15 at tt, ss_cold and ff_hot.
45. **EN low left 13 to 20 uA in the macro.** top, commit f2820e4: 13.1 / 10.7 / 19.8 uA at tt /
    ss_cold / ff_hot with the booster already off. Cause: the level-shift chains (about 10 uA
    each) and the filter's 100 kohm loads (12 uA at tt) were not switched. Fix: EN switches at
    the top of each chain and at the shared ends of the filter's loads: 5.1 uA at ff_hot (commit
    8ff5a58), most of it kit-cell and mirror leakage.
46. **The segmented schematic and the extracted core are slow.** After los_rect was drawn, its
    schematic showed each long resistor as its layout's segments (64 resistor instances against
    18) and los.toml simulated the extraction (1346 capacitors). flat at tt on the segmented
    schematic took 6 min 43 s (about 2 min 10 s before, the machine loaded alike within a
    third), and on the extraction more than 15 minutes at each crossing (make crossings, commit
    117928f, stopped). Each rppd and rhigh instance is a model with its own internal nodes, so
    the segments multiply the solver's work. Fix for now: the schematic shows each resistor as
    one device again (LVS merges the layout's series segments, within 1 % of each length), and
    los.toml simulates the schematic; the drawn core is signed off in signoff/rect.toml. Open
    (signoff/pending, rect_extracted).

## Layout of los_rect

The runs below are `signoff sim signoff/rect.toml rect` on the extracted block alone (NB and PB
from bench-side mirror diodes), on the layout branch's commits named.

47. **The first extraction lost the 500 MHz mean.** rect at tt, commit 11c3659: -24.6 dB. X
    carried 172 fF of wiring and AO 282 fF. Cause: one Metal2 strap per source and drain finger,
    running up to a channel above the 78 um resistor segments, so long straps ran side by side.
    Fix: one strap a terminal and the channel below the resistors' tops: -1.66 dB.
48. **A denser placement in loop order made it worse** (-2.25, then -2.77 dB). Cause: tracks of
    nodes that swing against each other (AI, VGP, X) ran side by side, and drain metal crossed
    the gate bars; the booster's loop gain multiplies that coupling. Fix: the fast nets have
    tracks of their own with a free track each side, gate contacts sit away from the node each
    gate moves against, and the caps hang below the row: -0.20 dB, then +0.13 dB at tt and
    -1.44 dB at ff_hot once xbl's drain and xcc1 moved next to the booster (commit 7d14945).
49. **DRC and LVS on the way.** The first DRC runs found Metal1 notches at ring corners,
    TopMetal1 notches at the caps' tabs, contact spacing where ring pieces meet and pSD gaps;
    the first LVS runs found interleaved rhigh joints shorted (fixed by an ABBA order) and a
    pair copy given its own well. Each was fixed in the script.
50. **The extracted core in the whole circuit at ff_hot.** flat on the extracted los_rect
    (layout of commit 704a94f): -0.48 dB at tt, -2.61 dB at ff_hot (limit 1.5 dB). The later
    layout improved the block's own figure at ff_hot from -2.00 to -1.44 dB; flat on it was not
    run, because the extraction made each run more than 15 minutes (item 46). Open with
    rect_extracted in signoff/pending.
51. Merged into item 31.

## The extracted core in the whole circuit

52. **The extraction's slowness was the solver's fill-in, not the resistor segments.** A 0.2 us
    slice of flat's 500 MHz run at tt (one ngspice each, the machine shared alike): schematic
    19 to 24 s; Magic's extraction 246 s, of which 199 s factoring the matrix, against 1.2 s on
    the schematic. Sparse 1.3's ordering fills in across the extraction's coupling capacitors.
    With KLU the same extraction took 75 s, nearly all of it evaluating 290 MOS fingers; with
    the fingers merged into multiplied instances (layout/pex_reduce.py) 21 to 26 s. Merging the
    series resistor segments as well saved about 9 % more and is not done. Item 46's reading
    (the segments' internal nodes) was wrong. Fix: KLU for every bench (signoff/los.toml,
    spice options) and the merged fingers; thr at tt code 5 then took 328 s against 291 s on
    the schematic, side by side.
53. **The drawn core lost about 1 to 1.7 dB at 500 MHz in the whole circuit.** flat on the
    extracted core (commit 2b1c83c's layout, booster at 40 uA): -0.16 / -0.56 / -2.11 dB at
    tt / ss_cold / ff_hot, against +1.00 / +0.38 / -0.37 dB on the schematic. At ff_hot, with
    the wiring capacitors of some nets taken out of the extraction: X and IIN -0.59 dB, VGP and
    VGN -0.49 dB, AI, AO, AOC and AIR -0.10 dB, all of them +0.57 dB. Runs that took out those
    of RP, RN, RPR, RNR, of OUTP and OUTN, or of the level shifts' nets ran at 1.2 V by a slip
    in the hand-run deck (ff, 100 C): each moved it less than 0.2 dB from -2.32 dB. Cause: 10 to 24 fF of route on each
    node of the booster loop divides the coupled swing at AI and at the diode gates and slows
    the booster. Attempts, on the extracted netlist edited by hand-run scripts: booster at
    60 uA, -1.58 dB; at 80 uA, -1.73 dB; xcc1 at 14 um and xcc2, xcc3 at 16 um, -1.46 dB; both
    the larger caps and 60 uA, -0.74 dB at ff_hot, +0.58 dB at tt, -0.24 dB at ss_cold. Fix:
    both, drawn (commit f211cc6): flat -0.77 / +0.63 / -0.17 dB at ff_hot / tt / ss_cold on
    the extraction; stab's least margins 54.2 deg and 35.4 dB at ss_cold; head's least 59.3 mV
    at ff_hot (signoff sim of flat, stab and head on the working tree of that commit).
54. Merged into item 31.
55. **Two fault builds at once broke the layout script.** The sign-off run of commit e220c36
    (.ci/run on a clean clone) failed pair_unit_swapped because its copy's `make layout` died
    importing the kit's PCell library: FileNotFoundError on /tmp/via_stack_code_pre.py. Cause:
    the library writes and removes its preprocessed modules under fixed names in the temp
    folder, and with booster_on_dummy now in signoff/rect.toml too, the two faults' builds ran
    at once and shared it. Fix: layout/los_rect.py gives the library a private temp folder
    (the GDS is the same, compared with KLayout's LayoutDiff).

## Model, logic bench, flow and records

56. **The chain's DC operating points were slow and some failed.** model/chain.sp, tt, first
    cut: each `op` after an `alterparam` and `reset` fell back to gmin and source stepping
    (2.2 s a point, 33 points 72 s), and a DC sweep of the DAC codes stopped at the first code
    with HYST_EN high ('The operating point could not be simulated'), where the comparator
    with its own hysteresis has two states. Fix: only the trim sweeps stay at DC (HYST_EN low,
    17 points a state); the DAC codes are read in a transient, their pins a binary count of
    pulse sources with 200 ps edges.
57. **Pins from floor() in B sources stopped a transient.** The same transient with THR and
    HYST_EN from `floor()` of a ramp stopped with 'timestep too small' on node vdd at 0.94 us:
    a B source's output jumps with no breakpoint. Fix: pulse sources (item 56).
58. **CAL never went high in the first trim sweeps.** `alter vcal dc = $&vdd` failed
    ('&vdd: no such variable', a .param is not a control variable), so both sweeps ran with CAL
    low and gave the same null. Fix: CAL from a B source of a 0/1 selector that the control
    block alters.
59. **Icarus stopped on a case statement over strings.** The model's parameter reader
    (`case (name)` with string items) ended in 'VVP ERROR: %cmp/u operand width mismatch'.
    Fix: an if chain with string equality.
60. **A DAC slip gave the model bench no figure.** With the planted fault tdac_bit2_weight,
    model bench at tt on a copy (commit 5f28580 and the patch): the model's thr case at code 4
    never asserted before the thr deck's end, so the bench stopped with 'no crossing' and
    model_codes was not measured. Fix: the model's falling ramp goes on at the same slope down
    to zero (results at every code unchanged); the fault then reads -19.8 % at code 4.
61. **The model bench's first cut took 6.3 minutes a corner.** Of the chain's 142 s at tt, the
    50 MHz stair took 50 s and the 500 MHz run 35 s. Fix: seven amplitudes of 0.45 us and a
    20 ps step at 500 MHz (chain about 110 s); the transistors' thr run (about 250 s) stays.
62. **The logic bench hung at its first run** (more than 600 s, no output). Its clock was
    `clk = clk_on ? ~clk : 0`, started unknown for the reset test, and the inverse of an
    unknown stays unknown. Fix: `clk = clk_on && clk !== 1'b1`.
63. **Hold repair added 41 delay cells to los_cal** (flow/run.py, first SDC: 197 cells,
    3123 um2, hold slack 0.102 ns). Cause: 0.2 ns of hold uncertainty plus the 0.1 ns margin
    and the 0.95 early derate on short paths at the fast corner. Fix: 0.05 ns of hold
    uncertainty (the propagated tree carries the skew), 0.2 ns kept for setup: 156 cells, hold
    slack 0.129 ns. check_setup then warned of en and sig with no input delay; they have a
    zero input delay under their false path.
64. Merged into item 31.
65. Merged into item 31.
66. Merged into item 31.
67. Merged into item 31.
68. **The comparator bench's stop at ff_hot with wcs passives.** benches/comp.sp stopped there
    at 5.8425 us, SIG's falling edge in run A, with 'trouble with node vddc' (items 26 and the
    crossings). Runs of that bench at that crossing (signoff sim, one each): 100 pF in place of
    the 10 pF decoupling, reltol 1e-3, abstol 1e-10 and chgtol 1e-13 each stopped at the same
    time; method = trap, or run A's largest step at 1 ns in place of 5 ns, ran to the end with
    the same figures (hysteresis 12.176 mV with HYON high, 0.237 mV low). Cause: run A's 5 ns
    step ran into the edge with Gear's second order. Fix: 1 ns in run A. At tt, ss_cold,
    ff_hot and the five crossings the bench then ran to the end, and the corners' figures
    moved by at most 0.002 mV (hysteresis 10.960 / 11.910 / 10.126 mV with HYON high).
69. **Raising the output common mode for the crossings' headroom (not taken).** Bench head
    (benches/records.toml) on a copy of commit e4bf171 with los_filt's two upper resistors at
    182 um (about 93 kohm) against 196 um below, which raises OUTP and OUTN by about 20 mV:
    least headroom 34.3 mV at ff, 1.08 V, 100 C (24.7 mV before; the NMOS pair at rest), 18.0
    mV at ss, 1.08 V, 100 C (18.2 mV; the PMOS tail at the code-15 peak, which the common mode
    does not reach), 67.5 mV at ss_cold (86.3 mV), 93.3 / 83.9 mV at tt / ff_hot, and 91.3,
    68.2 and 57.0 mV at the other three crossings. Both misses stay and ss_cold loses margin,
    so it is not taken. The ss crossing needs more tail room on the PMOS side (its level
    shift), the ff crossing a common mode that follows the tails' imbalance.

## Run time and sign-off runs

70. **The sign-off run took 53 minutes on 8 cores (CI aims at 30).** Sign-off run on commit
    05f58f0 (item 30): 3204 s for the spec rows, each thr run 440 to 540 s of CPU with 8 runs in
    parallel, and calsig, the last row, alone for its last 10 minutes. Cause: ngspice lowers
    trtol from 7 to 1 for the whole circuit whenever an XSPICE device is present ("Reducing
    trtol to 1 for xspice 'A' devices"). Fix (benches/include/rig.sp): `set xtrtol=7` in the
    whole-circuit decks. thr at tt, code 5, gave assert_err_pct -0.43797 % with trtol 1 and
    -0.43792 % with 7, hyst_db 3.0013 and 2.9994 dB, in 162 k and 117 k solver iterations. top
    at tt gave t_deassert 0.18601 and 0.18595 us and the same idd to four digits. signoff runs
    the benches in the order of the rows, so listing the longest first in signoff/los.toml
    changed nothing. A 1 ns largest step in thr was not taken, because it moved assert_err_pct
    by 0.29 points (to -0.15 %).
71. **Sign-off runs of the strip's circuit.** The README's results were from the sign-off run
    of commit 1ccb0ef until the folded core (item 76). Its circuit is that of commit 60efa56,
    whose sign-off run gave the same figures. Commit 2e204e8 put chgtol 1e-13 in the rig and 14afe07 took it out again (item 31).
    Commit 8b7dc24 gave the comparator bench's run A a 1 ns largest step (item 68). The sign-off
    run of commit 14afe07 gave the same figures in 1566 s, the comparator's hysteresis within
    0.002 mV, with SIGNOFF PASS for signoff/rect.toml and SIGNOFF OPEN for signoff/los.toml on
    the same three stopped samples. Commits 519e559, d79270e, e4bf171, be929d7 and 029093f
    changed documents only. Commits 8ab2f23 and 395bb8f changed the model's scripts, and no
    sign-off run of them is recorded. Earlier records on the schematic, replaced by those in the
    README: `make crossings` on commit 4d1e672 (the earlier booster) had flat within -0.89 to
    +1.20 dB and headroom misses of 8.9, 20.6 and 47.6 mV at the first, third and last
    crossings, `make thr-check` on the same commit read +0.136 % and -0.046 %, and `make phases`
    on commit 220c2db ran all 20 runs.
76. **The sign-off on the folded core ran just over 30 minutes.** Clean-clone .ci/run, 8 cores:
    about 37 minutes on commit 5d51589, 1867 s on 3cd397e and 1896 s on d0483dc. The spec
    rows' runs add up to about 13,000 s of CPU in both runs of the fold (thr's 25 runs
    6,700 s, offset's 11 runs 1,700 s, top's 3 runs 1,500 to 1,600 s), so 8 cores need at
    least 1,600 to 1,700 s for them, and a run that starts late sets the end. Taken, one
    change at a time: flat at a 40 ps step in place of 20 ps at 500 MHz (commit bfd286e,
    within 0.04 dB), rect.toml run beside los.toml (commit 3cd397e), and flat without its nine
    short rectifier runs, whose means nothing read (commit 3234b93; the same drop_db, about a
    third less CPU). Listing the project's flat and head rows first among its own rows did not
    start them sooner (flat at ss_cold 1349 s into the run on 3cd397e, 1432 s on d0483dc),
    because signoff starts every locked row's runs first, as item 70 found, and the order was
    taken out again. A 50 ps step for flat (1/40 of the period, as thr's; `signoff sim` at the
    three corners on commit 3cd397e with the step changed) moved drop_db by -0.01 to -0.03 dB
    and was not taken. top's 0.25 ns step (item 31) costs about 900 s of CPU but starts first.
    Most of every whole-circuit run is the calibration at a 0.5 ns largest step with no input
    (9.6 of 14.9 us in thr); ngspice 45 has one largest step for the whole transient, so that
    part cannot run coarser in the same run.

    A fourth attempt, from the schedule of a whole `make signoff` of commit ad00953 (1975 s, nothing
    else on the machine; each run's start and end read from its folder): the sign-off is bound by
    its total CPU, about 15,000 s with 8 to 10 runs sharing the cores, and its last 300 s are flat
    at ss_cold and ff_hot, started 1583 s in. rect.toml's runs used Sparse 1.3 (241 s for its rect
    run; KLU 12 s, drop_db the same to six digits), head a 0.1 ns step (0.25 ns: within 0.04 mV at
    the three corners, 104 to 109 s in place of 167 to 250 s), top 0.25 ns (0.5 ns: runs at all
    three corners, each delay within 0.13 ns, 274 to 303 s in place of 571 to 588 s). All three were
    taken, and the same `make signoff` took 1724 s with the same figures to the README's digits and
    the same one stopped run. flat keeps every node of its 40,000-point 500 MHz run in memory:
    saving the filter's outputs alone gave the same drop_db (flat at tt: 289 s, against 316 to 323 s
    before with six other runs on the machine). flatness_corners now comes first among the project's
    rows, whose runs signoff starts after all the locked rows' runs, in the order of the rows. Not
    taken: flat from three window means extrapolated as one exponential (at ff_hot the filter's mean
    still drifts after 1 us: -0.58 to -0.74 dB from windows before 1.2 us against -0.89 dB at 1.6
    us), and a step limit for thr's burst only, from an XSPICE square wave's temporary breakpoints
    (after each one ngspice restarts at a tenth of the step; with a 2 ns step elsewhere the run took
    225 s against 241 s with 0.5 ns throughout, and read +1.40 % against +0.30 % at tt code 5).
    Splitting thr into a calibration run and a burst run in one ngspice fails: d_cosim's Icarus
    cannot run again after `reset` ('This VVP simulation has already run and can not be reused').
    The clean-clone .ci/run of commit a31f0dc took 1602 s, with flat at ss_cold started 1217 s into
    the sign-off (1370 s in the `make signoff` before the rows' new order), and the same one stopped
    run; ci_time left signoff/pending.

## Wells in the netlist

72. **The wells' junctions took the 500 MHz mean past the limit at ff_hot.** Once
    layout/pex_reduce.py added each ring-sized well not on VDD (24 to 27 fF, commit 7e98721) and
    flat carried both DACs on RP, RPR, RN and RNR, flat read -2.61 dB at ff_hot and -0.17 dB at
    tt (`signoff sim`, the extracted core). Cause: Dp's well on X and the CAL switch's on IIN,
    each about as large as X's 26 fF of wiring. Attempts on the rect bench (los_rect alone,
    `signoff sim signoff/rect.toml rect`), with the wells edited in the netlist:
    1. Every well at 15 fF, as a tight well gives: +0.48 / -1.13 / -0.55 dB at tt / ff_hot /
       ss_cold.
    2. The CAL switch's well on VDD, so IIN carries no well: -0.82 dB at ff_hot, but with the
       80 uA booster of attempt 3 -1.02 dB at ss_cold, where the switch's body effect at
       1.08 V raises its resistance. Not taken.
    3. The booster at 80 and 100 uA (xbl and xba scaled together): -0.77 and -0.94 dB at ff_hot,
       -0.64 and -0.88 dB at ss_cold. flat at ff_hot with 80 uA read -1.13 dB.
    Fix: the five wells drawn tight (commit a0154de), 12.6 to 13.6 fF each. The rect bench then
    read +0.62 / -0.82 / -0.41 dB, and flat on commit 0eff271 read +0.45 / -0.52 / -1.39 dB at
    tt / ss_cold / ff_hot, 0.11 dB inside the limit there. The 80 uA booster drawn with the
    tight wells read +0.53 / -0.68 / -0.53 dB on the rect bench, which does not pay for its
    20 uA and its loss at ss_cold, so it was not taken.
73. **The 500 MHz mean at the hot low-supply crossings with the wells.** flat at the five
    crossings on commit 0eff271 (tight wells, 60 uA booster, `signoff sim benches/records.toml
    flat`): -2.44 dB at ss, 1.08 V, 100 C and -2.05 dB at ff, 1.08 V, 100 C, against -1.43 and
    -1.24 dB without the wells (commit 4da630e). The other three crossings read +0.86, -0.73 and
    -0.70 dB. Cause: the booster's gm falls at 100 C and the CAL switch's resistance rises at
    1.08 V, so X's added 13 fF costs most there. Attempts on the rect bench (netlist and
    schematic edited alike), tt / ss_cold / ff_hot / ss 1.08 V 100 C / ff 1.08 V 100 C, from
    +0.62 / -0.41 / -0.82 / -2.13 / -1.42 dB:
    1. The booster at 80 uA: +0.58 / -0.52 / -0.54 / -1.69 / -1.04 dB.
    2. The CAL switch's NMOS at 8 um: +0.00 / -0.12 / -2.16 / -2.88 / -2.80 dB; at 2 um: +0.73 /
       -1.53 / -0.32 / -2.34 / -0.89 dB. Its junction costs the ff corners what its
       resistance gives the ss corners, so neither width is taken.
    3. Both: the 80 uA booster with the 2 um switch: -1.68 dB at ss_cold.
    Taken: the 80 uA booster, drawn (commit a3fc84f). flat then read -1.06 dB at ff_hot, -2.11 dB
    at ss, 1.08 V, 100 C and -1.66 dB at ff, 1.08 V, 100 C. The two crossings stay listed
    (signoff/pending, crossing_flatness). On the folded core (make crossings, commit 3cd397e)
    they read -1.88 and -1.47 dB, so only ss, 1.08 V, 100 C stays listed.

## Folded floorplan of los_rect

74. **The folded los_rect lost the 500 MHz mean until its booster loop was redrawn.** Branch wip/fold (layout/los_rect.py
    redrawn in four bands of facing rows around channels, sizes read from cells/los_rect.spice,
    tight wells, Metal4 VDD and VSS pairs of 2 um along every band edge fed by 3 um Metal5 at
    both ends, Rls interdigitated with end dummies). Each fast net's capacitance below is the
    sum of every capacitor on it in Magic's extraction.
    1. The loop over three bands (commit 72f47ae, 331 x 148 um, 0.049 mm2): X 38.9 fF against
       26.0 in the strip, AI 27.6 against 10.6, AO 36.6 against 23.7, VGN 25.3 against 15.1.
       The rect bench read -2.18 / -5.39 / -2.05 dB at tt / ff_hot / ss_cold with the wells.
    2. The input, the diodes and the booster loop in one band in loop order, the fast nets two
       free tracks apart, the caps' plates raised above X's track, the xbl rows drain to drain
       (commit 4e61324, 284.75 x 142.7 um, 0.0406 mm2, aspect 2.0): X 24.7, AI 13.0, AO 26.2,
       AOC 20.0, VGP 13.2, VGN 15.4 fF. The rect bench read +0.19 / -1.48 / -0.70 dB, against
       +0.62 / -0.82 / -0.41 dB for the strip with the same wells.
    3. With the 80 uA booster (the merge of commit a3fc84f): +0.18 / -1.20 / -0.78 dB on the
       rect bench against the strip's +0.53 / -0.68 / -0.53 dB, and flat read -1.58 dB at
       ff_hot against the strip's -1.06 dB.
    Cause: AO, AI, AOC and VGP still carried 2 to 3 fF more than in the strip (the xbl gates'
    PB route and a 95 um AO track), and the AO-AI coupling (1.75 fF against the strip's 1.24),
    which the booster's gain multiplies.
    4. Fix (commit 9a4d67a): xbl as one column of four facing 20-finger rows above xba with its
       drains on xrbo's side, xba's gate on xcc1's side, xrb with its AI end first so AI (23 um)
       never shares AO's stretch of channel, xdn beside xdp, the xrgp/xrgn field reversed so
       its VGP and VGN ends face the diodes, and R1/R1' moved into band 0 to narrow the widest
       band. AO-AI coupling 0.27 fF, AO 22.9 fF, AI 11.5 fF (X 27.5, AOC 19.6, VGP 12.6 fF, a
       little above the strip). The rect bench read +0.63 / -0.47 / -0.44 dB and flat -0.83 dB
       at ff_hot, both better than the strip, in 279.0 x 145.6 um (40,621 um2, aspect 1.9).
       The folded core was merged into the product (commit e06308d).
    5. It was 1.6 % over the 0.04 mm2 of the plan, and its copies sat up to 0.71 mV from the
       feeds' labels at the top edge against the 0.3 mV budget. Fix (commit 8c575b2): xmib,
       the one NB copy of the gate-level chain, moved from band 3 into band 2 beside the
       replica's PMOS, which narrowed the widest band to 271.3 um (39,507 um2); each Metal4
       rail doubled by a Metal3 strip and 5 um Metal5 feeds labelled at both edges bring xbl
       to at most 0.24 mV (doc/blocks.md, los_rect, Supplies).
75. **The steady deck's operating point had no solution.** Clean-clone .ci/run of commit 5d51589
    (the folded core): 'Transient op failed, timestep too small', 'trouble with node "vdd"' at
    the initial timepoint, and in the run of commit 4c68eb3 (the strip with the wells) at
    0.70 us. Cause: with HYST_EN held high at DC, the hysteresis gate closes a loop through SIG,
    and the whole analog half's operating point is searched with that loop closed. Fix:
    HYST_EN rises at 0.2 us through its kit buffer, as the logic raises it at the release. At
    tt the deck then read t_deassert_us 0.189 and steady_ok 1.

## The assert level at 500 MHz

77. **The assert level at 500 MHz missed the 10 % at the hot corners.** On the folded core of
    commit 1f6193f a thr-like ramp at 500 MHz read +10.8 % at ff_hot, +14.7 % at ff, 1.08 V,
    100 C and +22.1 % at ss, 1.08 V, 100 C (-2.5 % at tt); no row ran thr above 50 MHz, and
    flat read its mean before it had settled. Cause, from probe runs of the rect bench with its
    500 MHz run lengthened to 3 us (Magic's extraction of commit 1f6193f edited for each case,
    40 uA peak, mean 2.8 to 3.0 us in against 10 MHz): -1.74 / -1.43 / +0.54 / -0.95 / -0.45 dB
    at ss 1.08 V 100 C / ff 1.08 V 100 C / tt / ff_hot / ss_cold, for two reasons.
    - The CAL gate. At 1.08 V, X sits near 0.5 V and both devices of the gate run near their
      thresholds against the 40 fF at IIN. With the gate shorted in the netlist the mean rose
      by 0.3 to 2.2 dB, most at the low supply; its capacitance costs the other way (the NMOS
      at 8 um: -2.24 dB at ss, 1.08 V, 100 C; at L = 1 um: -5.2 dB).
    - The booster's output. AO sat at 0.30 to 0.37 V at rest. With a 500 MHz signal, xba's
      mean current rose with the swing while its PB load stayed fixed, so AO's mean fell a
      further 0.06 V at the ff corners (0.14 V at 80 uA) as the 3 Mohm gate bias brought AI
      back to rest, and xba left saturation on each low swing: the mean kept falling for
      microseconds. AO raised by 0.2 V (an ideal source in the replica's drain) gave the ff
      corners 0.6 to 0.7 dB.

    Attempts (drop at 3 us over the eight corners and crossings, 40 uA):
    1. The gate's NMOS at 4/0.25 um and AO raised 0.2 V by a replica drain above its gate (an
       rhigh and an NB sink), with the booster at 100 uA and the gate's PMOS at 16 um: -0.41 to
       +0.94 dB, but at 80 uA the mean still fell 0.4 dB at ff_hot between 0.5 and 2.9 us, with
       AO's mean 0.14 V under rest.
    2. The booster's gate bias at 1 Mohm, alone and with the diode gates' at 0.2 Mohm, to
       settle sooner: the mean rang (ff_hot, 80 uA: +0.27, -0.13, +0.07 dB at 0.5, 1.5 and
       2.9 us) from the loop's low-frequency crossing. Not taken.
    3. The booster at 60 and 100 uA against 80 uA (AO raised by the ideal source, the gate's
       NMOS at 4/0.25 um): +1.10 and +0.78 dB against +1.03 dB at tt, -0.99 and -0.69 dB
       against -0.62 dB at ss, 1.08 V, 100 C; at 120 uA with the PMOS at 16 um and the small
       dummy gate, +0.59 and -0.66 dB. The spread stayed near 1.3 dB.

    Fix: xbl's gate follows AO's mean through 1 Mohm (xrf) against its own gate, so the load
    carries whatever mean current xba draws and AO's mean stays at VDD less xbl's Vsg; the gate's
    NMOS at 6/0.25 um and its PMOS at 16 um, the dummy's gate at 2 and 4 um, xba at 20 um (140 uA
    at tt, set by the replica). On the probe: -0.44 to +0.56 dB at 40 uA and -0.15 to +0.44 dB
    at 80 uA over the eight, each within 0.06 dB between 1.5 and 2.9 us. Drawn in the same four
    bands (xbl in three rows of 2 um fingers, xrb in 26 segments, the EN inverter's NMOS in the
    upper row: 268.5 x 148.1 um, 0.0398 mm2) and signed off alone (signoff/rect.toml: DRC clean,
    LVS match, rect_flatness +0.34 dB). On the whole circuit with the drawn core (`signoff sim`
    of thr, code 5, on the working tree of the commit of this item): at 500 MHz -1.46 / +2.32 /
    +4.29 % at tt / ss_cold / ff_hot, +8.05 % at ss, 1.08 V, 100 C and +7.36 % at ff, 1.08 V,
    100 C; code 15 -1.86 / +1.82 / +1.56 %; at 10 MHz +1.55 / +0.80 / +1.94 %, +1.20 and
    +0.57 % at the two crossings. flat at ss, 1.08 V, 100 C read -0.85 dB, and -0.99 to
    -0.79 dB over 8 mismatch samples (design review D1).

    The bench. A 500 MHz thr run with its largest step at 1/40 of the period ran its whole
    calibration at that step too, about 2,000 s. thr now keeps 0.5 ns and paces the input's
    part with a capacitor driven at 4 x fin (within 0.03 dB of a fixed 40 ps step on the rect
    probe), and above 50 MHz leaves out the deassert ramp, so a 500 MHz run holds 1.9 us of
    input and takes about 600 s. The band envelope read +8.05 % at ss, 1.08 V, 100 C against
    +8.25 % from the full envelope at 500 MHz, but at 10 MHz +3.84 % against +1.55 % at tt:
    its lag step comes 0.25 us after the 2 x start ends, while the booster's and the diode gates'
    bias still settle, and at 10 MHz the three means take that in. 10 MHz runs keep the full
    envelope, and every mean covers whole periods of the ripple (20 ns had covered 0.4 of one).

78. **The model bench stopped at ff_hot in its comparator deck.** `make records-freq-model` on
    commit 32f62a7: model/comp.sp stopped 3.1 us into its HYON-high ramps with 'timestep too
    small', 'trouble with node "vdd"', once the new core moved the filter's common mode to
    0.613 V there. Cause: its 5 ns largest step ran into SIG's edge with Gear's second order,
    the stop of item 68 in benches/comp.sp. Fix: a 1 ns largest step in those ramps, as there;
    the deck then ran at ff_hot (trip points +4.02 and -5.97 mV).

79. **thr's lag at 10 and 20 MHz took in the difference of the two half-waves.**
    `make records-freq-spot` on commit 7035615 read +11.41 % at 20 MHz with a lag of 782 ns
    (+1.55 % at 10 MHz, +0.35 % at 100 MHz, -0.40 % at 200 MHz; its 500 MHz run did not end
    within signoff's 30 minutes). Cause: each of the three means after the small step covers one
    period of the ripple, which at 10 and 20 MHz is half an input period; 80 ns apart, the three
    sit at different input phases, so the steps between them carry the half-waves' difference as
    well as the filter's response. Fix, not yet in the deck: each mean over whole input periods,
    spaced to stay inside the 0.26 us before the ramp (at 50 MHz and above the windows are
    unchanged). `signoff sim` of thr at tt, code 5, 10 MHz on commit 3a2eb56 with that change
    read +1.81 % and 2.84 dB against +1.55 % and 2.78 dB in the sign-off run
    (signoff/pending, thr_low_frequency_means).
