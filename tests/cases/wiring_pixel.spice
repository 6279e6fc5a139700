* drawn pixel with a few wiring capacitors
.subckt pixel IN INJ HIT VFBK VDD VSS
X4 INJ IN cap_cmim l=1.8u w=1.8u
X90 IN out cap_cmim l=1.6u w=1.6u
Cw7 IN INJ 6.215e-16
Cw12 IN VSS 3.03407e-15
Cw14 IN out 0.36f
Cw15 xcsa_drain IN 9.5e-17
Cw20 out VSS 2.8e-15
Cw21 VFBK out 1.5f
Cw22 outp VSS 12f
Cw23 outn VSS 11f
Cw24 HIT VSS 1f
.ends pixel
.subckt csa IN OUT
C1 IN OUT 99f
.ends csa
