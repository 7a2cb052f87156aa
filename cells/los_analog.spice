* los_analog: the analog half of the LOS detector, the level above the six leaf cells.
* Decks include this file; the leaves (los_bias, los_rect, los_filt, los_comp, los_tdac,
* los_odac) are the cells that sign-off lists, each in its own file.
*
* Pins: IIN current input; IREF 10 uA reference (into the bias block's cascoded input diode);
* EN bias enable; CAL, THR_EN, HYST_EN, TRIM0..5 from the calibration logic; THR0..3 threshold
* code; SIG comparator out (1 = mean rectified input above threshold).
* Hysteresis: while SIG = 0 and HYST_EN = 1 the threshold DAC adds its hysteresis segment
* (HYS = HYST_EN and not SIG, two kit gates); the comparator's own small hysteresis is on only
* with HYST_EN, so the offset search runs with no hysteresis at all (review case 2).
* Wire loads: 5 fF on each net between blocks (the plan's estimate for an internal net); the
* 20 fF of IIN's route is in the benches, with the source. Nets inside the leaves carry their
* junction areas but no wire load until they are drawn.
.subckt los_analog VDD VSS IIN IREF EN CAL THR_EN HYST_EN THR0 THR1 THR2 THR3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SIG
xbias VDD VSS IREF EN NB PB los_bias
xrect VDD VSS IIN CAL RP RPR RN RNR OUTP OUTN NB PB los_rect
xfilt VDD VSS OUTP OUTN los_filt
xcomp VDD VSS OUTP OUTN EN HYST_EN SIG NB PB los_comp
xtdac VDD VSS THR0 THR1 THR2 THR3 THR_EN HYS RPR RNR NB PB los_tdac
xodac VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RP RPR PB los_odac
* HYS = HYST_EN & !SIG
xhinv sigb SIG VDD VSS sg13g2_inv_1
xhand HYS HYST_EN sigb VDD VSS sg13g2_and2_1
* estimated wire loads, 5 fF a net (metal over substrate)
cwrp RP VSS 5f
cwrpr RPR VSS 5f
cwrn RN VSS 5f
cwrnr RNR VSS 5f
cwop OUTP VSS 5f
cwon OUTN VSS 5f
cwnb NB VSS 5f
cwirf IREF VSS 5f
cwpb PB VSS 5f
cwhys HYS VSS 5f
cwsig SIG VSS 5f
cwsigb sigb VSS 5f
.ends los_analog
