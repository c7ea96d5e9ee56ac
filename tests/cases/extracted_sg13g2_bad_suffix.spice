* ------------------------------------------------------------------------------
* extracted_sg13g2_bad_suffix.spice : hand-written, a width with a suffix SPICE lacks
* ------------------------------------------------------------------------------
.subckt lcosc_core tankp tankn vdd vss
X1 tankp__d1 tankn__g1 tail vss sg13_lv_nmos w=6x l=0.18u
Rw0 tankn tankn__g1 30
.ends lcosc_core
