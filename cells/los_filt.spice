.subckt los_filt VDD VSS OUTP OUTN

* loads, 100k to each rail
xrpu VDD OUTP VSS rppd w=0.5u l=196u b=0   $ 255 ohm/sq; 50k at VDD/2 a side
xrpd OUTP VSS VSS rppd w=0.5u l=196u b=0
xrnu VDD OUTN VSS rppd w=0.5u l=196u b=0
xrnd OUTN VSS VSS rppd w=0.5u l=196u b=0

* averaging cap
xcf OUTP OUTN cap_cmim w=36.5u l=36.5u     $ 2 pF: tau = 2 x 50k x 2p = 200 ns

.ends los_filt
