* ------------------------------------------------------------------- tank -----
* Lumped tank of the design file's [tank], a bench element and never in the cell
.subckt reference_tank tankp tankn vss
Ls    tankp  ind    {{ number(tank.inductor.ls_nh) }}n
Rs    ind    tankn  {{ number(tank.inductor.rs_ohm) }}

* substrate shunts
Coxp  tankp  subp   {{ number(tank.inductor.cox_pf) }}p
Rsubp subp   vss    {{ number(tank.inductor.rsub_ohm) }}
Csubp subp   vss    {{ number(tank.inductor.csub_ff) }}f
Coxn  tankn  subn   {{ number(tank.inductor.cox_pf) }}p
Rsubn subn   vss    {{ number(tank.inductor.rsub_ohm) }}
Csubn subn   vss    {{ number(tank.inductor.csub_ff) }}f

* sensor between its bond wires
Lwp   tankp  wirep  {{ number(tank.bondwire.lw_nh) }}n
Rwp   wirep  sensp  {{ number(tank.bondwire.rw_ohm) }}
Cs    sensp  sensn  {csens}
Rwn   sensn  wiren  {{ number(tank.bondwire.rw_ohm) }}
Lwn   wiren  tankn  {{ number(tank.bondwire.lw_nh) }}n
.ends reference_tank
