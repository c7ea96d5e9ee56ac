* ------------------------------------------------------------------------------
* extracted_unconnected.spice : hand-written, one gate node cut off from its port
* ------------------------------------------------------------------------------
.subckt lcosc_core tankp tankn vdd vss
X1 tankp__d1 tankn__g1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
X2 tankp__d2 tankn__g2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
Rw0 tankn tankn__g1 100
Rw1 tankn__g2 tankn__island 100
.ends lcosc_core
