.subckt los_analog VDD VSS IIN IREF EN CAL THR_EN HYST_EN THR0 THR1 THR2 THR3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SIG
xbias VDD VSS IREF EN NB PB los_bias
xrect VDD VSS IIN CAL EN RP RPR RN RNR OUTP OUTN NB PB los_rect
xfilt VDD VSS EN OUTP OUTN los_filt
xcomp VDD VSS OUTP OUTN EN HYST_EN SIG NB PB los_comp
xtdac VDD VSS THR0 THR1 THR2 THR3 THR_EN HYS RPR RNR NB PB los_tdac
xodac VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RP RPR PB los_odac

* hysteresis gate, HYS = HYST_EN and not SIG
xhinv sigb SIG VDD VSS sg13g2_inv_1
xhand HYS HYST_EN sigb VDD VSS sg13g2_and2_1

* estimated wire loads, 5 fF a net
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
