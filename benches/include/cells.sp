* cells: the kit's models and standard cells and the macro's own cells, for runs by hand; the
* sign-off tool replaces each of these with the corner's models and the listed cells.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../cells/los_bias.spice
.include ../../cells/los_rect.spice
.include ../../cells/los_filt.spice
.include ../../cells/los_comp.spice
.include ../../cells/los_tdac.spice
.include ../../cells/los_odac.spice
.include ../../cells/los_analog.spice
.include los_logic.sp
