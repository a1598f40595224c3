* a made-up extracted cell for the reduction tests
.subckt cell a b g vdd gnd
X0 a g mid gnd sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X1 mid g a gnd sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X2 gnd gnd gnd gnd npn13g2 nx=1
X3 vdd a b gnd npn13g2 nx=1
X4 a n1 gnd rppd l=10u w=0.5u b=0
X5 n1 b gnd rppd l=20u w=0.5u b=0
X6 b vdd gnd rppd l=2u w=2u b=0
X7 vdd b gnd rppd l=2u w=2u b=0
X8 gnd gnd gnd rppd l=2u w=2u b=0
X9 a b cap_cmim l=10u w=10u
Cw0 a gnd 2e-15
Cw1 a gnd 1e-15
Cw2 a b 5e-17
Cw3 a b 4e-17
Cw4 a f1 4e-15
Cw5 f1 b 4e-15
Cw6 n1 gnd 1e-15
Cw7 a b 2e-15
Rfloat0 f1 0 1e15
.ends cell
