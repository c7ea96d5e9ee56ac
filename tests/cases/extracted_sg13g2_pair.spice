* ------------------------------------------------------------------------------
* extracted_sg13g2_pair.spice : hand-written extracted SG13G2 pair, sizes in
* metres with scale suffixes as Magic writes them for that kit
* ------------------------------------------------------------------------------
.subckt lcosc_core tankp tankn en ibias vdd vss
X1 tankp__d1 tankn__g1 tail vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.18u pre_layout=0
X2 tankp__d2 tankn__g2 tail vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.18u pre_layout=0
X3 tankp__d3 tankn__h1 vdd vdd sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.18u pre_layout=0
X4 tankn__d5 tankp__g1 tail vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.18u pre_layout=0
X5 tankn__d6 tankp__h1 vdd vdd sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.18u pre_layout=0
X6 tankp__c1 tankn__c2 cap_cmim l=15u w=15u
Rw0 tankn tankn__g1 30
Rw1 tankn tankn__g2 30
Rw2 tankn tankn__h1 15
Rw3 tankp tankp__g1 20m
Rw4 tankp tankp__h1 1k
Cw0 tankn__g1 vss 1.5f
.ends lcosc_core
