# Sizing lcosc_core on SG13G2

This note sets out the first sizing of the SG13G2 core, made before any SG13G2
layout existed. The calibration on the extracted layout later re-sized it (MIMs
of 17.5 um, MT of 12 fingers at 0.35 um, I_ref 70 uA); the note *lcosc_core on
SG13G2: layout and sign-off*, sections 3 and 4, gives the sizes and figures of
the committed design.

## 1. The sizer on the second kit

`howlsize size --kit sg13g2` sizes the core with the same search, equations and
rules as on SKY130 (the note *Sizing lcosc_core on SKY130*, section 1); only the
kit file differs. `kits/sg13g2.toml` holds the lists below, the starting point
and the fixed enable devices, and `make signoff KIT=sg13g2` sizes again into
`build/sg13g2/design/` so that sign-off's rebuilt check holds
`designs/lcosc_sg13g2.toml` to the tool.

| size | list |
|---|---|
| Cfix, the side of each of the two MIMs | 8 to 30 um in 0.5 um steps |
| MN and MP: L | 0.13 and 0.18 um |
| MN, MP and MT: finger width | 2, 4 and 6 um (the tables' finger widths) |
| MN and MP: fingers of each instance | multiples of 4 |
| MT: L, shared with MD | 0.13, 0.18, 0.25 and 0.35 um |
| MT: fingers | multiples of 4 |
| MD: fingers and finger width | 2 or 4 fingers, a listed width up to MT's |
| I_ref | 20 to 400 uA in 1 uA steps |

The pass gate, hold-off device and enable inverter are one finger of 2 um at
0.13 um each. The search starts from the trial stack of the DC check with two
thirds of its pair and tail fingers (Cfix 22 um, 8 and 16 pair fingers of 4 um at
0.13 um, MT 16 fingers of 4 um at 0.25 um), which keeps it under the cap of 96
drawn fingers.

Cfix is read from the kit's capacitor library at its typical section: 1.5 fF/um2
of area and 0.04 fF/um of edge for each cap_cmim, so two 15 um MIMs give
0.680 pF. The equations hold no MIM corner, and the specification's ss_hot and
ff_cold corners take the wcs and bcs MIM (1.1 and 0.9 times the area term).

Two rules were added to the sizer for this kit, and both apply to SKY130 as well,
where they change nothing (the sizer wrote a byte-identical SKY130 design file).

- Every gate voltage of the DC stack, the NMOS pair's VGS, the PMOS pair's VSG and
  MD's and MT's VGS, must be at least 0.1 V (`[size] min_gate_v`). Below that the
  SG13G2 tables list gm that is not positive at -40 C (the note *gm/ID tables of
  SKY130 and SG13G2*). The least gate voltage of the sized core is 0.382 V, the
  NMOS pair's VGS at ff, 85 C.
- At 1.2 V the amplitude is bound by the supply as well as by the tail current.
  The equations take the lesser of the current limit, 4/pi I_tail R_p, and the
  voltage limit, the supply less MT's saturation voltage and both pair overdrives.
  The voltage limit falls as the current grows, so the amplitude no longer rises
  with I_ref everywhere, and the bisection for the least reference current could
  miss. The bisection now reads the amplitude's current limit alone, which does
  rise, and the full amplitude is judged with every other row at the current
  found, where the voltage limit is highest.

The design margins are SKY130's (start margin x 1.2, amplitude x 1.15, t90 / 2,
current / 1.2, leakage / 10), since no SG13G2 layout has been extracted to set
others. The extracted view carries SKY130's fitted 0.30 pF across the port as
the estimate of the layout's capacitance, and no gate resistance; both wait for
the SG13G2 layout. The extracted upper mode must lie between 2.5 and 4 GHz, as
on SKY130.

## 2. The sized core

