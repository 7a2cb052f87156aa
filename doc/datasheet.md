# LOS detector macro: datasheet

The macro watches the signal current of an optical-link receiver and raises LOS when the
signal's peak falls below a programmed threshold. The threshold is set by a 4-bit code from 20
to 80 uA peak (40 uA at code 5), for signals from 10 to 500 MHz, with about 3 dB of hysteresis
between the assert and deassert levels. At enable, a calibration nulls the input-referred offset
of the rectifier and comparator with a 6-bit trim DAC, and RDY rises when it is done. The macro
runs from one supply of 1.08 to 1.32 V over -20 to 100 C on the IHP SG13G2 kit's sg13_lv
devices.

The input current is rectified by a floating-current-source full-wave rectifier ("Minimum
component high frequency current mode rectifier", J. Fundam. Appl. Sci., 2017, sections 2 and
5), averaged by a 200 ns filter and compared with the threshold DAC's current by a
continuous-time comparator. The calibration logic is synthesised SystemVerilog. doc/blocks.md
describes each block, doc/model.md the real-number model.

Every figure below names its source and its run. "Extracted" marks a figure from a simulation
of the drawn rectifier core as extracted (C only), with the other blocks as schematics.
"Model" marks the real-number model with the parameters that the model bench takes at that
corner. The sign-off run of commit 3a2eb56 and the records on that commit are of the core as it
is now. Records on commits before 32f62a7 are of the earlier core, before the booster's load
was made to follow its output and the CAL gate was resized (doc/failures.md, item 77), and are
marked "earlier core".

## Block diagram

```
 IIN ──► steering ──► FCS rectifier (los_rect) ──► filter (los_filt) ──► comparator (los_comp) ──► SIG
              ▲              ▲   ▲                   tau 200 ns              ▲ HYON
              │ CAL          │   └─ trim DAC (los_odac) ◄── TRIM[5:0]        │
              │              └───── threshold DAC (los_tdac) ◄── THR[3:0], THR_EN, HYS
              │
 EN, CLK ──► calibration logic (los_cal) ──► CAL, THR_EN, HYST_EN, TRIM ──► LOS, RDY
 IREF ──► bias (los_bias) ──► NB, PB to every block
```

HYS, the DAC's hysteresis segment, is on while HYST_EN is high and SIG is low, so the threshold
is higher while LOS is asserted than while the signal is present.

## Pins

| pin | direction | function | condition |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | |
| IIN | input, current | signal current | from a Norton source of at least 1 Mohm and 20 fF, no DC; 20 fF of route |
| IREF | input, current | bias reference, 10 uA | from at least 20 Mohm and 50 fF; the pin sits at 0.44 to 0.75 V |
| EN | input | enable; low resets the logic and turns the bias off | CMOS level; low while VDD ramps up and until it is within 1.08 to 1.32 V; the logic has no power-on reset, so only a rising EN starts a calibration |
| CLK | input | 20 MHz calibration clock; may stop after RDY | CMOS level |
| THR[3:0] | input | threshold code; the assert level is 20 + 4 x code uA peak | static in operation |
| LOS | output | 1 = loss of signal; 1 from EN low until RDY | up to one kit gate and 20 fF |
| RDY | output | 1 = calibration done | up to one kit gate and 20 fF |

## Operation

With EN low, the logic is held in reset (CAL = 1, THR_EN = HYST_EN = 0, TRIM = 32, RDY = 0,
LOS = 1), the bias rails are off and the macro draws only leakage. The reset is asynchronous,
so no clock is needed.

