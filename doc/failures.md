# Design failures

Each entry: what failed, where it was seen (the run), the cause, and the fix. Runs named
"probe" were hand runs of one block at one corner during design; they are not in CI.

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
31. **The sign-off run took 53 minutes on 8 cores (the limit of a CI run is 30).** Same run as
    item 30: 3204 s for the spec rows. Each thr run took 440-540 s of CPU with 8 runs in
    parallel, and calsig, listed last, ran alone for its last 10 minutes. Cause: ngspice lowers
    trtol from 7 to 1 for the whole circuit whenever an XSPICE device is present (it printed
    "Reducing trtol to 1 for xspice 'A' devices"), which cut the steps of every whole-circuit
    deck. Fix (benches): `set xtrtol=7` in the whole-circuit decks. The thr deck at tt, code 5:
    assert_err_pct -0.43797 % (trtol 1) and -0.43792 % (trtol 7), hyst_db 3.0013 and 2.9994
    dB, 162 k and 117 k solver iterations; top at tt: t_deassert 0.18601 and 0.18595 us, idd
    the same to 4 digits. Listing the benches longest first in signoff/los.toml did not
    change the order of the runs: signoff runs them in the order of the rows. A larger
    maximum step in thr is not taken: 1 ns moved assert_err_pct to -0.15 % (0.29 % from the
    0.5 ns figure), and 2 ns stopped with 'timestep too small' at the assert crossing.
