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
doc/blocks.md is the reference manual of the blocks.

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

First cut, on the schematic: every leaf is its hand-written SPICE netlist; nothing is drawn or
extracted yet. The table is spec/table.md of the sign-off run `signoff run signoff/los.toml -j 8`
on commit 4ccf822 (the benches and cells of this commit are the same), as it printed it; its
verdict was SIGNOFF OPEN. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, worst-case
resistors and capacitors), ff_hot (ff, 1.32 V, 100 C, best case); mismatch: 8 fixed-seed
samples at tt. Every row marked missed or not measured is on signoff/pending with its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit at typical: calibrates, LOS low during a 10 MHz burst at twice the threshold, high before and after | at least 1 | 1 | pass | tt | 1 | 1 | met on the schematic |
| whole circuit at every corner: calibrates, LOS low during the burst, high before and after | at least 1 | 1 | pass | tt | 1 | 1 | met on the schematic |
| assert threshold against programmed, codes 5 (40 uA) and 15 (80 uA), 50 MHz, after calibration | at least -10, at most 10 | -7.1899 | % | ss_cold code=15 | -7.1899 | 1.7863 | met on the schematic |
| the same, in a fixed-seed mismatch run at typical | at least -10, at most 10 | 3.1246 | % | tt code=5 sample 5 | -1.9795 | 3.1246 | met on the schematic |
| assert threshold at code 0 (20 uA): reported | at least -10, at most 10 | -9.1057 | % | ss_cold code=0 | -9.1057 | -2.9337 | met on the schematic (stretch) |
| stretch: 5% threshold accuracy under mismatch, codes 5 and 15 | at least -5, at most 5 | 3.1246 | % | tt code=5 sample 5 | -1.9795 | 3.1246 | met on the schematic (stretch) |
| 20 log of deassert over assert current, codes 5 and 15 | at least 2, at most 4 | 3.2344 | dB | ff_hot code=5 | 2.814 | 3.2344 | met on the schematic |
| input-referred offset after calibration | at least -2, at most 2 | 0.43313 | uA | tt | -0.35764 | 0.43313 | met on the schematic |
| input-referred offset after calibration, fixed-seed mismatch run | at least -2, at most 2 | 0.3462 | uA | tt sample 7 | 0.076858 | 0.3462 | met on the schematic |
| input-referred offset before trim: reported, against the trim range | at least -12, at most 12 | 7.9222 | uA | tt sample 6 | -2.0538 | 7.9222 | met on the schematic (stretch) |
| averaged rectified output at 500 MHz against 10 MHz, 40 uA peak, extracted once drawn | at least -1.5, at most 1.5 | -0.30291 | dB | tt | -0.30291 | -0.30291 | met on the schematic |
| LOS falls within 1 us of burst onset | at most 1 | 0.18607 | us | tt | 0.088952 | 0.18607 | met on the schematic |
| LOS rises within 2 us of loss | at most 2 | 0.20153 | us | ss_cold | 0.081478 | 0.20153 | met on the schematic |
| trim code that the RTL calibration ends on, against the best code found by a sweep in the same run | at least -1, at most 1 | -1 | LSB | tt | -1 | 1 | met on the schematic |
| 20 MHz clock cycles from enable to calibration done, on transistors | at most 200 | 160.01 | cycles | ss_cold | 160 | 160.01 | met on the schematic |
| logic bench: worst code error over its offset cases | at least -1, at most 1 |  | LSB |  |  |  | not measured |
| logic bench: most cycles from enable to done | at most 200 |  | cycles |  |  |  | not measured |
| VDD current after calibration, no input, from a transient | at most 1 | 0.30167 | mA | tt | 0.30167 | 0.30167 | met on the schematic |
| real-number model's assert threshold against the transistors', code 5, same corner | at least -5, at most 5 |  | % |  |  |  | not measured |
| self-checking bench around the model: failed checks | at most 0 |  | count |  |  |  | not measured |
| Icarus reset test: output bits unknown after reset | at most 0 |  | count |  |  |  | not measured |
| stock OpenROAD flow: routing violations after detailed route | at most 0 |  | count |  |  |  | not measured |
| worst setup slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| design review F1: 10 MHz at twice the code-5 threshold held 20 us after deassert, SIG stays high (LOS low) | at least 1 | 1 | pass | tt | 1 | 1 | met on the schematic |
| design review F4: calibration with 160 uA at 50 MHz present ends within 1 LSB of the best code without it | at least -1, at most 1 | -1 | LSB | tt | -1 | -1 | met on the schematic |
| design review F5: least Vds - Vdsat over the rectifier's diodes, pairs and tails at rest | at least 50 | -100.04 | mV | ff_hot | -100.04 | 111.97 | missed on the schematic |
| design review F6: worst threshold-DAC current against its map in bias units (the budget's DAC-ratio share) | at most 1.5 | 1.5243 | % | ff_hot | 0.44684 | 1.5243 | missed on the schematic |
| second review, case 3: hysteresis at code 0 (20 uA), where a 41 % segment of the reduced current gave 1.9 dB | at least 2, at most 4 | 4.1539 | dB | ff_hot code=0 | 2.9412 | 4.1539 | missed on the schematic |
| second review, case 2: the comparator's own hysteresis with HYON = 0 (the whole calibration) | at most 1 | 0.22344 | mV | ss_cold | 0.21304 | 0.22344 | met on the schematic |
| the comparator's own hysteresis in operation, against ripple chatter | at least 8, at most 14 | 10.053 | mV | ff_hot | 10.053 | 11.814 | met on the schematic |

Notes on the figures (same run unless named):

- Calibration: the search keeps a trim bit while SIG = 1, so it ends up to 1 LSB (0.4 uA
  input-referred) to one side of the null: residual offset 0.43 uA at tt, final code 33 against
  a sweep best of 34 (doc/failures.md, item 29); 160 clock cycles at every corner.
- Threshold at tt: code 0 -4.08 % / 3.09 dB, code 5 -0.43 % / 3.00 dB, code 15 -0.29 % /
  2.89 dB (assert error / hysteresis, 50 MHz).
- Source resistance (design review F3): `make sens200k`, code 5 at tt with a 200 kohm source:
  assert -0.07 % against -0.44 % with 1 Mohm (commit c3c2e59, a recorded run, not a gate).
- Rectifier deficit (design review F2, bench flat): the mean rectified current over the ideal
  (2/pi) x peak at tt is 0.56 / 0.57 / 0.44 at code 0 (10 / 50 / 500 MHz), 0.74 / 0.75 / 0.71
  at code 5 and 0.86 / 0.87 / 0.90 at code 15. At 500 MHz it falls to 0.15 / 0.29 / 0.61
  (codes 0 / 5 / 15) at ss_cold, where flat's 500 MHz drop is -8.7 dB (the locked flatness row
  is set at tt only), and rises to 0.54 / 0.83 / 0.96 at ff_hot (+1.4 dB).