After EN rises, the logic synchronises it in two clock cycles and waits 40 cycles while the
bias, the rectifier and the filter settle. During calibration the input current is steered into
a dummy rectifier (CAL = 1), so a signal present at the pin does not disturb the search, and the
threshold DAC and both hysteresis paths are off. The logic then searches the trim code from its
MSB down, one bit in 16 to 24 settle cycles plus 3 cycles to sample SIG through its
synchroniser, so the code ends within one step of the offset's null. It then releases CAL,
THR_EN and HYST_EN together and raises RDY 10 cycles later. From EN rising to RDY rising takes
186 clock cycles (9.3 us at 20 MHz; 187 when EN meets the first flop's setup window).

After RDY the logic holds its state and LOS is the inverse of SIG through one gate, with no
clock in the path, so the clock may be stopped. LOS falls when the averaged rectified signal
exceeds the threshold plus the hysteresis segment, and rises when it falls below the threshold.
A change of THR[3:0] takes effect at once; a new calibration needs EN to be cycled.

## Electrical characteristics

### Threshold and hysteresis

Assert error is the assert level against 20 + 4 x code uA peak, at 50 MHz, after calibration by
the RTL.

| figure | limit | tt | ss_cold | ff_hot | source and run |
|---|---|---|---|---|---|
| assert error, codes 0 / 5 / 15 | 10 % | -0.06 / +0.67 / +0.06 % | -1.10 / -0.66 / -1.04 % | +1.49 / +2.03 / +1.24 % | thr, extracted, sign-off run of commit 3a2eb56 |
| assert error, codes 5 and 15, 8 mismatch samples each | 10 % | -1.27 to +3.27 % (15 of 16 ran; the stopped one +1.95 % with a 0.25 ns step) | -4.93 to +1.33 % (15 of 16 ran; earlier core) | -0.43 to +3.40 % (15 of 16 ran, the stopped one +1.55 % with a 0.25 ns step; earlier core) | thr, extracted; tt: sign-off run of commit 3a2eb56; ss_cold, ff_hot: make mismatch-corners on commit 3cd397e |
| hysteresis, codes 0 / 5 / 15 | 2 to 4 dB | 3.06 / 3.08 / 2.98 dB | 2.99 / 3.05 / 2.97 dB | 3.12 / 3.10 / 2.99 dB | thr, extracted, sign-off run of commit 3a2eb56 |
| model's assert error, worst of 16 codes | 10 % (project) | +3.83 % | +1.88 % | +4.19 % | model, sign-off run of commit 3a2eb56 |
| model against transistors, assert level at code 5 | 5 % | +0.83 % | +0.35 % | -0.02 % | model, sign-off run of commit 3a2eb56, extracted |

### Threshold against code

On transistors at tt, 50 MHz (make records-codes, commit bd2698b, earlier core, extracted; 16 of
16 runs ended):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| assert (uA) | 19.89 | 24.30 | 28.59 | 32.81 | 35.94 | 40.08 | 44.21 | 48.31 | 52.40 | 56.47 | 60.53 | 64.59 | 67.64 | 71.70 | 75.73 | 79.76 |
| deassert (uA) | 28.33 | 34.63 | 39.82 | 45.98 | 51.06 | 57.15 | 62.23 | 68.29 | 73.33 | 79.37 | 84.40 | 90.40 | 95.47 | 101.49 | 106.47 | 112.50 |
| error (%) | -0.54 | +1.25 | +2.11 | +2.54 | -0.16 | +0.21 | +0.48 | +0.64 | +0.76 | +0.84 | +0.89 | +0.92 | -0.54 | -0.42 | -0.35 | -0.30 |
| hysteresis (dB) | 3.07 | 3.08 | 2.88 | 2.93 | 3.05 | 3.08 | 2.97 | 3.01 | 2.92 | 2.96 | 2.89 | 2.92 | 2.99 | 3.02 | 2.96 | 2.99 |

The steps from code 3 to 4 and from 11 to 12 are about 3.1 uA rather than 4 uA, because the
DAC's bit 2 (15 fingers of its unit) is heavier than bits 0 and 1 together (12 fingers) by less
than the map asks for at those codes. The error stays inside 2.6 %.

![threshold against code](plot_threshold_code.png)

### Threshold against temperature

Code 5 at the tt process and 1.2 V (make records-temp, commit e270e59, earlier core, extracted;
4 of 4 ended):

| temperature | -20 C | 27 C | 60 C | 100 C |
|---|---|---|---|---|
| assert (uA) | 40.32 | 40.08 | 40.64 | 40.47 |
| deassert (uA) | 57.18 | 57.15 | 57.80 | 57.76 |
| error (%) | +0.79 | +0.21 | +1.60 | +1.18 |
| hysteresis (dB) | 3.04 | 3.08 | 3.06 | 3.09 |

![threshold against temperature](plot_threshold_temperature.png)

### Threshold against frequency

The rectified mean at 500 MHz against 10 MHz (40 uA peak, code 5, both DACs connected) is
+0.27 dB at tt, -0.35 dB at ss_cold and -0.24 dB at ff_hot on the whole circuit (flat,
extracted, sign-off run of commit 3a2eb56; limit 1.5 dB). The rectified mean is not
proportional to the peak, because of the class-AB deficit and the threshold DAC's map, so the
threshold's shift across the band is given by the assert level itself.

Assert error after calibration on transistors (thr, extracted; limit 10 %). At 500 MHz the
level is read on a ramp that starts 0.9 us after the input, once the rectified mean has
settled.

| corner | code 5, 10 MHz | code 5, 50 MHz | code 5, 500 MHz | code 15, 10 MHz | code 15, 50 MHz | code 15, 500 MHz |
|---|---|---|---|---|---|---|
| tt | +1.55 % | +0.67 % | -1.45 % | +0.13 % | +0.06 % | -1.86 % |
| ss_cold | +0.80 % | -0.66 % | +2.36 % | -0.80 % | -1.04 % | +1.84 % |
| ff_hot | +1.94 % | +2.03 % | +4.31 % | +0.51 % | +1.24 % | +1.56 % |
| ss, 1.08 V, 100 C | +1.20 % | +1.14 % | +8.10 % | -0.59 % | | +3.38 % |
| ff, 1.08 V, 100 C | +0.57 % | +1.38 % | +7.38 % | +0.31 % | | +3.01 % |
| ff, 1.08 V, -20 C | +2.21 % | +1.12 % | -1.17 % | | | |
| ss_cold with bcs passives | -1.23 % | -2.26 % | +2.94 % | | | |
| ff_hot with wcs passives | +2.44 % | +2.05 % | +1.23 % | | | |

At tt, ss_cold and ff_hot the code-5 figures and the 50 MHz figures are from the sign-off run of
commit 3a2eb56 (rows threshold_band and threshold_40_80). Code 15 at 10 and 500 MHz and the
crossings are from `make crossings` on commit 3a2eb56, which runs no blank cell. At 10 MHz thr
reads its ramps' lag from means over half an input period; over whole periods it read +1.81 % in
place of +1.55 % at tt, code 5 (signoff/pending, thr_low_frequency_means).

Code 5, assert error of the model (model/sweep.py, `make records-freq-model` on commit
3a2eb56, with the parameters that the model bench takes at each corner):

| frequency | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz | 500 MHz |
|---|---|---|---|---|---|---|
| model, tt | +4.13 % | +2.56 % | +1.51 % | +0.66 % | -0.01 % | -1.96 % |
| model, ss_cold | +1.88 % | +0.56 % | -0.32 % | -0.72 % | -1.02 % | +2.05 % |
| model, ff_hot | +5.09 % | +3.21 % | +2.01 % | +1.46 % | +1.06 % | +2.86 % |

At low frequency the filter passes more of the rectified signal's ripple, so the comparator
trips on the ripple's peaks and the assert level rises. The model takes its 200 and 500 MHz
points from the rectifier's mean 0.4 to 0.6 us into each run, once the booster's bias has
settled (doc/model.md). Against the transistors it reads 1.1 to 3.2 % higher at 10 MHz and
0.3 to 1.5 % lower at 500 MHz. The plot's points are from the earlier core: 20 and 100 MHz
from `make records-freq-spot` on commit 9259e7c, whose 10 MHz run stopped with 'timestep too
small' (doc/failures.md, item 31), and 50 MHz from records-codes on commit bd2698b.

![threshold against frequency](plot_threshold_frequency.png)

### Response times

With a 10 MHz burst 6 dB above the code-5 threshold:

| figure | limit | tt | ss_cold | ff_hot | source and run |
|---|---|---|---|---|---|
| LOS falls after the burst's onset | 1 us | 0.189 us | 0.230 us | 0.178 us | top, extracted, sign-off run of commit 3a2eb56 |
| LOS rises after the burst's end | 2 us | 0.148 us | 0.172 us | 0.124 us | top, extracted, sign-off run of commit 3a2eb56 |

### Offset and calibration

| figure | limit | tt | ss_cold | ff_hot | source and run |
|---|---|---|---|---|---|
| offset after calibration | 2 uA | +0.18 uA | +0.045 uA | -0.0004 uA | offset, extracted, sign-off run of commit 3a2eb56 |
| offset after calibration, 8 mismatch samples | 2 uA | -0.03 to +0.24 uA | +0.05 to +0.34 uA (earlier core) | -0.17 to +0.19 uA (earlier core) | offset, extracted; tt: sign-off run of commit 3a2eb56; ss_cold, ff_hot: make mismatch-corners on commit 3cd397e |
| offset before trim, 8 mismatch samples | trim range -12.8 to +12.4 uA | -5.00 to +6.02 uA | -4.53 to +2.16 uA (earlier core) | -4.90 to +3.60 uA (earlier core) | same runs |
| calibration code against the best code of a sweep | 1 LSB | 0 | 0 | 0 | cal, extracted, sign-off run of commit 3a2eb56 |
| calibration time | 200 cycles | 186 cycles | 186 cycles | 186 cycles | top, extracted, sign-off run of commit 3a2eb56 |
| trim step, input-referred | | 0.404 uA | | | model, sign-off run of commit 3a2eb56 |

Over 16 mismatch samples at tt (make records-cal, commit 02e982b, earlier core, extracted; 17 of
17 ended) the offset before trim spreads from -4.75 to +3.24 uA and the offset after calibration
from -0.008 to +0.322 uA. Over 8 samples of the cal bench the calibration ended on the sweep's
best code every time, in 186 cycles, on codes 22 to 38.

![offset before and after trim](plot_offset.png)

### Supply current

| figure | limit | tt | ss_cold | ff_hot | source and run |
|---|---|---|---|---|---|
| VDD current after calibration, no input | 1 mA at tt | 0.441 mA | 0.371 mA | 0.530 mA | top, extracted, sign-off run of commit 3a2eb56 |
| VDD current with EN low | | 0.74 uA | 0.35 uA | 5.60 uA | top, extracted, sign-off run of commit 3a2eb56 |

### Noise

ngspice has no periodic noise analysis, so the noise is an estimate from .noise at rest (no
input, THR_EN and HYST_EN low, trim code 32, tt): 539 uV rms across the filter's outputs over
1 kHz to 1 GHz (bench noise, `signoff sim benches/records.toml noise --corner tt` on commit
1ccb0ef, earlier core). With the filter's gain of 6.07 mV per uA of rectified mean (model,
sign-off run of commit 3a2eb56), that is 0.089 uA rms referred to the rectified mean, against
the comparator's own hysteresis of about +-0.9 uA and the code-0 threshold's mean of 8.8 uA. The
estimate leaves out the noise that the signal's large swing adds in the diodes.

