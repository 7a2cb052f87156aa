* force: the calibration logic with a bench mux (kit sg13g2_mux2_1, select FORCE) on its
* outputs CAL, THR_EN, HYST_EN and TRIM[5:0]. FORCE = 0 (vforce = 0) passes the logic's
* outputs, as in the macro; FORCE = 1 lets the deck drive them from the sources vf*, for a
* code sweep after a calibration in the same run. Bench equipment, not part of the macro.
xlog VDD 0 CLK EN SIG lcal lthr lhys ltr0 ltr1 ltr2 ltr3 ltr4 ltr5 LOS RDY los_logic

* bench mux: FORCE = 0 passes the logic's outputs
vforce fs 0 0
xbforce FORCE fs VDD 0 sg13g2_buf_1
vfcal fcal 0 0
vfthr fthr 0 0
vfhys fhys 0 0
vftr0 ftr0 0 0
vftr1 ftr1 0 0
vftr2 ftr2 0 0
vftr3 ftr3 0 0
vftr4 ftr4 0 0
vftr5 ftr5 0 {vdd}
xmcal CAL lcal fcal FORCE VDD 0 sg13g2_mux2_1
xmthr THR_EN lthr fthr FORCE VDD 0 sg13g2_mux2_1
xmhys HYST_EN lhys fhys FORCE VDD 0 sg13g2_mux2_1
xmtr0 TRIM0 ltr0 ftr0 FORCE VDD 0 sg13g2_mux2_1
xmtr1 TRIM1 ltr1 ftr1 FORCE VDD 0 sg13g2_mux2_1
xmtr2 TRIM2 ltr2 ftr2 FORCE VDD 0 sg13g2_mux2_1
xmtr3 TRIM3 ltr3 ftr3 FORCE VDD 0 sg13g2_mux2_1
xmtr4 TRIM4 ltr4 ftr4 FORCE VDD 0 sg13g2_mux2_1
xmtr5 TRIM5 ltr5 ftr5 FORCE VDD 0 sg13g2_mux2_1

