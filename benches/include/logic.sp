* logic: the calibration logic drives the analog half directly, as in the macro.
xlog VDD 0 CLK EN SIG CAL THR_EN HYST_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 LOS RDY los_logic