32. **thr stopped with 'timestep too small' at the assert crossing, at ss_cold code 5 and at tt
    code 15 sample 2.** Sign-off run after item 31's change (`signoff run`, 8 cores, trtol 7):
    stopped at 15.46 and 15.14 us, where SIG falls and LOS rises, with steps of 6e-22 s. Cause,
    as first read (item 33 completes it): the logic's output delay in d_cosim was 2 ps. When
    the logic's output (LOS) comes more than that delay after the input event that caused it
    (SIG), d_cosim cuts the analog step back to the event plus a third of the delay, and where
    that breakpoint is refused it creeps forward in steps of a thousandth of the remaining
    interval (ngspice's d_cosim code model), here far below the solver's least step. Whether a
    run takes that path depends on where the solver's steps fall, so the same runs had passed
    with trtol 1. Fix (benches): the logic's output delay is 100 ps, about a kit flop's clock
    to output. Both runs then passed: ss_cold code 5 -6.43 % (trtol 1: -6.43 %), tt code 15
    sample 2 -1.80 % (-1.79 %); tt code 5 -0.440 % (-0.438 % with 2 ps).
33. **The 100 ps logic delay of item 32 did not end the 'timestep too small' stops.** thr at
    tt, code 15, mismatch sample 7 stopped at 13.68 us, at the assert crossing, with a step of
    6e-22 s (sign-off run on commit 936a12c); so had a trial of thr with a 0.7 ns maximum step
    at the deassert crossing. Cause (read in ngspice's d_cosim code model): an output is sent
    `delay` after the input that caused it, less the part of the current analog step already
    past that input. While the delay is shorter than a step, that remainder can be a rounding
    error above zero, which puts an event 1e-21 s ahead of the solver, or the step is cut back
    (item 32's reading); either explains both stops, and which one each was is not known. Fix
    (benches): the logic's output delay is 2.5 ns, longer than the largest maximum step of any
    deck that runs the logic (2 ns), so every output lands at least 0.5 ns ahead. thr takes the
    2.5 ns into its lag; top's LOS delays include it.
34. **The 2.5 ns logic delay of item 33 did not end them either.** top at tt stopped at 9.686
    us, where LOS falls, with a step of 1.25e-21 s (sign-off run on commit 44c17f5, stopped
    there). The solver had cut its step to the least (1e-11 of the maximum step) and then by 8
    again: a Newton failure at every step size, not a breakpoint. Trials of that deck, one change
    each: the DAC bridge's edges at 1 ns (not 100 ps): passed, works = 1; the input bridge with
    a band (0.35 to 0.65 of vdd): passed, but one clock cycle short (159), and a band makes the
    bridge send an unknown state that a Verilog posedge counts, so it is not taken; trtol 1:
    stopped earlier, at 7.83 us, at the release. Fix (benches): the logic's DAC bridges have 1 ns
    edges into the kit buffers, which make the real edges; thr counts half an edge into its lag.
    The cause inside ngspice is not known; the evidence is one trial a change.
35. **Items 33 and 34 taken back; the stops stay open.** With the 2.5 ns delay and 1 ns edges,
    the next sign-off run (commit ee45f45) stopped thr at tt, code 5, sample 6 at 7.83 us, at
    the release (CAL, THR_EN and HYST_EN switch together), with a step of 6e-22 s; a trial of
    top with reltol 1e-4 (the kit note's remedy) stopped at its LOS rising edge. Each stop falls
    where an output of the logic switches, and each change to a deck's timing moves which run
    stops, about one run in 45. The benches went back to those of commit 4ccf822 (100 ps delay,
    100 ps edges, thr holds of 0.7 us), whose sign-off run ran every run to the end; ngspice
    and Icarus repeat a run exactly, so the same decks pass again. The cause is not found; the
    holds of 0.3 us in thr (6 % less CPU) wait for it.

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
41. **'timestep too small' at the release in calsig.** `make phases`' runs (commit 3c49601):
    calsig at tt with EN at 0.3413 us stopped at 9.10942 us with a step of 2.5e-21 s, where the
    comparator flipped with its hysteresis just switched on; 19 other runs ended. Trials on that
    run: 1 fF on the 11 bridge-driven nodes stopped at exactly the same time; 1 fF on o3, nint
    and nintb only, or on the steering nodes only, ended; xtrtol = 1 ended at 2.2 times the
    CPU. A deck of the logic, bridges and kit buffers alone with a smooth SIG made 2200 LOS
    edges over 40 us with no stop. Cause: the comparator's hysteresis loop (o3, nint, g1, g2
    into the steering switches) had no capacitance but its junctions, not the bridge. Fix
    (los_comp): an estimated 1 fF of wire on every inner net until the cell is drawn.
42. **thr's CPU.** One thr run alone takes 165 s at tt (limit 240 s, design review F11), with
    KLU 5 % faster and the same figures. A 0.6 ns maximum step (150 s) moved assert by +0.19 %,
    and stopping CLK after RDY (151 s) by -0.15 %, so neither was taken. Eight runs sharing
    eight cores are slower (item 31's ratio suggests about 256 s).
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
51. **'timestep too small' in mismatch samples at ff_hot.** make mismatch-corners, commit
    7d1feb4: thr at ff_hot stopped in code 5 sample 1 (9.12 us, near the release) and in code 15
    samples 2, 5 and 6 (11.54 to 14.23 us, on the ramps), and offset in sample 4 (0.54 us, during
    the start wait), each with a step near 6e-22 s and 'cause unrecorded'; none of the 32 runs at
    ss_cold stopped, nor any of 20 runs of make phases at tt. The sign-off run of commit 469f92a
    (.ci/run on a clean clone) then stopped thr at tt code 5 sample 5 and offset at tt sample 1
    the same way, so the two mismatch rows they feed could not be judged. Not found yet; listed.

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
54. **'timestep too small' at SIG's edges, made to repeat.** thr at tt, code 5, on the extracted
    core (commit 4da630e) with the step limit raised from 0.5 to 2 ns stops every time, at the
    deassert edge (11.697 us) and, once past it, at the assert edge (14.268 us), each with
    'cause unrecorded' and a step of delmin / 8: Newton failed at the least step. Runs of that
    deck (signoff sim, one each): the input bridge's delay at 20 ps, the DAC bridge's edges at
    200 ps, itl4 = 50, cshunt = 0.1 fF, 1 Tohm on the ten hysteresis steering nodes of
    los_tdac, or on all inner nets of los_tdac, los_comp, los_filt or los_analog: each stopped
    at the same edge. The logic's output delay at 1 or 2 ns (so that no output cuts a step
    back): past the first edge, stopped at the second. 1 Tohm on all inner nets of los_bias, on
    one half of los_rect's, or on every node (ngspice's rshunt): no stop; 1 Tohm on one of
    los_bias's two inner nets, or on the other half of los_rect's: past the first edge, stopped
    at the second. So the stop hangs on the numbers near the edge, and what clears it in this
    deck is not shown to remove the cause. Taken: rshunt = 1e12 in every bench, as it is
    physical (below any junction's leakage) and cleared both edges here. It did not remove
    the stops: the sign-off run of commit 010bff5 (.ci/run on a clean clone) stopped thr at
    tt in three of its 16 mismatch samples (code 5 sample 8 at 14.26 us, code 15 samples 3
    and 8 at 11.61 us), again at SIG's edges. Further runs of the repeating deck: LOS made a
    register output (a copy of the logic for the test only), the DAC's hysteresis segment
    held off, or the comparator's own hysteresis off: each still stopped, so neither the
    logic's output path nor either hysteresis loop is the cause. The comparator's inner wire
    loads at 10 fF (all, or only its output stage, or only its input side) or at 3 fF: no
    stop; but with 3 fF the 16 samples at tt stopped in code 15 sample 6 (11.54 us). So each
    change moves which runs stop. make mismatch-corners on commit 9a3e7df then stopped two of
    its 48 runs (thr at ss_cold code 15 sample 7 at 14.36 us; offset at ff_hot sample 5 at
    0.52 us). Listed (threshold_40_80_mismatch, mismatch_stops).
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
64. **thr at 10 MHz stopped** (make records-freq-spot, commit 9259e7c, tt, code 5): 'timestep
    too small', 'cause unrecorded' at 14.27 us, on the assert ramp where LOS rises. Listed
    under mismatch_stops; the record keeps it as a row.
65. **The repeating stop deck against the LTE tolerance.** The deck of item 54 (thr at tt, code
    5, extracted core, largest step 2 ns; the sign-off run of commit 60efa56's run.sp) run by
    hand, one ngspice each: with trtol 1 (xtrtol unset, what XSPICE sets by itself) it ran to
    the end in 233 s, but assert_err_pct read +1.68 % against +0.21 % with 0.5 ns and trtol 7;
    with trtol 1 and 1 ns, +1.15 % in 245 s; with xtrtol = 2 and 2 ns it stopped at 11.73 us
    as before. A tighter LTE tolerance moves the stop, but at no saving in CPU against the
    0.5 ns step and with a larger error, so it is not taken. The cause is still not found.
66. **The stops are not in the bridge or the co-simulation.** Item 65's 2 ns deck no longer
    stops on the circuit of commit 60efa56 (it ran to the end in 110 s, with assert_err_pct
    +3.74 % against +0.21 % at 0.5 ns). The sign-off run's thr at tt, code 5, sample 8
    (its run.sp, by hand) stops every time, at 14.2584 us with a step of 6.25e-22 s. Runs of
    that deck, one ngspice each: the logic's input bridge fed after 9.7 us from a level held at
    0 (SIG, its buffer and every load unchanged) stopped at the same time; d_cosim's delay at
    1 ns stopped at the same time; the logic's input buffer fed from such a level in place of
    SIG (one gate's load taken off SIG) ran to the end. So the bridge, d_cosim and the logic do
    not cause the stop; the analog solution at SIG's edge does, and the load on SIG moves it.
    Not found further.
67. **The charge floor of the truncation error.** On item 66's deck (sign-off run of commit
    1ccb0ef, thr at tt, code 5, sample 8, by hand), one option changed each run: itl4 = 500,
    gmin = 1e-11, method = trap, reltol = 1e-4 and vntol = 1e-5 each stopped at the same
    14.2584 us; abstol = 1e-10, chgtol = 1e-13 and trtol 1 each ran to the end. abstol = 1e-10
    then still stopped thr at tt code 15 sample 3 (at 14.3028 us). chgtol = 1e-13 (a charge
    floor of 0.1 pC in the truncation error, 10 fC by default) ran every stop known: tt code 5
    sample 8 (+1.30 %), tt code 15 samples 3 (+0.23 %) and 8 (+0.28 %), ss_cold code 15
    sample 7 of make mismatch-corners (-0.46 %; without it, stopped at 14.3593 us), offset at
    ff_hot sample 5 of make mismatch-corners, and thr at 10 MHz of make records-freq-spot (to
    the end; its lag measure then fails, because a 20 ns mean does not span the 10 MHz
    ripple). At tt without mismatch it moves assert_err_pct by 0.0008 % at code 5 (+0.2068
    against +0.2077 %) and hyst_db by 0.0009 dB. Cause, as far as shown: the femto-farad
    nodes of the kit cells at SIG's edges set the truncation error's tolerance at the default
    floor, which cuts the step until Newton fails. Taken into the whole-circuit rig, it did not
    hold: the sign-off run of commit 2e204e8 (.ci/run on a clean clone) measured 15 of the 16
    thr mismatch samples at tt (-1.45 to +1.77 %, the three that had stopped among them) but
    stopped thr at tt code 15 sample 6 (14.3634 us) and top at ss_cold (11.0304 us), which
    failed the locked rows function, deassert_time, assert_time and supply_en_low there. Like
    every change before it, it moves which runs stop. Reverted; the cause is not found.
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