- Supply current 0.30 mA at tt after calibration, no input (limit 1 mA).

Time per bench at tt (design review F11: at most 4 min of CPU per deck), from the same run,
each run on one core with 8 runs sharing the 8 cores (ngspice's own analysis time; for the
block benches the run's wall time). cal, calsig, steady, flat, dac and comp shared the machine
with three more trial runs, so theirs read high:

| bench | top | thr (code 5) | offset | cal | calsig | steady | flat | dac | comp |
|---|---|---|---|---|---|---|---|---|---|
| s | 202 | 314 | 153 | 186 | 248 | 120 | 255 | 43 | 10 |

thr takes 5.2 minutes, over the 4 minutes that the review set; the calibration alone is 8 us of
its 15.5 us at a 0.5 ns step (a 1 ns step moved its figure by 0.29 %, doc/failures.md, item 31).
The whole sign-off run took 1884 s on 8 cores (1682 s for the rows, 201 s for the fault),
part of it shared with the trial runs; .ci/run prints the total of its own run.

Known bench problem: ngspice sometimes stops a whole-circuit deck with 'timestep too small'
where an output of the logic switches (the release, a LOS edge, a code step of the sweep), at
about one run in 45 of a sign-off run, and which run depends on the deck's exact timing
(doc/failures.md, items 32 to 35). The decks of this commit ran every run to the end; a change
to a whole-circuit deck needs a whole sign-off run before it is kept.

## Commands

- `make` builds what the benches need: the Icarus images of the logic (build/los_cal.vvp) and
  of the logic inside the bench's code sweeper (build/los_cal_sweep.vvp).
- `make test` is the test command (it is what .ci/run calls): the project's own tests (the
  bench scripts with pytest, the logic with Icarus), then `signoff run signoff/los.toml`,
  then the pending list.

`signoff` is a tool this project needs (it is on this machine's image, not in this repository):
it runs the benches at the specification's corners and mismatch samples and holds each figure
to the specification. Its last line is its verdict; only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on signoff/pending, which lists every row
not met yet and every part not built yet, with its reason.

## Pins and pin conditions

| pin | dir | condition (datasheet; every bench uses it) |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; benches feed VDD through 1 ohm |
| IIN | in, current | from a Norton source of >= 1 Mohm || 20 fF (a receiver mirror output), no DC; 20 fF of route |
| IREF | in, current | 10 uA from >= 20 Mohm || 50 fF; the pin sits at 0.44 to 0.75 V |
| EN | in | CMOS; low = reset, bias off |
| CLK | in | 20 MHz CMOS; stopped inside after RDY |
| THR[3:0] | in | threshold code: assert level 20 + 4 x code uA peak |
| LOS | out | 1 = loss of signal (1 until RDY); loads up to one kit gate and 20 fF |
| RDY | out | 1 = calibrated; same load |

## Block ports changed from the plan

- los_filt has no VCM port: the output common mode is set inside the block by 100 kohm to each
  rail on each output (a 50 kohm Thevenin load at VDD/2), with no amplifier, so there is no
  common-mode level to bring in or out (cells/los_filt.spice gives the window this holds).
- los_comp has a HYON input: its own hysteresis must be off during the trim search (second
  review, case 2); los_analog drives it from HYST_EN.
- los_odac has no RN, RNR ports: the trim acts on the PMOS pair's references only (x * 0.4 uA
  into RPR against a fixed 12.8 uA into RP). Both pairs sum into the shared drains, so one side
  moves the null by the whole trim range; the NMOS side's references carry only the threshold
  and replica currents.
- los_tdac and los_odac take NB and PB by name (the plan's "bias").

## Repository

cells/ (one hand-written SPICE subcircuit a block), rtl/ (SystemVerilog), benches/ (plain
ngspice decks; benches/include/ the shared rig; benches/post/ the one measurement script;
benches/rtl/ the Verilog bench wrapper that sweeps the trim code after a calibration),
signoff/ (configuration, the locked limits copied unchanged, the pending list), tests/ (own
tests; tests/cases/ inputs written here, tests/faults/ planted faults), doc/ (design review
table, failures log).
