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
corner.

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
| EN | input | enable; low resets the logic and turns the bias off | CMOS level |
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
| assert error, codes 0 / 5 / 15 | 10 % | -0.54 / +0.21 / -0.30 % | -1.31 / -0.89 / -1.26 % | +0.91 / +1.51 / +0.82 % | thr, extracted, sign-off run of commit 60efa56 |
| assert error, codes 5 and 15, 8 mismatch samples each | 10 % | -1.44 to +1.86 % (13 of 16 ran) | -1.91 to +0.84 % (15 of 16 ran) | -0.36 to +3.51 % | thr, extracted; tt: sign-off run of commit 60efa56; ss_cold, ff_hot: make mismatch-corners on commit 9a3e7df |
| hysteresis, codes 0 / 5 / 15 | 2 to 4 dB | 3.07 / 3.08 / 2.99 dB | 2.99 / 3.06 / 2.98 dB | 3.12 / 3.10 / 2.99 dB | thr, extracted, sign-off run of commit 60efa56 |
| model's assert error, worst of 16 codes | | +3.41 % (code 3) | -1.70 % | +3.65 % | model, model bench run of commit 5f28580 |
| model against transistors, assert level at code 5 | 5 % | +0.90 % | +0.01 % | +0.54 % | model bench run of commit 5f28580, extracted |

### Frequency response

The rectified mean at 500 MHz against 10 MHz (40 uA peak) is +0.63 dB at tt, -0.17 dB at
ss_cold and -0.76 dB at ff_hot (flat, extracted, sign-off run of commit 60efa56; limit 1.5 dB
at tt). A higher mean lowers the assert level by the same ratio, so at 500 MHz the threshold
lies about 7 % below its 10 MHz value at tt and up to 8 % above it at ff_hot.

### Response times

With a 10 MHz burst 6 dB above the code-5 threshold:

| figure | limit | tt | ss_cold | ff_hot | source and run |
|---|---|---|---|---|---|
| LOS falls after the burst's onset | 1 us | 0.193 us | 0.232 us | 0.182 us | top, extracted, sign-off run of commit 60efa56 |
| LOS rises after the burst's end | 2 us | 0.152 us | 0.176 us | 0.127 us | top, extracted, sign-off run of commit 60efa56 |

### Offset and calibration

| figure | limit | tt | ss_cold | ff_hot | source and run |
|---|---|---|---|---|---|
| offset after calibration | 2 uA | +0.18 uA | +0.008 uA | -0.0005 uA | offset, extracted, sign-off run of commit 60efa56 |
| offset after calibration, 8 mismatch samples | 2 uA | -0.01 to +0.32 uA | -0.12 to +0.07 uA | -0.30 to +0.08 uA (7 ran) | offset, extracted; tt: sign-off run of commit 60efa56; ss_cold, ff_hot: make mismatch-corners on commit 9a3e7df |
| offset before trim, 8 mismatch samples | trim range -12.8 to +12.4 uA | -3.97 to +2.72 uA | -3.94 to +2.03 uA | -4.33 to +2.88 uA (7 ran) | same runs |
| calibration code against the best code of a sweep | 1 LSB | 0 | +1 | 0 | cal, extracted, sign-off run of commit 60efa56 |
| calibration time | 200 cycles | 186 cycles | 186 cycles | 186 cycles | top, extracted, sign-off run of commit 60efa56 |
| trim step, input-referred | | 0.404 uA | | | model bench run of commit 5f28580 |

### Supply current

| figure | limit | tt | ss_cold | ff_hot | source and run |
|---|---|---|---|---|---|
| VDD current after calibration, no input | 1 mA at tt | 0.365 mA | 0.320 mA | 0.420 mA | top, extracted, sign-off run of commit 60efa56 |
| VDD current with EN low | | 0.92 uA | 0.36 uA | 5.09 uA | top, extracted, sign-off run of commit 60efa56 |

### Noise

ngspice has no periodic noise analysis, so the noise is an estimate from .noise at rest (no
input, THR_EN and HYST_EN low, trim code 32, tt): 539 uV rms across the filter's outputs over
1 kHz to 1 GHz (bench noise, `signoff sim benches/records.toml noise --corner tt` on commit
5f28580). With the filter's gain of 6.07 mV per uA of rectified mean (model bench run of commit
5f28580), that is 0.089 uA rms referred to the rectified mean, against the comparator's own
hysteresis of about +-0.9 uA and the code-0 threshold's mean of 8.8 uA. The estimate leaves out
the noise that the signal's large swing adds in the diodes.

### Area

| block | area | source |
|---|---|---|
| los_rect, drawn | 150,170 um2 (1.53 mm x 96 um) | layout/los_rect.py, sign-off run of commit 60efa56 |
| los_cal, placed and routed | 2,453 um2 of cells, 156 cells (25 flops), on a 131 x 131 um die | the stock OpenROAD flow (bench flow) on commit fdf03f6 |

The other analog blocks are not drawn yet.
