* ------------------------------------------------------------------------------
* extracted_garbled_resistor.spice : hand-written, resistor value is not a number
* ------------------------------------------------------------------------------
.subckt lcosc_core tankp tankn vdd vss
X1 tankp__d1 tankn__g1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
Rw0 tankn tankn__g1 1OO
.ends lcosc_core
