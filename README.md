# LOS detector, IHP SG13G2

A loss-of-signal detector hard macro for the receiver of an optical link, on the IHP SG13G2
kit (sg13_lv MOS, rppd resistors, cap_cmim capacitors), 1.08 to 1.32 V, -20 to 100 C. It
watches the receiver's signal current (10 to 500 MHz) and raises LOS when the signal's peak
falls below a programmed threshold (20 to 80 uA peak in 16 codes, 40 uA nominal), with 3 dB
of hysteresis. At enable, a calibration in SystemVerilog nulls the offset of the rectifier and
comparator by a binary search of a 6-bit trim DAC.

The technique is a floating-current-source (FCS) full-wave rectifier ("Minimum component high
frequency current mode rectifier", J. Fundam. Appl. Sci., 2017, sections 2 and 5): two MOS
diodes steer the half-waves of the input current into two grounded rppd resistors; an NMOS and
a PMOS differential pair, each with its own split, degenerated tail, compare them with matched
reference resistors that carry the threshold and trim currents, and sum into shared drains.
Each pair's gates are cap_cmim-coupled across an rppd level shift that carries a DC current,
so the rectified mean reaches the pairs and each pair sits at its own level.

## Block diagram

```
 IIN ─┬─TG─ X ─┬─ Dp (PMOS) ──► RP ─R1─► VSS          positive half-wave
      │        └─ Dn (NMOS) ◄── RN ◄─R2─ VDD          negative half-wave
      │        booster: AC-coupled inverter from X to both diode gates (crossing speed)
      └─TG─ XD  dummy rectifier (CAL = 1: the input is steered here; Dp, Dn stay at rest)
 RP  vs RPR (R1' + threshold, trim, replica Iq) ─► PMOS pair ┐ shared drains
 RNR vs RN  (R2' + threshold, replica Iq)       ─► NMOS pair ┘ OUTP / OUTN
 OUTP/OUTN ─► los_filt (100k/100k to the rails, 2 pF across: tau 200 ns) ─► los_comp ─► SIG
 los_tdac: threshold (base + 4 bits) and hysteresis segment (HYS = HYST_EN and not SIG)
 los_odac: 6-bit offset-binary trim, 0.4 uA a code    los_bias: IREF 10 uA ─► NB, PB rails
 los_cal (RTL): EN sync, settle, MSB-first search of TRIM with SIG, release, RDY, LOS = !(RDY & SIG)
```

| cell | file | what it is |
|---|---|---|
| los_bias | cells/los_bias.spice | IREF input (cascoded diode), NB and PB mirror rails, EN |
| los_rect | cells/los_rect.spice | input steering, class-AB diodes with replica and booster, R1 R1' R2 R2', level shifts, both pairs |
| los_filt | cells/los_filt.spice | output common mode and the 200 ns averaging filter |
| los_comp | cells/los_comp.spice | continuous-time comparator, hysteresis switched by HYON (off during calibration) |
| los_tdac | cells/los_tdac.spice | threshold DAC with the rectifier's own map, hysteresis segment |
| los_odac | cells/los_odac.spice | trim DAC |
| los_analog | cells/los_analog.spice | the level above the six leaves, with the hysteresis gate |
| los_cal | rtl/los_cal.sv | calibration and release logic (synthesisable SystemVerilog) |

## Results

RESULTS_TABLE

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
