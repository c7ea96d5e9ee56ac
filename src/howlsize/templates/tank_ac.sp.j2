reference tank alone, differential admittance around its modes
* ------------------------------------------------------------------------------
* tank_ac.sp : admittance of the passive tank between tankp and tankn
* ------------------------------------------------------------------------------

.param csens={{ csens }}

* ------------------------------------------------------------- tank alone -----
* Rtie only gives the floating tank a DC path. Its 1 nS is far below G_tank.
Xtank  tankp tankn 0 reference_tank
Cpar   tankp tankn {{ parallel }}
Iac    tankn tankp dc 0 ac 1
Rtie   tankp 0 1g

{% include "reference_tank.sp.j2" %}
* --------------------------------------------------------------- analysis -----
.control
set wr_singlescale
set wr_vecnames

* the roots of two runs 1 fF apart differ in the sixth digit
set numdgt=15
{% for window in windows %}
ac lin {{ window.points }} {{ window.start }} {{ window.stop }}
let y = 1 / (v(tankp) - v(tankn))
wrdata {{ window.name }}.dat y
{% endfor %}
.endc

.end
