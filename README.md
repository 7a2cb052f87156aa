# LOS detector, IHP SG13G2

A loss-of-signal detector hard macro for the receiver of an optical link, on the IHP SG13G2
kit (sg13_lv MOS, rppd and rhigh resistors, cap_cmim capacitors), 1.08 to 1.32 V, -20 to
100 C. It watches the receiver's signal current (10 to 500 MHz) and raises LOS when the
signal's peak falls below a programmed threshold (20 to 80 uA peak in 16 codes, 40 uA nominal),
with 3 dB of hysteresis. At enable, a calibration in SystemVerilog nulls the offset of the
rectifier and comparator by a binary search of a 6-bit trim DAC.

The technique is a floating-current-source (FCS) full-wave rectifier ("Minimum component high
frequency current mode rectifier", J. Fundam. Appl. Sci., 2017, sections 2 and 5): two MOS
diodes steer the half-waves of the input current into two grounded rppd resistors, and an NMOS
and a PMOS differential pair, each with its own split, degenerated tail, compare them with
matched reference resistors that carry the threshold and trim currents, and sum into shared
drains. Each pair's gates are cap_cmim-coupled across an rppd level shift that carries a DC
current from a replica chain, so the rectified mean reaches the pairs and each pair sits at a
level that follows VDD and both thresholds. An AC-coupled common-source booster drives both
diode gates against the input node's swing, so the diodes carry the crossings at 500 MHz.
doc/datasheet.md is the datasheet (pins, operation, electrical characteristics, plots),
doc/blocks.md the reference manual of the blocks and doc/model.md that of the real-number model.

## Block diagram

```
 IIN ─┬─TG─ X ─┬─ Dp (PMOS) ──► RP ─R1─► VSS          positive half-wave
      │        └─ Dn (NMOS) ◄── RN ◄─R2─ VDD          negative half-wave
      │        booster: NMOS common source on a PB load, AC-coupled from X to both diode gates
      └─TG─ XD  dummy rectifier (CAL = 1: the input is steered here; Dp, Dn stay at rest)
 RP  vs RPR (R1' + threshold, trim, replica Iq) ─► PMOS pair ┐ shared drains
 RNR vs RN  (R2' + threshold, replica Iq)       ─► NMOS pair ┘ OUTP / OUTN
 level shifts: mirrors of replica chains (pair copy + tail diode across VDD), switched by EN
 OUTP/OUTN ─► los_filt (100k/100k to the rails, 2 pF across: tau 200 ns) ─► los_comp ─► SIG
 los_tdac: threshold (base + 4 bits) and hysteresis segment (HYS = HYST_EN and not SIG)
 los_odac: 6-bit offset-binary trim, 0.4 uA a code    los_bias: IREF 10 uA ─► NB, PB rails
 los_cal (RTL): EN sync, settle, MSB-first search of TRIM with SIG, release, RDY, LOS = !(RDY & SIG)
```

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

## Results

The core los_rect is drawn and signed off alone (signoff/rect.toml): zero DRC errors, an LVS
match and its extracted block's 500 MHz row. The whole-circuit sign-off (signoff/los.toml)
simulates that core as Magic extracts it (C only), its parallel fingers merged into multiplied
instances by layout/pex_reduce.py (`make pex`), and the other leaves as their hand-written
schematics. `make test` prints both sign-off tables. The figures below are from the runs named
with them; "extracted" marks those that simulated the drawn core.

| figure (limit) | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| assert error, codes 0 / 5 / 15 (10 %; project 5 %) | -0.54 / +0.21 / -0.30 % | -1.31 / -0.89 / -1.26 % | +0.91 / +1.51 / +0.82 % | thr, sign-off run of commit 1ccb0ef, extracted |
| hysteresis, codes 0 / 5 / 15 (2 to 4 dB) | 3.07 / 3.08 / 2.99 dB | 2.99 / 3.06 / 2.98 dB | 3.12 / 3.10 / 2.99 dB | thr, sign-off run of commit 1ccb0ef, extracted |
| whole circuit works (calibration, burst, loss) | 1 | 1 | 1 | top, sign-off run of commit 1ccb0ef, extracted |
| LOS falls / rises after the burst's onset / end (1 / 2 us) | 0.193 / 0.152 us | 0.232 / 0.176 us | 0.182 / 0.127 us | top, sign-off run of commit 1ccb0ef, extracted |
| supply current after calibration (1 mA at tt) | 0.365 mA | 0.320 mA | 0.420 mA | top, sign-off run of commit 1ccb0ef, extracted |
| supply current with EN low (project 10 uA) | 0.92 uA | 0.36 uA | 5.09 uA | top, sign-off run of commit 1ccb0ef, extracted |
| calibration: cycles, trim code | 186, 31 | 186, 30 | 186, 32 | top, sign-off run of commit 1ccb0ef, extracted |
| calibration code against the sweep's best (1 LSB); where the null lies | 0; 31.35 | +1; 29.94 | 0; 31.86 | cal, sign-off run of commit 1ccb0ef, extracted |
| offset after calibration (2 uA); 8 mismatch samples at tt | +0.18 uA; -0.01 to +0.32 uA | +0.008 uA | -0.0005 uA | offset, sign-off run of commit 1ccb0ef, extracted |
| 500 MHz against 10 MHz (1.5 dB; project at ss_cold and ff_hot) | +0.63 dB | -0.17 dB | -0.76 dB | flat, sign-off run of commit 1ccb0ef, extracted |
| booster loop: phase / gain margin (45 deg / 10 dB) | 57.7 / 39.7 | 54.2 / 35.4 | 62.4 / 42.6 | stab, sign-off run of commit 1ccb0ef, extracted |
| least headroom, rest, balances and peaks (project 50 mV) | 85.3 mV | 86.3 mV | 59.3 mV | head, sign-off run of commit 1ccb0ef, extracted |
| threshold DAC against its map (project 1.5 %) | 0.36 % | 0.45 % | 1.29 % | dac, sign-off run of commit 1ccb0ef, schematic (no los_rect in it) |
| extracted los_rect alone, 500 MHz against 10 MHz (1.5 dB) | +0.77 dB | | | rect, sign-off run of commit 1ccb0ef, extracted |
| model against transistors, assert at code 5 (5 %) | +0.90 % | +0.33 % | +0.01 % | model, sign-off run of commit 1ccb0ef, extracted |
| model's assert error, worst of 16 codes (project 10 %) | +3.41 % | -1.70 % | +3.65 % | model, sign-off run of commit 1ccb0ef |
| logic bench: failed checks, code error, cycles, unknown outputs after reset (0, 1 LSB, 200, 0) | 0, 0, 186, 0 | | | logic, sign-off run of commit 1ccb0ef |
| stock OpenROAD flow: route violations, setup slack (slow), hold slack (fast) (0, 0, 0) | 0, 38.61 ns, 0.129 ns | | | flow, sign-off run of commit 1ccb0ef |

The sign-off run of commit 1ccb0ef is .ci/run on a clean clone with an empty HOME: SIGNOFF PASS
for signoff/rect.toml and SIGNOFF OPEN for signoff/los.toml (33 of 34 rows met, all four faults
caught), 1548 s on 8 cores. Three of its 16 thr mismatch samples at tt stopped (see the known
bench problem below), so the row threshold_40_80_mismatch could not be judged; the other rows,
and every row's mismatch samples, are in the sign-off table that `make test` prints. The
circuit is the one of commit 60efa56, whose sign-off run gave the same figures. The last run,
on commit 14afe07 (the comparator bench's 1 ns step of run A, then documents only), gave the
same figures again, its comparator hysteresis within 0.002 mV, in 1566 s: SIGNOFF PASS for
rect, SIGNOFF OPEN for los on the same three stopped samples.

Four planted faults, each a patch in tests/faults/ that the sign-off applies to a copy, must be
caught: booster_on_dummy (the booster's input capacitor on the dummy rectifier's node, row
rect_flatness) and pair_unit_swapped (a pair finger's gate on the wrong side of the
common-centroid array in the layout script, LVS) in signoff/rect.toml; tdac_bit2_weight (the
threshold DAC's bit-2 weight typed with bit 1's finger count, row dac_ratio) and
hyst_en_not_reset (HYST_EN left out of the logic's reset branch, row logic_bench) in
signoff/los.toml. The DAC slip also moves the model: its bench, run by hand at tt on a copy
of commit 3dac8ee with the patch applied, read the model's worst assert error as -19.8 %
(code 4, against +3.4 % without it), and the transistors' thr run at code 5 no longer
asserted before the deck's end.

### Records outside CI

The long records on transistors (threshold against code, temperature and frequency, calibration
and offset over mismatch samples) and the model's threshold against frequency at each corner
are in doc/records/*.csv, each headed by the run that made it, and in the datasheet's tables
and plots. `make records` remakes them (about an hour on four cores) and `make plots` the
plots.

`make crossings` runs each block's shortest bench and thr at code 5 at the crossings of the
specification's ranges (benches/records.toml). Run on the extracted core (comp and dac hold no
los_rect and are schematic): the blocks on commit 4da630e, thr on commit 010bff5 (the same
circuit, with rshunt in every bench):

| crossing | flat drop | stab PM / GM | head least | comp hysteresis on / off | dac error | thr code 5: assert, hysteresis |
|---|---|---|---|---|---|---|
| ss, 1.08 V, 100 C | -1.43 dB | 58.2 deg / 39.1 dB | 18.2 mV, missed | 12.4 / 0.24 mV | 0.09 % | +0.72 %, 3.11 dB |
| ff, 1.08 V, -20 C | +0.87 dB | 57.9 deg / 39.4 dB | 76.9 mV | 9.79 / 0.21 mV | 0.22 % | +0.70 %, 3.04 dB |
| ff, 1.08 V, 100 C | -1.24 dB | 62.6 deg / 42.4 dB | 24.7 mV, missed | 10.2 / 0.22 mV | 0.84 % | +0.87 %, 3.12 dB |
| ss_cold with bcs passives | -0.35 dB | 56.9 deg / 37.1 dB | 73.3 mV | 9.91 / 0.23 mV | 0.46 % | -2.54 %, 3.12 dB |
| ff_hot with wcs passives | -0.16 dB | 59.8 deg / 40.2 dB | 57.2 mV | 12.18 / 0.24 mV (see below) | 1.28 % | +1.54 %, 3.09 dB |

The two headroom misses are listed in signoff/pending (crossing_headroom). The comparator
bench stopped at ff_hot with wcs passives until its run A took a 1 ns largest step (commit
8b7dc24, doc/failures.md item 68); it then ran at every corner and crossing, the figure in the
table is from that run, and the other crossings' figures moved by at most 0.01 mV. The same crossings on the schematic with the earlier
booster (commit 4d1e672) had flat within -0.89 to +1.20 dB and headroom misses of 8.9, 20.6 and
47.6 mV at the first, third and last.

`make mismatch-corners` runs thr at codes 5 and 15 and offset with 8 fixed-seed mismatch samples
at ss_cold and ff_hot. On commit 9a3e7df (the circuit of 60efa56), extracted core:

| run | ss_cold, 8 samples | ff_hot, 8 samples |
|---|---|---|
| assert error, code 5 (10 %) | -1.84 to +0.84 % | -0.36 to +3.51 % |
| assert error, code 15 (10 %) | -1.91 to -0.04 % (7 ran) | -0.28 to +2.14 % |
| hysteresis, codes 5 and 15 (2 to 4 dB) | 2.97 to 3.09 dB | 2.97 to 3.14 dB |
| offset after calibration (2 uA) | -0.12 to +0.07 uA | -0.30 to +0.08 uA (7 ran) |
| offset before trim (12 uA trim range) | -3.94 to +2.03 uA | -4.33 to +2.88 uA (7 ran) |

Every sample that ran is inside the specification's limits. Two of the 48 runs stopped with
'timestep too small' and gave no figure: thr at ss_cold code 15 sample 7 at 14.36 us (on the
assert ramp) and offset at ff_hot sample 5 at 0.52 us (in the start wait). They are listed in
signoff/pending (mismatch_stops). On commit 7d1feb4 (schematic, earlier booster) five of the 48
runs stopped, all at ff_hot, and every sample that ran was inside the limits.

`make phases` runs top, offset, cal and calsig, and thr at code 5, at tt with EN moved by four
sub-cycle delays and CLK stopped after RDY. On commit 60efa56, extracted core, all 20 runs ran
to the end (thr 194 to 213 s each, five runs sharing the machine); on commit 220c2db
(schematic) too. One run of thr takes 223 s at tt on the extracted core in `make thr-check`, two
runs sharing the machine (design review F11 asks for at most 4 minutes).

`make thr-check` compares thr's ramp levels with a bisection by held amplitudes (thrhold), at
code 5 and tt. On commit 60efa56, extracted core: assert 40.083 against 40.080 uA (+0.008 %,
limit 0.5 %), deassert 57.153 against 57.120 uA (+0.058 %). On commit 4d1e672 (schematic):
+0.136 % and -0.046 %.

Known bench problem: whole-circuit runs stop with 'timestep too small' in a few mismatch
samples, most at an edge of SIG (three of the 16 thr samples in the sign-off run, two of the 48
runs of `make mismatch-corners`, the 10 MHz run of `make records-freq-spot`). The sign-off
run's code-5 sample 8 stops every time when run alone. Holding the logic's input bridge after
calibration, or a longer d_cosim delay, leaves that stop where it is, so the bridge, the
co-simulation and the logic do not cause it; taking one gate's load off SIG clears it. Solver
settings move the stops rather than remove them: chgtol 0.1 pC ran all five known stops, but
its sign-off run (commit 2e204e8) stopped two other runs, and it was taken out. The cause in the
analog solution at SIG's edge is not found (doc/failures.md, items 51, 54 and 65 to 67;
signoff/pending, mismatch_stops and threshold_40_80_mismatch). Every bench has rshunt (1 Tohm
from every node to ground, below any junction's leakage).

## Commands

- `make` builds what the benches need: the Icarus images of the logic and of the bench
  wrappers around it (build/*.vvp).
- `make layout` draws los_rect (build/gds/los_rect.gds, never committed); `make rules` checks
  LU.b and the wide-metal spacings on it with layout/check_rules.py; `make pex` extracts it
  (the sign-off tool's extractor) and merges its fingers (build/pex/los_rect.spice, the netlist
  that signoff/los.toml simulates); `make picture` remakes doc/los_rect_layout.png.
- `make test` is the test command (it is what .ci/run calls): the project's own tests (the
  bench and record scripts, the model's characterisation, the flow's readers and the rule
  check with pytest, the logic with Icarus), the rule check on
  los_rect, then `signoff run signoff/rect.toml` and `signoff run signoff/los.toml`, then the
  pending list.
- `make flow` runs los_cal through the kit's stock OpenROAD flow (flow/, results in
  build/flow).
- Records outside CI: `make crossings`, `make mismatch-corners`, `make phases`,
  `make thr-check` and `make sens200k` (results above, with their runs); `make records`
  (`records-codes`, `records-temp`, `records-cal`, `records-freq-spot`, `records-freq-model`)
  and `make plots` (the datasheet's records and plots; matplotlib goes into a venv under build/).

`signoff` is a tool this project needs (it is on this machine's image, not in this repository):
it runs the benches at the specification's corners and mismatch samples, checks the drawn core
(DRC, LVS, extraction) and holds each figure to the specification. Its last line is its
verdict; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on signoff/pending, which lists every row not met yet and every part not built yet, with its
reason.

## Pins

The pins and their conditions are in doc/datasheet.md; every bench drives the macro through
them.

## Block ports changed from the plan

- los_rect and los_filt have an EN input. The level-shift chains in los_rect and the filter's
  100 kohm loads are the only currents not mirrored from NB or PB, so EN switches them.
- los_filt has no VCM port: the output common mode is set inside the block by 100 kohm to each
  rail on each output (a 50 kohm Thevenin load at VDD/2), with no amplifier.
- los_comp has a HYON input: its own hysteresis must be off during the trim search (second
  review, case 2); los_analog drives it from HYST_EN.
- los_odac has no RN, RNR ports: the trim acts on the PMOS pair's references only (x * 0.4 uA
  into RPR against a fixed 12.8 uA into RP). Both pairs sum into the shared drains, so one side
  moves the null by the whole trim range; the NMOS side's references carry only the threshold
  and replica currents.
- los_tdac and los_odac take NB and PB by name (the plan's "bias").

## Repository

cells/ (one hand-written SPICE subcircuit a block; los_tdac.spice is typed out by
cells/los_tdac.py), model/ (the real-number model, its thr case, and the block decks and script
of its bench), flow/ (the stock OpenROAD flow's configuration and script), layout/ (the klayout.db script of los_rect, its picture, the own rule
check), rtl/ (SystemVerilog), benches/ (plain ngspice decks; benches/include/ the shared rig;
benches/post/ the measurement scripts; benches/rtl/ the Verilog bench wrappers; records.toml
the configuration of the records outside CI), signoff/ (configurations, the locked limits copied
unchanged, the pending list), tests/ (own tests; tests/cases/ inputs written here,
tests/faults/ planted faults), doc/ (datasheet, block and model reference, design review table,
failures log, records and plots).