### Area

| block | area | source |
|---|---|---|
| los_rect, drawn (folded in four bands) | 39,763 um2 (268.5 x 148.1 um) | layout/los_rect.py, `signoff run signoff/rect.toml` in the clean-clone .ci/run of commit 3a2eb56 |
| los_cal, placed and routed | 2,453 um2 of cells, 156 cells (25 flops), on a 131 x 131 um die | the stock OpenROAD flow (bench flow) on commit fdf03f6 |

The other analog blocks are not drawn yet.

![los_rect layout](los_rect_layout.png)

## Calibration logic

The calibration logic is verified inside the real-number model by a self-checking testbench in
Icarus (bench logic, tests/rtl/tb_los_logic.sv). Offsets from -14 to +14 uA, both ends of the
trim range and beyond them, end on the best code that the search can reach, in 186 clock
cycles. RDY follows the release of CAL, THR_EN and HYST_EN by 10 cycles. The comparator's own
hysteresis is off during calibration, because HYST_EN is low; with the HYON-high trip points
held during the search, a null near a code boundary ends 2 LSB away, which the bench checks is
seen. A 160 uA input present during calibration leaves the code unchanged. EN low in any state
returns every output to its reset value at once without a clock, and the next enable
calibrates correctly. After RDY the clock may be stopped and LOS still follows the input. From
power-up with every input unknown, no output bit is unknown once EN is low.

