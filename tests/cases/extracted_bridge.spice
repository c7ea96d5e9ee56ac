* ------------------------------------------------------------------------------
* extracted_bridge.spice : hand-written, two fingers joined by a bridging strap
* ------------------------------------------------------------------------------
.subckt lcosc_core tankp tankn vdd vss
X1 tankp__d1 tankn__g1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
X2 tankp__d2 tankn__g2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
Rw0 tankn tankn__g1 100
Rw1 tankn tankn__g2 300
Rw2 tankn__g1 tankn__g2 200
.ends lcosc_core