The sizer's run on the tree of commit 0f5ed18 (`howlsize size --kit sg13g2 --out
build/sg13g2/design/lcosc_sg13g2.toml`, 483 designs judged in 4 passes, 9.5 s of
processor time on one core) gave the sizes below.

| device | fingers x W (um), L (um) |
|---|---|
| MN1, MN2 | 20 x 6, 0.18 |
| MP1, MP2 | 12 x 6, 0.18 |
| MT | 8 x 6, 0.18 |
| MD | 2 x 2, 0.18 |
| Cfix | two 15 x 15 um MIMs, 0.680 pF |
| I_ref | 111 uA, mirror ratio 12 |

The design draws 85 fingers with its six dummies. What bound each size, as the
sizer printed it (each neighbour judged at the same 111 uA), is listed below.

| size | value | one step down | one step up |
|---|---|---|---|
| Cfix side | 15.0 um | 14.5: f0 4.01 GHz at tt, over the band | 15.5: amplitude 0.680 V at tt |
| MN fingers | 20 | 16: f0 4.01 GHz at tt | 24: amplitude 0.680 V at tt |
| MP fingers | 12 | 8: f0 4.01 GHz at tt | 16: amplitude 0.681 V at tt |
| MT fingers | 8 | 4: start margin 2.01 at tt | 12: amplitude 0.686 V at ss_hot |
| MD fingers | 2 | end of its list | 4: start margin 1.82 at ss_hot |
| MN L | 0.18 um | 0.13: start margin 2.37 at ss, -40 C | end of its list |
| MP L | 0.18 um | 0.13: holds, at 1.532 mA | end of its list |
| MT and MD L | 0.18 um | 0.13: amplitude 0.680 V at ss_hot | 0.25: amplitude 0.677 V at ff, 85 C |
| MN finger width | 6 um | over the finger cap | end of its list |
| MP finger width | 6 um | 4: amplitude 0.682 V at ff, 85 C | end of its list |
| MT finger width | 6 um | 4: amplitude 0.637 V at ss_hot | end of its list |
| MD finger width | 2 um | end of its list | 4: start margin 1.67 at ss_hot |
| MN/MT trade | 20/8 | 16/16: f0 4.02 GHz at ss_hot | MT would have no fingers |
| MP/MT trade | 12/8 | 8/16: f0 4.01 GHz at ss_hot | MT would have no fingers |
| MN/MP trade | 20/12 | 16/16: holds, at 1.516 mA | 24/8: start margin 2.35 at ss_hot |

The amplitude binds the design: 0.693 V at ff, 85 C against 0.6 V x 1.15 =
0.69 V, and it sets I_ref, since the least current that meets it meets the other
rows too. The start margin is next (2.54 at ss_hot against 2.4), and the f0 band
holds Cfix and the pair from below. More Cfix, more pair fingers or a wider tail
lower R_p or raise the overdrives, so each loses amplitude at the same current.
The supply current, 1.50 mA at its worst, and t90, 12.4 ns, are far inside their
rows. MT is in triode at the DC point at tt, ss_hot, sf, fs and ss, -40 C, where
the pair's VGS and VSG leave it less than its saturation voltage. In oscillation
the swing lifts the tail node, and the equations read MT's knee current there, as
on SKY130. With MT's fingers halved, the extracted view's margin falls to 1.77 to
2.34 and its amplitude to 0.35 to 0.40 V at the specification's corners.

## 3. Netlists and the kick

The cell netlist writes each device as the kit's models read it. SG13G2's
sg13_lv_nmos, sg13_lv_pmos and cap_cmim read metres, so W and L carry the suffix
u, while SKY130's library sets `.option scale=1.0u` and takes bare micrometres;
the unit rule, the instance templates and the `.op` probe names are in each kit
file's `[netlist]`. Every rendered cell is read back and each device's W and L, in
metres, must equal the design file's, so an instance without its unit is refused.
The runs of the tool include the capacitor library, `cornerCAP.lib` at `cap_typ`,
beside the transistors' `cornerMOSlv.lib`, and copy the kit's `.spiceinit` (which
loads the PSP model through OSDI) into each run folder, with PDK=ihp-sg13g2 set.

The start-up kick is sized from `.noise` of the SG13G2 schematic at tt, as on
SKY130: `howlsize netlist --kit sg13g2` gives 1.657e-22 A^2/Hz at the upper mode,
4.373 GHz. The hand estimate 4kT (G_tank + (gm_n + gm_p)/2), with 2.06 mS from the
smallsignal bench and 9.48 and 5.47 mS from the opinfo bench at tt, gives
1.58e-22 A^2/Hz. The kick drawn with the fixed seed was held against the
`.noise` integral of the same tank by `kick.check`: its variance came out at
0.966 of the prediction, inside the 20% tolerance.

## 4. Predicted and simulated figures

Sign-off judges the SG13G2 rows on the schematic until the layout exists. The run
of `make signoff KIT=sg13g2` on the tree of commit 0f5ed18 (two cores), and the
same run in the clean-clone CI of commit e3880cc with equal figures, ended
SIGNOFF OPEN: every row met on the schematic at the five corners and over 30
mismatch samples at tt, and each row itself still open because the cell has no
layout. The table below sets the equations' schematic view beside that run's
figures, printed by `.venv/bin/python doc/design_equations_table.py --design
designs/lcosc_sg13g2.toml --view schematic
build/signoff/lcosc_sg13g2/spec/values.csv`.

| corner | Cs (pF) | start_margin (tool) | start_margin (sign-off) | startup_time (tool) | startup_time (sign-off) | tank_amplitude (tool) | tank_amplitude (sign-off) | core_current (tool) | core_current (sign-off) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.838 | 3.47 | 3.41 | 7.9 | 6.8 | 0.744 | 0.855 | 1.41 | 1.51 |
| tt | 6.206 | 3.48 | 3.42 | 7.9 | 6.7 | 0.744 | 0.856 | 1.41 | 1.51 |
| ss_hot | 5.838 | 2.96 | 2.81 | 9.3 | 8.8 | 0.730 | 0.828 | 1.40 | 1.45 |
| ss_hot | 6.206 | 2.97 | 2.82 | 9.3 | 8.8 | 0.730 | 0.830 | 1.40 | 1.45 |
| ff_cold | 5.838 | 4.10 | 4.18 | 6.9 | 5.6 | 0.763 | 0.877 | 1.42 | 1.56 |
| ff_cold | 6.206 | 4.11 | 4.19 | 6.8 | 5.5 | 0.763 | 0.879 | 1.42 | 1.56 |
| sf | 5.838 | 3.51 | 3.45 | 7.7 | 6.9 | 0.747 | 0.858 | 1.41 | 1.51 |
| sf | 6.206 | 3.52 | 3.46 | 7.7 | 6.9 | 0.747 | 0.860 | 1.41 | 1.51 |
| fs | 5.838 | 3.47 | 3.41 | 8.1 | 6.6 | 0.742 | 0.852 | 1.41 | 1.51 |
| fs | 6.206 | 3.48 | 3.42 | 8.1 | 6.6 | 0.742 | 0.853 | 1.41 | 1.51 |

The margin is predicted within -2% to +5.3% and the current 3% to 9% low. The
amplitude is predicted 12% to 13% low, in the same sense as on SKY130. The note
*Predictions of howlsize against ngspice* measures the causes on both kits, on
SG13G2 in section 5. The equations' own t90 holds the
bias delay, which the runs fold into their start level, so its agreement is not
judged (the same note, section 1). The schematic f0 is 4.27 to 4.48 GHz in the
smallsignal runs against 4.39 to 4.43 GHz predicted; the extracted view, with the
0.30 pF estimate, puts it at 3.92 to 3.96 GHz, inside the band.

The worst figures of the same run are listed below.

| row | limit | worst on the schematic | where | extracted view of the design file |
|---|---|---|---|---|
| start_margin | at least 2 | 2.81 | ss_hot, Cs = 5.838 pF | 2.54 |
| start_margin_mc | at least 2 | 3.29 | tt, Cs = 5.838 pF, sample 20 | 2.98 (tt, no mismatch) |
| startup_time | at most 100 ns | 8.8 ns | ss_hot, Cs = 6.206 pF | 11.5 ns |
| core_current | at most 4 mA | 1.56 mA | ff_cold, Cs = 5.838 pF | 1.42 mA |
| tank_amplitude | at least 0.6 V | 0.828 V | ss_hot, Cs = 5.838 pF | 0.695 V |
| tank_amplitude_mc | at least 0.6 V | 0.821 V | tt, Cs = 5.838 pF, sample 20 | 0.695 V (tt, no mismatch) |
| disabled_leakage | at most 1 uA | 5.2 nA | tt | 5.6 nA |

The crossings, ss at -40 C and ff at 85 C with typical and with crossed passives,
meet every row on the schematic too (the note *lcosc_core on SG13G2: runs at the
crossings*). The start-up and steady benches with KLU were held against the
default solver (the stage-time note, section 3.1).

The equations' DC stack was held against an ngspice `.op` of the cell netlist by
`tests/test_core_runs.py`, which requires MT's current within 5% and v(tail)
within 10 mV. Its figures are listed below.

| corner | MT current, equations | MT current, `.op` | v(tail), equations | v(tail), `.op` |
|---|---|---|---|---|
| sf | 1.2137 mA | 1.2125 mA | 0.1690 V | 0.1691 V |
| ss, -40 C | 0.8472 mA | 0.8476 mA | 0.0703 V | 0.0702 V |

## 5. What stays open

This note sized the core before SG13G2 had a layout. The layout, its sign-off and
the re-sizing with the extracted port capacitance and gate resistance are set out
in the note *lcosc_core on SG13G2: layout and sign-off*. The SG13G2 faults and
the comparison of predictions against ngspice now run in every sign-off and in
CI (the note *Predictions of howlsize against ngspice*). The design margins are
still SKY130's.
