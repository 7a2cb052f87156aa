# LOS detector, IHP SG13G2

A loss-of-signal detector hard macro for the receiver of an optical link, on the IHP SG13G2
kit (sg13_lv MOS, rppd and rhigh resistors, cap_cmim capacitors), 1.08 to 1.32 V, -20 to
100 C. It watches the receiver's signal current (10 to 500 MHz) and raises LOS when the
signal's peak falls below a programmed threshold (20 to 80 uA peak in 16 codes, 40 uA nominal),
with 3 dB of hysteresis. At enable, a calibration in SystemVerilog nulls the offset of the
rectifier and comparator by a binary search of a 6-bit trim DAC.

The technique is a floating-current-source (FCS) full-wave rectifier ("Minimum component high
frequency current mode rectifier", J. Fundam. Appl. Sci., 2017, sections 2 and 5). Two MOS
diodes steer the half-waves of the input current into two grounded rppd resistors. An NMOS and
a PMOS differential pair, each with its own split, degenerated tail, compare them with matched
reference resistors that carry the threshold and trim currents, and sum into shared drains.
Each pair's gates are cap_cmim-coupled across an rppd level shift that carries a DC current
from a replica chain, so the rectified mean reaches the pairs and each pair sits at a level
that follows VDD and both thresholds. An AC-coupled common-source booster drives both diode
gates against the input node's swing, so the diodes carry the crossings at 500 MHz.
doc/datasheet.md is the datasheet (pins, operation, electrical characteristics, plots),
doc/blocks.md the reference manual of the blocks and doc/model.md that of the real-number model.

## Block diagram

```
 IIN ─┬─TG─ X ─┬─ Dp (PMOS) ──► RP ─R1─► VSS          positive half-wave
      │        └─ Dn (NMOS) ◄── RN ◄─R2─ VDD          negative half-wave
      │        booster: NMOS common source, self-biased load, AC-coupled from X to both diode gates
      └─TG─ XD  dummy rectifier (CAL = 1: the input is steered here; Dp, Dn stay at rest)
 RP  vs RPR (R1' + threshold, trim, replica Iq) ─► PMOS pair ┐ shared drains
 RNR vs RN  (R2' + threshold, replica Iq)       ─► NMOS pair ┘ OUTP / OUTN
 level shifts: mirrors of replica chains (pair copy + tail diode across VDD), switched by EN
 OUTP/OUTN ─► los_filt (100k/100k to the rails, 2 pF across: tau 200 ns) ─► los_comp ─► SIG
 los_tdac: threshold (base + 4 bits) and hysteresis segment (HYS = HYST_EN and not SIG)
 los_odac: 6-bit offset-binary trim, 0.4 uA a code    los_bias: IREF 10 uA ─► NB, PB rails
 los_cal (RTL): EN sync, settle, MSB-first search of TRIM with SIG, release, RDY, LOS = !(RDY & SIG)
```

## Results

The figures below are from the sign-off run of commit 3a2eb56 (.ci/run on a clean clone with an
empty HOME, on 8 cores that other runs shared, so its time is not quoted; signoff/pending,
ci_time), the folded core with its wells, doubled rails and the booster's self-biased load. It
gave SIGNOFF PASS for signoff/rect.toml and SIGNOFF OPEN for signoff/los.toml: the one row not
met, threshold_40_80_mismatch, is not judged because ngspice stopped one of its 16 runs (Known
bench problem, below); it is listed in signoff/pending with a 'tool:' reason. The core los_rect
is drawn and signed off alone in signoff/rect.toml (zero DRC errors, an LVS match and its
extracted block's 500 MHz row). The whole-circuit sign-off simulates that core as Magic extracts
it (C only), with its parallel fingers merged into multiplied instances and each n-well not on
VDD added as its junction capacitance by layout/pex_reduce.py, and the other leaves as their
hand-written schematics. The last column names the bench and whether it simulated the extracted
core, the schematic or the model.

| figure (limit) | tt | ss_cold | ff_hot | bench (source) |
|---|---|---|---|---|
| assert error, codes 0 / 5 / 15 (10 %; project 5 %) | -0.06 / +0.67 / +0.06 % | -1.10 / -0.66 / -1.04 % | +1.49 / +2.03 / +1.24 % | thr (extracted) |
| assert error at code 5, 10 / 500 MHz (10 %) | +1.55 / -1.45 % | +0.80 / +2.36 % | +1.94 / +4.31 % | thr (extracted) |
| hysteresis, codes 0 / 5 / 15 (2 to 4 dB) | 3.06 / 3.08 / 2.98 dB | 2.99 / 3.05 / 2.97 dB | 3.12 / 3.10 / 2.99 dB | thr (extracted) |
| whole circuit works (calibration, burst, loss) | 1 | 1 | 1 | top (extracted) |
| LOS falls / rises after the burst's onset / end (1 / 2 us) | 0.189 / 0.148 us | 0.230 / 0.172 us | 0.178 / 0.124 us | top (extracted) |
| supply current after calibration (1 mA at tt) | 0.441 mA | 0.371 mA | 0.530 mA | top (extracted) |
| supply current with EN low (project 10 uA) | 0.74 uA | 0.35 uA | 5.60 uA | top (extracted) |
| calibration cycles (200) | 186 | 186 | 186 | cal (extracted) |
| calibration code against the sweep's best (1 LSB); where the null lies | 0; 31.36 | 0; 30.04 | 0; 31.86 | cal (extracted) |
| offset after calibration (2 uA); 8 mismatch samples at tt | +0.18 uA; -0.03 to +0.24 uA | +0.045 uA | -0.0004 uA | offset (extracted) |
| offset before trim, 8 mismatch samples at tt (12 uA trim range) | -5.00 to +6.02 uA | | | offset (extracted) |
| 500 MHz against 10 MHz (1.5 dB; project at ss_cold and ff_hot) | +0.27 dB | -0.35 dB | -0.24 dB | flat (extracted, with the DACs) |
| booster and load loops, least phase / gain margin (45 deg / 10 dB) | 53.3 / 26.9 | 53.3 / 27.1 | 52.3 / 26.8 | stab (extracted) |
| least headroom, rest, balances and peaks (project 50 mV) | 80.1 mV | 73.7 mV | 54.7 mV | head (extracted) |
| threshold DAC against its map (project 1.5 %) | 0.36 % | 0.45 % | 1.29 % | dac (schematic, no los_rect in it) |
| extracted los_rect alone, 500 MHz against 10 MHz (1.5 dB) | +0.34 dB | | | rect (extracted) |
| model against transistors, assert at code 5 (5 %) | +0.83 % | +0.35 % | -0.02 % | model (extracted) |
| model's assert error, worst of 16 codes (project 10 %) | +3.83 % | +1.88 % | +4.19 % | model (real-number model) |
| logic bench: failed checks, code error, cycles, unknown outputs after reset (0, 1 LSB, 200, 0) | 0, 0, 186, 0 | | | logic (RTL in the real-number model) |
| stock OpenROAD flow: route violations, setup slack (slow), hold slack (fast) (0, 0, 0) | 0, 38.61 ns, 0.129 ns | | | flow (RTL) |

One of the 16 thr mismatch runs at tt stopped (code 15 sample 4), so threshold_40_80_mismatch is
not judged; the 15 that ran read -1.27 to +3.27 % at codes 5 and 15, and the stand-in rerun of
the stopped one read +1.95 %. The sign-off prints each row that it could not judge;
build/signoff/los/report.json holds every row's worst figure, and each run's folder under
build/signoff/los/spec holds the measurements that its deck printed.

### Known bench problem

Whole-circuit runs that stop with 'timestep too small' and 'cause unrecorded' are stopped by a
defect of ngspice 45 with OSDI devices (the kit's PSP MOS), which starts each smaller retried
step from the NaN of a failed Newton attempt at SIG's flip instead of from the last accepted
solution, so every retry fails (doc/failures.md, item 31). Every change of the netlist or of a
deck's step moves which runs stop. The decks keep the settings under which the fewest runs stop
and none at a nominal corner (top takes a 0.5 ns largest step: with 1 ns it stopped at ss_cold).
In the sign-off run of commit 3a2eb56 one run stopped: thr at tt, code 15, mismatch sample 4, at
9.12 us (on the earlier core, in the runs of commits 3cd397e, d0483dc and a31f0dc, it was sample
2). Outside CI, `make tool-reruns` reruns it with a 0.25 ns largest step, and its figures stand
in for its own (signoff/pending, the 'tool:' row):

| `make tool-reruns`, thr at tt, code 15, the netlist of commit 3a2eb56 | assert error (10 %) | hysteresis (2 to 4 dB) |
|---|---|---|
| sample 4, which stopped in the sign-off run | +1.95 % | 2.98 dB |
| sample 1 (+0.92 % in the sign-off run) | +0.68 % | 2.96 dB |
| sample 2 (-1.27 % in the sign-off run) | -1.49 % | 2.99 dB |
| sample 3 (+1.89 % in the sign-off run) | +1.73 % | 2.97 dB |
| without mismatch (+0.06 % in the sign-off run) | -0.12 % | 2.98 dB |

On the one-row strip (commit 2077bff) the same rerun of thr's 8 samples read -1.45 to +2.62 %
and 2.97 to 3.09 dB in the 15 of 16 that ran: sample 1 at code 15 stopped at 11.61 us with the
0.25 ns step too, so the smaller step lowers the chance of a failed Newton attempt at the flip
and does not remove it.

## Requirements

The project needs ngspice 45 with its d_cosim code model, Icarus Verilog of the version that
ngspice's d_cosim loads (13 on this machine), the IHP SG13G2 kit under PDK_ROOT (ihp-sg13g2,
/opt/pdk by default), OpenROAD-flow-scripts with its ihp-sg13g2 platform at FLOW_HOME
(/opt/orfs/flow by default), Python 3 with the klayout module and pytest, and GNU make. The
sign-off needs the `signoff` tool, which is on this machine's image and not in this repository.
Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending with its reason.

## Quick start

```
bash .ci/run
make demo
```

`bash .ci/run` checks the tools above, installs pytest and the klayout module from PyPI where
they are missing, and runs `make test`, which is the test command once the tools are there.
`make test` runs the project's own tests (pytest and Icarus), the rule check on los_rect, both
sign-off configurations and then prints the pending list.

`make demo` runs the macro's main job at tt on the default kit. The whole circuit is simulated
with calibration by the RTL, a 10 MHz burst at twice the code-5 threshold, then loss. It prints
whether the run worked, the calibration's clock cycles and trim code, the time LOS takes to
fall after the burst's onset and to rise after its end, and the supply current after
calibration and with EN low.

## Blocks

| cell | file | what it is |
|---|---|---|
| los_bias | cells/los_bias.spice | IREF input (cascoded diode), NB and PB mirror rails, EN |
| los_rect | cells/los_rect.spice, layout/los_rect.py | input steering, class-AB diodes with replica and booster, R1 R1' R2 R2', level shifts, both pairs; drawn |
| los_filt | cells/los_filt.spice | output common mode and the 200 ns averaging filter |
| los_comp | cells/los_comp.spice | continuous-time comparator, hysteresis switched by HYON (off during calibration) |
| los_tdac | cells/los_tdac.spice (typed out by cells/los_tdac.py) | threshold DAC with the rectifier's own map, hysteresis segment |
| los_odac | cells/los_odac.spice | trim DAC |
| los_analog | cells/los_analog.spice | the level above the six leaves, with the hysteresis gate |
| los_cal | rtl/los_cal.sv | calibration and release logic (synthesisable SystemVerilog) |

## Planted faults

The sign-off applies each planted fault, a patch in tests/faults/, to a copy and must catch it.

| fault | slip | caught by |
|---|---|---|
| booster_on_dummy | the booster's input capacitor on the dummy rectifier's node | row rect_flatness, signoff/rect.toml |
| pair_unit_swapped | a pair finger's gate on the wrong side of the common-centroid array in the layout script | LVS, signoff/rect.toml |
| tdac_bit2_weight | the threshold DAC's bit-2 weight typed with bit 1's finger count | row dac_ratio, signoff/los.toml |
| hyst_en_not_reset | HYST_EN left out of the logic's reset branch | row logic_bench, signoff/los.toml |

The DAC slip also moves the model. The model bench at tt, outside CI on a copy of commit
3dac8ee with the patch applied, read the model's worst assert error as -19.8 % at code 4
(+3.4 % without it), and the transistors' thr run at code 5 no longer asserted before the
deck's end.

## Records outside CI

The long records on transistors (threshold against code, temperature and frequency,
calibration and offset over mismatch samples) and the model's threshold against frequency at
each corner are in doc/records/*.csv, each headed by the run that made it, and in the
datasheet's tables and plots. `make records` remakes them (about an hour on four cores) and
`make plots` the plots. Records on commits before 32f62a7 are of the earlier core, before the
booster's load was made to follow its output and the CAL gate was resized (doc/failures.md,
item 77).

`make crossings` runs each block's shortest bench and thr at code 5 (10, 50 and 500 MHz) at the
crossings of the specification's ranges (benches/records.toml), and thr at code 15 at 10 and
500 MHz at the two 1.08 V, 100 C crossings and at tt, ss_cold and ff_hot. The table is from commit
3a2eb56 (extracted; comp and dac hold no los_rect and are schematic); its 10 and 500 MHz figures
are in the datasheet (Threshold against frequency). In that run flat at the four crossings other
than ss, 1.08 V, 100 C did not end within signoff's 30 minutes, with a sign-off run sharing the
machine, so their figures are from `signoff sim benches/records.toml flat` at those crossings on
the same commit, run after it. Its last step, thr at code 15 at tt, ss_cold and ff_hot, was run
as the same command on its own, beside the step before it. Headroom misses its 50 mV at both hot
low-supply crossings (signoff/pending, crossing_headroom).

| crossing | flat drop | stab PM / GM, least of both loops | head least | comp hysteresis on / off | dac error | thr code 5, 50 MHz: assert, hysteresis |
|---|---|---|---|---|---|---|
| ss, 1.08 V, 100 C | -0.86 dB | 57.1 deg / 27.0 dB | 22.2 mV, missed | 12.40 / 0.24 mV | 0.09 % | +1.14 %, 3.09 dB |
| ff, 1.08 V, -20 C | +0.27 dB | 51.6 deg / 27.1 dB | 72.0 mV | 9.80 / 0.21 mV | 0.22 % | +1.12 %, 3.04 dB |
| ff, 1.08 V, 100 C | -0.72 dB | 54.8 deg / 27.0 dB | 20.0 mV, missed | 10.20 / 0.22 mV | 0.84 % | +1.38 %, 3.12 dB |
| ss_cold with bcs passives | -0.56 dB | 51.0 deg / 27.4 dB | 69.6 mV | 9.91 / 0.23 mV | 0.46 % | -2.26 %, 3.12 dB |
| ff_hot with wcs passives | +0.08 dB | 54.0 deg / 26.6 dB | 61.2 mV | 12.18 / 0.24 mV | 1.28 % | +2.05 %, 3.07 dB |

`make mismatch-corners` runs thr at codes 5 and 15 and offset with 8 fixed-seed mismatch samples
at ss_cold and ff_hot. The table is from commit 3cd397e, the earlier core; it has not been run
on the core of commit 3a2eb56. Every sample that ran is inside the specification's limits. Two
of the 48 runs gave no figure: thr at ff_hot code 15 sample 2 stopped at 11.64 us with 'timestep
too small' (the defect of the Known bench problem; with a 0.25 ns step it read +1.55 % and
2.97 dB), and thr at ss_cold code 5 sample 3 found no operating point ('Transient op failed', 'cause
unrecorded', with the 0.25 ns step too; not traced). Both are listed in signoff/pending
(mismatch_stops).

| run | ss_cold, 8 samples | ff_hot, 8 samples |
|---|---|---|
| assert error, code 5 (10 %) | -4.93 to +1.33 % (7 ran) | -0.43 to +3.40 % |
| assert error, code 15 (10 %) | -4.09 to -0.08 % | -0.24 to +2.25 % (7 ran) |
| hysteresis, codes 5 and 15 (2 to 4 dB) | 2.95 to 3.13 dB | 2.97 to 3.15 dB |
| offset after calibration (2 uA) | +0.05 to +0.34 uA | -0.17 to +0.19 uA |
| offset before trim (12 uA trim range) | -4.53 to +2.16 uA | -4.90 to +3.60 uA |

`make phases` runs top, offset, cal and calsig, and thr at code 5, at tt with EN moved by four
sub-cycle delays and CLK stopped after RDY. On commit c32721c (the earlier core, extracted) all
20 runs ran to the end, thr taking 222 to 238 s each with three to five runs sharing the
machine (top 411 to 472 s at its 0.25 ns step).

`make thr-check` compares thr's ramp levels at code 5 and tt with a bisection by held
amplitudes (thrhold). On commit c32721c (the earlier core, extracted) it read assert 40.119
against 40.120 uA (-0.004 %, limit 0.5 %) and deassert 57.198 against 57.120 uA (+0.136 %). The
thr run took 280 s there with four other runs sharing the machine.

Each bench's time at tt in the sign-off run of commit a31f0dc (earlier core), with up to eight
runs sharing the 8 cores (from each run folder's first and last write; design review F11 asks
for at most 4 minutes of CPU for thr, signoff/pending, thr_cpu):

| bench | thr code 0 / 5 / 15 | top | offset | cal | calsig | steady | flat | head | model | flow | stab, dac, comp, logic |
|---|---|---|---|---|---|---|---|---|---|---|---|
| runs in the sign-off | 25 | 3 | 11 | 3 | 1 | 1 | 3 | 3 | 3 | 1 | 3, 3, 3, 1 |
| time at tt | 226 / 241 / 247 s | 264 s | 128 s | 177 s | 199 s | 95 s | 374 s | 103 s | 309 s | 112 s | 14, 19, 6, 4 s |

`make sens200k` runs thr at code 5 and tt from a 200 kohm source. Its result is in
doc/design_review.rst (F3).

## Make targets

- `make` builds the Icarus images of the logic and of the bench wrappers around it
  (build/*.vvp).
- `make layout` draws los_rect (build/gds/los_rect.gds, never committed). `make rules` checks
  LU.b and the wide-metal spacings on it with layout/check_rules.py. `make pex` extracts it
  with the sign-off tool's extractor (layout/extract.toml), merges its fingers and adds each
  n-well not on VDD as its junction capacitance (build/pex/los_rect.spice, the netlist that
  both sign-off configurations simulate). `make picture` remakes doc/los_rect_layout.png.
- `make flow` runs los_cal through the kit's stock OpenROAD flow (flow/, results in
  build/flow).
- `make crossings`, `make mismatch-corners`, `make phases`, `make thr-check`, `make sens200k`,
  `make records` (`records-codes`, `records-temp`, `records-cal`, `records-freq-spot`,
  `records-freq-model`) and `make plots` make the records outside CI. The plots take
  matplotlib from a venv under build/.
- `make tool-reruns` reruns the thr run that stopped in the last sign-off run with a 0.25 ns
  largest step (Known bench problem). `make rail-run` runs head and thr at ff_hot with
  los_rect's rail and strap resistances in its netlist. `make demo` runs the macro's main job
  at tt (Quick start).

## Pins

The pins and their conditions are in doc/datasheet.md. Every bench drives the macro through
them.

## Block ports changed from the plan

- los_rect and los_filt have an EN input, because the level-shift chains in los_rect and the
  filter's 100 kohm loads are the only currents not mirrored from NB or PB.
- los_filt has no VCM port. The output common mode is set inside the block by 100 kohm to each
  rail on each output (a 50 kohm Thevenin load at VDD/2), with no amplifier.
- los_comp has a HYON input, because its own hysteresis must be off during the trim search.
  los_analog drives it from HYST_EN.
- los_odac has no RN, RNR ports. The trim acts on the PMOS pair's references only (x * 0.4 uA
  into RPR against a fixed 12.8 uA into RP). Both pairs sum into the shared drains, so one side
  moves the null by the whole trim range.
- los_tdac and los_odac take NB and PB by name (the plan's "bias").

## Repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block (los_tdac.spice is typed out by cells/los_tdac.py) |
| rtl/ | the logic in SystemVerilog |
| benches/ | plain ngspice decks, the shared rig (include/), measurement scripts (post/), Verilog bench wrappers (rtl/) and the configuration of the records outside CI (records.toml) |
| layout/ | the klayout.db script of los_rect, its picture, the rule check, and the extraction with its finger merge and well step |
| model/ | the real-number model, its thr case, and the block decks and script of its bench |
| flow/ | the stock OpenROAD flow's configuration and script |
| signoff/ | configurations, the locked limits copied unchanged, the pending list |
| tests/ | the project's own tests, their inputs (cases/) and the planted faults (faults/) |
| doc/ | datasheet, block and model reference, design review, failure log, records and plots |
