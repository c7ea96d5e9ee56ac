* ------------------------------------------------------------------------------
* extracted_pair.spice : hand-written extracted pair with known gate networks
* ------------------------------------------------------------------------------
.subckt lcosc_core tankp tankn en ibias vdd vss
X1 tankp__d1 tankn__g1 tail vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=0.15
X2 tankp__d2 tankn__g2 tail vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=0.15
X3 tankp__d3 tankn__h1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.26 pd=9.28 as=1.26 ps=9.28 w=9 l=0.15
X4 tankp__d4 tankn__h2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.26 pd=9.28 as=1.26 ps=9.28 w=9 l=0.15
X5 tankn__d5 tankp__g1 tail vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=0.15
X6 tankn__d6 tankp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.26 pd=9.28 as=1.26 ps=9.28 w=9 l=0.15
X7 tankp__c1 tankn__c2 sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
Rw0 tankn tankn__mid 50
Rw1 tankn__mid tankn__g1 100
Rw2 tankn__mid tankn__g2 100
Rw3 tankn tankn__h1 100
Rw4 tankn tankn__h2 200
Rw5 tankp tankp__g1 40
Rw6 tankp__g1 tankp 40
Rw7 vdd vdd__a 3
Cw0 tankn__g1 vss 1.5e-15
.ends lcosc_core
