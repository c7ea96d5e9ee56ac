* ------------------------------------------------------------------------------
* extracted_unknown_element.spice : hand-written, holds an element the reader lacks
* ------------------------------------------------------------------------------
.subckt lcosc_core tankp tankn vdd vss
X1 tankp__d1 tankn__g1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
Rw0 tankn tankn__g1 100
Lw0 tankn tankn__g1 1n
.ends lcosc_core
