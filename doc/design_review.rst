Design review
=============

The plan (architecture and budgets) was reviewed before design work by readers who had no part
in it; the findings, their fixes and the tests or runs that cover them are below. F1 was found
while drafting the plan; F2-F11 came from that review. R1-R3 are the cases of a second review
of the plan, taken with the first transistor cut. "Row" means a row of ``signoff/los.toml``
(a project row unless it is one of the specification's locked rows); "pending" means it is in
``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - F1
     - A steady signal held 100 us: a series coupling capacitor with a bias resistor blocks
       the rectified mean, the filtered output decays and LOS asserts with the signal present.
     - fatal
     - Each FCS gate's cap_cmim sits across an rppd level-shift resistor that carries a fixed
       DC current (los_rect): the DC path keeps the mean.
     - Project row ``steady_signal`` (bench steady: 2x threshold at 10 MHz held 20 us after
       deassert, SIG stays high, so LOS stays low), at tt.
   * - F2
     - Iq sized from its deficit (0.25 uA): the input node slews at each crossing, -4 to -7 dB
       at 500 MHz.
     - fatal
     - Iq from the crossing was still -4 dB with the 40 fF source and route (doc/failures.md,
       item 1); the plan's fallback, an active (boosted) diode, carries the crossing, and Iq
       was cut to 3 uA, which also cut the class-AB deficit to ~5.5 uA. The threshold DAC's
       base is set from the measured mean (per-code map).
     - Locked row ``flatness_500``; bench flat prints the rectified mean and its ratio to
       the ideal at codes 0, 5, 15 and 10, 50, 500 MHz at each corner it runs;
       rows ``threshold_40_80`` and ``threshold_20``.
   * - F3
     - A 50 kohm bench source takes part of the input current: assert +12 % to +17 %.
     - fatal
     - Pin condition: IIN from >= 1 Mohm || 20 fF; every deck uses it (benches/include/rig.sp).
     - Rows ``threshold_40_80`` and ``offset_residual`` under that source. ``make sens200k``
       runs the thr bench at code 5, tt, with a 200 kohm source: assert -0.07 % against
       -0.44 % with 1 Mohm (commit c3c2e59), so the built rectifier's low input impedance
       leaves a 5x weaker source 0.4 % of threshold; a recorded run, not a gate.
   * - F4
     - EN rises on a live link: the search ends at a rail, threshold +47 %.
     - fatal
     - During CAL the input is steered into a dummy rectifier; R1, R2 see no input.
       (Changed with R1: the diodes now stay on R1 and R2 during CAL.)
     - Project row ``cal_with_signal`` (bench calsig: 160 uA at 50 MHz during calibration,
       code within 1 LSB of the best code found without it), at tt.
   * - F5
     - ff_hot at 1.32 V with fixed level shifts: the shared FCS drains have no window.
     - fatal
     - Each level shift is a mirror of a replica chain (a pair copy and a tail-type diode
       across VDD in series with an rppd), so the shift follows VDD less the two gate-source
       voltages (doc/blocks.md, los_rect).
     - Project row ``headroom`` (bench head: rest, the threshold balance of codes 0, 5 and 15
       with both DACs connected, and the signal's peaks), every corner; ``make crossings``.
   * - F6
     - IREF from 1 Mohm against a 0.5 V input: every DAC current 4.5-6 % low.
     - serious
     - Pin condition >= 20 Mohm || 50 fF. The input is now a cascoded diode at 0.44-0.75 V
       (the plain low-voltage diode left PB 13 % high, doc/failures.md item 7): 0.2-0.4 %.
     - Rows ``threshold_40_80`` at every corner; project row ``dac_ratio`` (bench dac,
       worst threshold-DAC error against the bias unit).
   * - F7
     - Code 15 at ss_cold: the pairs' cubic term moves the crossing +4.5-9 % and hysteresis
       to ~5 dB.
     - serious
     - Split tails with a 15 kohm rppd between the sources of each pair.
     - Rows ``threshold_40_80`` and ``hysteresis`` at code 15, every corner.
   * - F8
     - CAL, THR_EN and RDY released on one clock: LOS falls for ~50 ns with no input.
     - serious
     - The RTL releases CAL, THR_EN and HYST_EN, waits 10 cycles, then raises RDY.
     - ``top.works`` needs LOS high from EN to the burst; the Icarus bench
       (tests/rtl/tb_los_cal.sv) and the logic bench (row ``logic_bench``) check that LOS
       stays 1 through the release and that RDY follows it by 10 cycles.
   * - F9
     - The threshold split summed to 8.5 %; R1 against R1' at 1 um width gives 1.5 % sigma.
     - serious
     - Split re-added to 6 %; R1, R1', R2, R2' 4 um wide.
     - Locked rows ``threshold_40_80_mismatch`` and ``threshold_5pct_mismatch`` (8 samples).
   * - F10
     - Level-shift mismatch makes a 3-sigma offset of ~16 uA against a 12.8 uA trim range.
     - serious
     - Level-shift sinks >= 25 um2 (24u x 4u), Rls >= 3 um wide.
     - Locked rows ``offset_before_trim`` and ``offset_residual_mismatch`` (8 samples).
   * - F11
     - Decks long enough for a lag-free ramp overrun a 30-minute CI.
     - serious
     - Decks <= 25 us simulated; thr reads each ramp's lag from the loaded filter in the same
       run and corrects for it. The whole-circuit decks keep ngspice's trtol of 7, which
       XSPICE would lower to 1 (doc/failures.md, item 70).
     - .ci/run prints the whole run's time (2638 s as commit 3a2eb56 landed, over the 30
       minutes: signoff/pending, ci_time); ``make thr-check``
       compares thr with held amplitudes; the README lists each bench's time at tt (thr at
       code 5: 240 s; signoff/pending, thr_cpu).
   * - R1
     - CAL disconnected the diodes, so their quiescent-current error was never nulled (a
       15 mV mismatch moves Iq 24 %: 2.6 uA of offset).
     - serious
     - During CAL the input pin is switched to a dummy rectifier and Dp, Dn stay on R1, R2 at
       rest; the offset bench measures with CAL = 0 and no input.
     - Locked rows ``offset_residual`` and ``offset_residual_mismatch`` (bench offset, CAL = 0).
   * - R2
     - The comparator's own hysteresis stays on during the search and can cost 2 LSB.
     - serious
     - los_comp has a HYON input, driven by HYST_EN, which is 0 through the whole search;
       with HYON = 0 its hysteresis is 0.2 mV (comparator block bench).
     - Locked rows ``calibration_transistors`` (bench cal) at every corner, and
       ``logic_bench``: with the HYON-high trip points held in the search, a null near a code
       boundary ends 2 LSB away, and the bench checks that this is seen.
   * - R3
     - Adding 41 % of the reduced DAC current gives 1.9 dB at code 0 (limit 2 dB).
     - serious
     - The hysteresis segment is its own base and per-code step in los_tdac, set to the
       rectifier's mean at 1.41x threshold minus its mean at threshold (not 0.41 of the
       reduced threshold current).
     - Row ``hysteresis`` at codes 5 and 15; project row ``hysteresis_code0`` (bench thr at
       code 0), every corner (the review estimated 1.9 dB for the plan's 41 % segment).

The six cases of the review of the first cut (one reader, with the landed netlists):

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - C1
     - ss_cold, 500 MHz: the self-biased booster and a 2.7 kohm CAL switch gave -8.7 dB.
     - serious
     - The booster is an NMOS common-source stage whose current a PB-fed replica sets (its
       load follows its output's mean); the CAL gate is 6/0.25 and 16/0.13 um, its PMOS well
       on IIN (1.1 kohm at ss_cold).
     - Locked rows ``flatness_500``, ``stability_phase_margin`` and
       ``stability_gain_margin`` (bench stab); project row ``flatness_corners`` (ss_cold and
       ff_hot); ``make crossings``.
   * - C2
     - The deficit map in IREF units against diodes whose rest current moved +-23 % over the
       corners: threshold -7.2 % at ss_cold code 15.
     - serious
     - The replica copies Dp's Vsd and takes Iq from PB, so the rest current follows the
       replica's Iq (-11 to +5 % about tt) and the map's deficit term, a count of IREF units,
       follows it too.
     - Project row ``threshold_margin`` (5 % at codes 0, 5 and 15, every corner);
       ``make mismatch-corners``.
   * - C3
     - ff_hot: the NMOS pair in triode loads the filter, so the comparator's own hysteresis is
       4.7 uA of mean and hysteresis_code0 reads 4.15 dB.
     - serious
     - The tracking level shifts of F5 keep both pairs saturated.
     - Project rows ``headroom`` and ``hysteresis_code0``, every corner.
   * - C4
     - thr's lag ruler was an unloaded copy of the filter: assert high by 0.8 to 1.7 %.
     - serious
     - thr reads each ramp's lag from a small step on the loaded filter in the same run.
     - ``make thr-check`` (thr against held amplitudes, code 5, tt; limit 0.5 %).
   * - C5
     - Headroom was taken at rest without the DACs; at the ss_cold code-15 balance every tail
       was in triode.
     - serious
     - As F5.
     - Bench head (balance and peaks of codes 0, 5 and 15, DACs connected), row ``headroom``.
   * - C6
     - EN low left the booster on: 22 uA at tt, 49 uA at ff_hot.
     - minor
     - The booster takes its current from PB; the level-shift chains and the filter's loads
       are switched by EN.
     - Project row ``supply_en_low`` (bench top, at most 10 uA, every corner).

The changed architecture (booster, steering, replica, level shifts, deficit map and the layout
plan) was reviewed once more by one reader who had no part in it, with the specification, the
plan and the netlists. It ran .op, .ac and short flat and stab runs, and 30-sample mismatch
operating points at tt and at ss, 1.08 V, 100 C.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - D1
     - The booster's DC point was set open loop by a 1/8 replica: in 30 mismatch samples at
       tt its output ran 0.10 to 0.64 V and two samples put the gain device in triode; a
       20 mV offset at ss, 1.08 V, 100 C moved the code-5 500 MHz ratio to -2.5 dB.
     - serious
     - The booster's load follows its output's mean: xbl's gate is fed from AO through
       1 Mohm (xrf), so the load carries whatever mean current xba draws (doc/failures.md,
       items 43, 53 and 77).
     - flat at ss, 1.08 V, 100 C over 8 mismatch samples (``signoff sim
       benches/records.toml flat --corner ss_hot_low --samples 8``): -0.99 to -0.79 dB on the
       working tree of commit 32f62a7 (doc/failures.md, item 77); -0.86 dB without mismatch in
       ``make crossings`` on commit 3a2eb56.
   * - D2
     - ff, 1.08 V, 100 C, bcs: the NMOS pair keeps 26 mV of headroom at rest, because the
       NB tails carry 0.7 uA more than the PB tails and the outputs sit 35 mV under VDD/2.
     - minor
     - Open, listed in signoff/pending (crossing_headroom): centre the output common mode by
       matching the NB and PB tails. A common mode raised by 20 mV in los_filt left both
       crossing misses and cut ss_cold's margin (doc/failures.md, item 69).
     - ``make crossings`` (bench head at ff_hot_low).
   * - D3
     - The Dp gate-level stack floors at ss_cold and leaves the replica's Iq source in
       triode at ss with bcs passives (Iq -5 %).
     - minor
     - Open, listed in signoff/pending (replica_iq_source): with Iq from a PB unit at 1.08 V
       the source keeps at most 54 mV less VGPB, so a source with a lower Vdsat is needed.
     - None yet: an .op of xmiq at ss_cold with bcs passives.

Checked and found sound in that review: the booster loop's phase margin with 20 fF added at X
and at AO (58.8 degrees at ss_cold), the CAL gate's resistance (1.1 to 1.6 kohm at the slow
corners), start-up (no loop in los_rect has a zero-current state, and the booster's input
settles in about 0.5 us, inside the 2 us start wait), the bias currents over eight corners and
crossings, the offset before trim (sigma 2.6 uA at tt in the rectifier, inside the 12.8 uA
range), and that the extraction keeps the schematic's net names for the stab bench's probes.

The cases of the review of the drawn core (one reader with copies of the sign-off decks, one
reader who traced the simulator stops with a build of the same ngspice release) and of the
review of the third layout stage's plan (one reader):

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - W1
     - Dp's n-well on X and the CAL switch's on IIN, each about 95 um2 and 39 um of edge
       (25 to 31 fF), are not in Magic's extraction: with them flat fell from -0.76 to
       -2.24 dB at ff_hot.
     - serious
     - layout/pex_reduce.py adds each well not on VDD as a capacitor (the kit's well diode at
       the drawn area and perimeter, at the node's lowest level); the five wells drawn tight
       (18 to 21 um2 in the strip, 19.0 to 20.7 um2 in the folded core, 12.6 to 14.2 fF);
       the booster at 80 uA (doc/failures.md, items 72 to 74).
     - Locked row ``flatness_500`` and project row ``flatness_corners`` on that netlist (flat
       +0.27 / -0.35 / -0.24 dB at tt / ss_cold / ff_hot, sign-off run of commit 3a2eb56);
       row ``rect_flatness`` in signoff/rect.toml on the same netlist; the well step's tests
       in tests/test_pex_reduce.py; the crossings' flat in ``make crossings``.
   * - W2
     - VDD and VSS are single 0.3 um Metal3 tracks over the 1.57 mm row, labelled at one end;
       split into a ladder, head_min is -61 mV at tt.
     - serious
     - The folded core (commits e06308d, 8c575b2): a pair of 2 um Metal4 rails along every
       band edge, each doubled by Metal3, every supply pin straight out to its rail, two 5 um
       Metal5 feeds at each end labelled at both edges, worked out in doc/blocks.md (los_rect,
       Supplies): at most 0.13 mV from the labels to the worst copy at tt.
     - The drop table in doc/blocks.md; row ``headroom`` on the folded core; ``make rail-run``
       (head and thr at ff_hot with the bounds in series with the block's pins).
   * - W3
     - The level-shift resistors Rls are drawn AAAAABBBBB although they set the largest
       offset term.
     - minor
     - Rls interdigitated, ABBA repeated with end dummies, in the folded core.
     - Offset before trim over the mismatch samples (row ``offset_before_trim``); the layout
       script's field order.
   * - S1
     - Three thr mismatch samples at tt stop with 'timestep too small', 'cause unrecorded' in
       every sign-off run: ngspice 45 starts each retried step from a failed Newton attempt's
       NaN (PSP as compiled has no limiting).
     - serious
     - None in the project can remove it. The settings under which the fewest runs stop and
       none at a nominal corner are kept (``set xtrtol=7``, top at a 0.5 ns largest step,
       since it stopped at ss_cold with 1 ns); the rows whose runs stop carry a pending reason
       that starts with 'tool:'; ``make tool-reruns`` reruns them with a 0.25 ns largest step
       (doc/failures.md, item 31). The sign-off runs of commits 3cd397e, d0483dc and a31f0dc
       stopped one run, thr at tt code 15 sample 2; that of commit 3a2eb56, sample 4.
     - The sign-off's count of the runs that stop; ``make tool-reruns``, its figures in the
       README.
   * - L1
     - The NB/PB units are weakly inverted (about 3 % of current per mV), so a 5 mV rail drop
       between a mirror's diode and its copies moves every threshold code by 16 %.
     - serious
     - Copies on rails fed at both ends (commit 8c575b2): Metal3 under every Metal4 rail, 5 um
       Metal5 feeds labelled at the top and bottom edges. The worst copy, the PMOS tails,
       sits 0.13 mV from the labels at tt and 88 mohm/sq (0.15 mV at 103), inside the 0.3 mV
       budget (doc/blocks.md, los_rect, Supplies; doc/failures.md, item 74).
     - The drop table in doc/blocks.md; ``make rail-run`` (W2).
   * - L4
     - The kit's well diode cannot go into a netlist that signoff simulates (only added R and
       C are accepted), and rect.toml simulated Magic's extraction, which has no wells.
     - serious
     - Each well as a capacitor in the project's extraction; rect.toml and los.toml both
       simulate that netlist (``extracted =``), and its own extraction step runs through
       layout/extract.toml.
     - Row ``rect_flatness`` and flat's rows with the wells in; tests/test_pex_reduce.py
       (capacitor value on a typed case, a missing well, an unlabelled well, a net with no
       level).
   * - L2
     - Five more leaf configurations run one after another would add 500 to 875 s to the
       sign-off, past 30 minutes.
     - serious
     - Open: the other leaves are not drawn yet (issue 13). The plan is one kind-analog
       configuration for all drawn leaves, a short row on each.
     - None yet.
   * - L3
     - The macro's LVS as planned cannot pass: los_analog holds ideal capacitors and two kit
       gates in no leaf, the flow's netlist has no supply ports, and listing los_macro in
       los.toml would hide the leaves' extractions.
     - serious
     - Open: the macro is not assembled yet (issue 13). The plan is a hand-written
       cells/los_macro.spice with no ideal elements, los_cal as CDL from write_cdl, and its
       own configuration.
     - None yet.
   * - L5
     - A 0.08 mm2 macro with a ring leaves about 40 % fill with los_cal at 25 % utilisation.
     - minor
     - Open: the macro is not assembled yet (issue 13). The plan targets 0.10 mm2, aiming at
       0.08, with los_cal at a higher utilisation.
     - None yet.

The case found on the whole circuit after the drawn core was signed off:

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - B1
     - At 500 MHz the assert level read +10.8 % at ff_hot and +22.1 % at ss, 1.08 V, 100 C:
       AO's mean fell with the swing against a fixed load.
     - serious
     - xbl's gate follows AO's mean through 1 Mohm.
     - Project row ``threshold_band``; ``make crossings``.
