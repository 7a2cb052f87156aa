* los_filt: averaging filter and output common mode of the FCS rectifier.
* Each output has 100 kohm to VDD and 100 kohm to VSS: a 50 kohm Thevenin load at VDD/2, which
* sets the common mode inside the shared-drain window of both pairs with no amplifier (the
* PMOS/NMOS tail mismatch, under 1 uA once PB was cascoded, moves it under 25 mV), and 2 pF of
* cap_cmim across the pair gives the differential time constant tau = 2 x 50 kohm x 2 pF
* = 200 ns of the plan. rppd 0.5 um wide: 196 um for 100 kohm at 255 ohm/sq.
.subckt los_filt VDD VSS OUTP OUTN
xrpu VDD OUTP VSS rppd w=0.5u l=196u b=0
xrpd OUTP VSS VSS rppd w=0.5u l=196u b=0
xrnu VDD OUTN VSS rppd w=0.5u l=196u b=0
xrnd OUTN VSS VSS rppd w=0.5u l=196u b=0
* 2 pF: 1333 um2 of MIM
xcf OUTP OUTN cap_cmim w=36.5u l=36.5u
.ends los_filt