| figure | limit | value | source and run |
|---|---|---|---|
| failed checks | 0 | 0 | logic, sign-off run of commit 3a2eb56 |
| worst code error | 1 LSB | 0 | logic, sign-off run of commit 3a2eb56 |
| most cycles from EN to RDY | 200 | 186 | logic, sign-off run of commit 3a2eb56 |
| output bits unknown after reset | 0 | 0 | logic, sign-off run of commit 3a2eb56 |
| routing violations | 0 | 0 | flow, sign-off run of commit 3a2eb56 |
| worst setup slack, slow corner, 5 % derate | 0 | 38.61 ns | flow, sign-off run of commit 3a2eb56 |
| worst hold slack, fast corner, 5 % derate | 0 | 0.129 ns | flow, sign-off run of commit 3a2eb56 |

The logic is placed and routed by the kit's stock OpenROAD flow (flow/, `make flow`). The flow
repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, with a
5 % derate, early and late, on cells and nets. EN and SIG are asynchronous and are not timed,
because each enters through its own two-flop synchroniser; EN also clears the registers
directly, and SIG reaches LOS through one gate. The outputs are timed against a 10 ns output
delay. The registers hold after RDY through their enables (the platform does not use the kit's
clock gate), so the clock keeps running into them unless it is stopped outside.
