# Real-number model

model/los_model.sv is the chip-level view of the detector: a SystemVerilog model that runs in
Icarus with real-valued signals, written as the chain's equations, around the calibration logic
rtl/los_cal.sv, which it instantiates unchanged. The input is described by its envelope: the
sine's peak current and frequency (iin_peak_ua, iin_freq_mhz). The digital pins are those of
the macro (clk, en, thr[3:0], los, rdy), and the logic's outputs (cal, thr_en, hyst_en, trim)
and the comparator's output sig are brought out for observation.

## Equations

Every current is referred to the rectifier's output, the sum over both reference resistors
that the pairs compare, in uA.

| quantity | equation | parameters |
|---|---|---|
| rectified mean | M = gain x F(f) x mean over a period of (sqrt(i^2 + 4 Iq^2) - 2 Iq), i = A sin(wt) | gain, iq_ua, fgain_k at fpoint_mhz_k |
| input steering | M = 0 while CAL is high (the input goes to the dummy rectifier) | |
| threshold DAC | I_T = ithr_ua[code] while THR_EN is high, plus ihys_ua[code] while HYS = HYST_EN and not SIG | ithr_ua_0..15, ihys_ua_0..15 |
| trim DAC | (TRIM - 32) x lsb_ua, against the signal | lsb_ua |
| offset | offset_cal_ua while CAL is high, offset_run_ua otherwise (input-referred, at TRIM = 32) | offset_cal_ua, offset_run_ua |
| drive | x = M - I_T - (TRIM - 32) lsb_ua + offset | |
| filter | dx_f/dt = (x - x_f) / tau | tau_ns |
| ripple | r = (2/3) M / sqrt(1 + (4 pi f tau)^2), the second harmonic of the full-wave mean | |
| comparator | SIG rises when x_f + r exceeds the rising trip point, falls when x_f - r falls below the falling one; trip points with HYST_EN high (trip_on) or low (trip_off) | trip_on_rise_ua, trip_on_fall_ua, trip_off_rise_ua, trip_off_fall_ua |
| comparator delay | SIG follows its decision after delay_ns; EN low holds SIG low at once | delay_ns |

The class-AB law is the diodes' quiescent-current deficit ("Improved Class AB Full-Wave
Rectifier", section 2.2): with rest current Iq the pairs see sqrt(i^2 + 4 Iq^2) - 2 Iq of an
input i, whose mean falls short of (2/pi) A by about 2 Iq. F(f) is linear in log frequency
between the measured points and is 1 at 50 MHz, where the amplitude fit is taken. The filter
is integrated in 1 ns steps, exactly for a held input.

The model's own values are a tt parameter set. A file given with +los_params=FILE (lines of
`name value`) replaces any of them, and an unknown name stops the simulation.

## Parameters from the circuit

The command bench `model` (model/characterise.py) takes the parameters at the corner it is
given, from the corner's netlists as the sign-off tool writes them (the drawn rectifier core as
extracted, the other cells as schematics):

| block run | deck | parameters |
|---|---|---|
| trim sweeps 24 to 40 at DC, CAL high and low | model/chain.sp | offset_cal_ua, offset_run_ua (where the comparator's decision node o2 equals its mirror node d3), lsb_ua, the filter's gain in mV per uA |
| threshold DAC codes 0 to 31 (bit 4 is HYST_EN), 30 ns each, reference-resistor voltages over a ruler copy of R1 | model/chain.sp | ithr_ua, ihys_ua |
| a trim step of 4 codes, three 20 ns means 80 ns apart | model/chain.sp | tau_ns |
| 50 MHz amplitude stair 10 to 113 uA, mean of V(RP) - V(RN) over the ruler's R | model/chain.sp | gain, iq_ua (least squares) |
| 40 uA at 10, 200 and 500 MHz, each mean read 0.4 to 0.6 us into its run, once the booster's bias has settled | model/chain.sp | fgain |
| the comparator alone from the filter's Thevenin source: ramps with HYON high and low, 10 mV steps | model/comp.sp | trip points (divided by the filter's gain), delay_ns |

The bench then runs the model's thr case (model/thr_case.sv, the thr deck's timeline and
measurement) at every code and prints each code's assert error and the worst of them
(code_err_max_pct). It runs the thr deck at code 5 on the whole circuit, calibrated by the RTL
through d_cosim, in its own simulation, and prints the difference of the two assert levels
(thr_diff_pct). A failed simulation, a missing figure or a fit that cannot be made stops the
bench with a non-zero exit.

`python3 model/sweep.py CORNER=FILE ...` runs the thr case at codes 0, 5 and 15 over 10 to
500 MHz from a bench run's parameter files, for the datasheet's frequency curve.
