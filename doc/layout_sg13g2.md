# lcosc_core on SG13G2: layout and sign-off

## 1. Floorplan

`make layout KIT=sg13g2` draws the SG13G2 core from `designs/lcosc_sg13g2.toml`
under `klayout -zz -r` with the floorplan and router that draw the SKY130 core.
What differs between the kits is the drawing of the devices and passives, chosen
by the kit file's `[layout] drawing`, and the layers, rules, routing layers and
layout-check stack, all in `kits/sg13g2.toml`:

- The transistors are the kit's SG13_dev PCells `nmos` and `pmos`, one PCell
  variant for each run of Activ, with `w` the total width shared among `ng`
  fingers. Each finger width is refused before the PCell is called unless it is a
  multiple of 10 nm, since the PCell draws a finger under 0.3 um off that grid
  without contacts and KLayout goes on; the Activ that the PCell drew is then held
  to the planned island. The gate straps, their Cont and Metal1 pads, and the
  source and drain strips are drawn by the tool.
- Each half of Cfix is the kit's `cmim` PCell: a Metal5 bottom plate, the MIM
  layer and a TopMetal1 top plate reached by Vmim. The top plates go out on
  TopMetal1 to the near tank bar; the bottom plates go over a bus to the far bar.
- The p+ ring to vss round the tail row and the NMOS pair and the n+ ring in its
  own NWell to vdd round the PMOS row are drawn as Activ with Cont under a Metal1
  loop, pSD on the p+ ring only. No ntap1 PCell is used, so the 1 um width that
  the kit's deck asks of an ntap1 (NBL.a) does not arise.
- The router runs on Metal2 (horizontal) and Metal3 (vertical) with Via2, as the
  kit file's `[route]` names them.

From the bottom up the cell holds the p ring with the tail row (MT, MD, the
enable devices and two dummies: 19 gates) and the NMOS pair row (MN1 and MN2 in
common centroid, 40 fingers and two dummies), the low MIM bus, the two 17.5 um
MIMs side by side, the high bus, and the n ring with the PMOS row (MP1 and MP2,
24 fingers, two dummies and the enable PMOS: 28 gates). The tank bars, 8 um of
Metal3, run up the left (tankp) and right (tankn) edges, and the routed nets
leave on the right. The built cell is 60.25 x 82.01 um (sign-off's area figure
4,941.1 um2), from `make layout KIT=sg13g2` on the tree of commit 58c4e65.

DRC: sign-off runs the kit's KLayout deck, with no error. The kit's maximal deck
(`rule_decks/sg13g2_maximal.drc`), which sign-off does not run, was run once by
hand on the same GDS, with one thread in deep mode, and reported no error
either. LVS: Magic extracts the flattened layout and netgen matches it to the
cell netlist with pins and sizes; the two cap_cmim match with the top plate
first. `make check-layout KIT=sg13g2` passes all 19 items: both rings closed on
their nets round all 61 NMOS and 28 PMOS gates (longest stretch without a Cont
0.395 and 0.370 um against the kit's 0.6 um), the three matched groups' centroids
0.0 nm apart, each device on one gate net, and six end dummies on their rails.
On SG13G2 the taps and the diffusion share the Activ layer, so the check cuts
the tap layer at the gates as it cuts the diffusion; before that mend every net
of the cell ran together through the channels.

## 2. The tank's wiring

The first SG13G2 cell drawn after re-sizing (section 3) had 4 um tank bars and a
4 um Metal4 bus under each MIM's bottom plate. It met every row, but its
extracted amplitude at ss_hot, Cs = 5.838 pF, was 0.609 V against the 0.6 V
limit, 19% below the schematic's 0.755 V, while the equations' extracted view
had put it at 0.704 V. The sign-off's steady deck at that corner was run again by
ngspice (one thread) with the extracted netlist changed:

| extracted netlist | amplitude, ss_hot, Cs = 5.838 pF | f0 |
|---|---|---|
| as extracted, 4 um bars, Metal4 buses | 0.609 V | 3.860 GHz |
| every resistor of tankp and tankn set to 0.1 mohm | 0.725 V | 3.849 GHz |
| every resistor of tail, of vdd or of vss set so | 0.610, 0.609, 0.611 V | |
| every parasitic capacitor taken out | 0.651 V | 3.977 GHz |
| TopMetal1 strap on the buses | 0.630 V | 3.854 GHz |
| TopMetal1 strap and 8 um bars (the committed cell) | 0.660 V | 3.848 GHz |
| the same with 4 um tank wires in the channels, in place of 2 um | 0.657 V | 3.827 GHz |

The loss is in the tank nets' resistance, and mostly in the path of the tank's
circulating current through Cfix. The lumped resistance from the port to each
MIM's bottom plate was 0.99 ohm and to its top plate 0.16 ohm, computed with
`gate.lumped` on the extracted networks. A resistance r in series with a
capacitor of reactance X acts as X^2/r across the port: each 0.462 pF MIM at
3.86 GHz has X = 89 ohm, so 1.16 ohm in series gives 6.9 kohm, and the pair 3.4
kohm, beside the tank's 410 ohm at that corner (G_tank 2.43 mS in the
smallsignal bench), a loss of about 11% of R_p, against 16% found by shorting
the tank nets. A strap of TopMetal1 (18 mohm/sq
in Magic's extraction against Metal4's 88) over each bus, joined to the bus at
both ends, took the bottom-plate path to 0.67 ohm, and 8 um tank bars took it to
0.45 ohm and the top-plate path to 0.09 ohm. Wider tank wires in the channels
lowered the lumped resistance of the pair's terminals on tankp and tankn from
0.88 and 0.93 ohm to 0.66 and 0.74 ohm but added more capacitance than they
saved, so they were not kept. The strap needs
1.10 um between bus and MIM (`mim_bus_gap`), so that its TopMetal1 keeps TM1.b
from the top plates' TopMetal1, which the PCell draws 0.56 um inside the MIM.

These runs were made on layouts built and extracted (`signoff extract`) in a
scratch copy of the tree with the kit rules changed, and the steady deck of the
sign-off run folder rerun with the netlist swapped; none of them is committed.
The equations' extracted view holds the port capacitance and the gate
resistance, but no resistance in the tank's wiring, so it still puts the
amplitude 6% above the extracted cell at ss_hot (section 4).

## 3. Calibration of the extracted view

The first cell drawn, from the design that the sizer had made with SKY130's
estimate of 0.30 pF across the port, extracted at 4.370 GHz at tt (Cs = 5.838 pF)
against the equations' 4.422 GHz on the schematic view: 0.028 pF across the port
(`Core.port_capacitance_for`). With so little, the extracted f0 of that design
lay above the plan's 4 GHz band at every corner, so the kit file took the
calibration (0.03 pF first) and `howlsize size --kit sg13g2` re-sized the core:
MIMs of 17.5 um in place of 15, MT of 12 fingers at L = 0.35 um in place of 8 at
0.18 um (MD at 0.35 um too), and I_ref 70 uA in place of 111 uA; the pairs are
unchanged. The committed cell (section 2) extracts at 3.976 GHz at tt, which
gives 0.035 pF; the kit file holds that figure, and the sizer makes the same
sizes with it. The equations' extracted view puts tt at 3.965 GHz against 3.976
extracted.

The pair's gate resistance is calibrated as on SKY130 (the note *Design
equations of lcosc_core*, section 3), as a factor on the W/(12 L) squares of a
finger contacted at both ends, by `python -m howlsize.gate
build/signoff/lcosc_sg13g2/netlists/lcosc_core.spice --kit sg13g2`. SG13G2's
Magic technology gives GatPoly no sheet resistance, so the squares are counted
at 7 ohm/sq, the typical sheet resistance of silicided GatPoly that the kit gives
for its rsil resistor (the kit's *XSCHEM primitives and test benches for IHP
Open PDK*, section *XSCHEM symbols*, and the typical section of its resistor
models).

| net | device | fingers | W x L (um) | extracted R_g | 7 ohm/sq x W/(12 L n) | factor |
|---|---|---|---|---|---|---|
| tankn | NMOS | 20 | 6 x 0.18 | 1.22 ohm | 0.97 ohm | 1.254 |
| tankp | NMOS | 20 | 6 x 0.18 | 1.23 ohm | 0.97 ohm | 1.267 |
| tankn | PMOS | 12 | 6 x 0.18 | 1.66 ohm | 1.62 ohm | 1.026 |
| tankp | PMOS | 12 | 6 x 0.18 | 1.61 ohm | 1.62 ohm | 0.993 |

The kit file holds the means, 1.261 for the NMOS and 1.010 for the PMOS pair,
beside SKY130's 3.665 and 3.68 at 48.2 ohm/sq; per square of a finger contacted
at both ends the SG13G2 pair's extracted gate costs 8.8 and 7.1 ohm, SKY130's
177 ohm. The extracted network holds the gate Conts (15 ohm each in Magic's
typical style) and the Metal1 pads, not the poly itself, which would add about
0.97 and 1.62 ohm a device; that gap is the kit's and is listed as a find.
The first cell gave 1.426 and 1.122; each change of the factors was followed
by a run of the sizer, which kept every size.

One-point check (`tests/test_gate.py`): the same network was written as an
ngspice deck, with 1/20 A fed into each of the 20 NMOS finger gates on tankp
and the port held at 0 V, and the power that the sources deliver read back from
`.op`. It gave 1.2319 W for 1 A, equal to the 1.2319 ohm of `gate.lumped` to
the printed digits; the test holds the two within 2%. The hand-written pair of
`tests/cases/extracted_pair.spice` gives the hand figures, 100 and 75 ohm,
through the same ngspice deck.

## 4. Sign-off

`make signoff KIT=sg13g2` on the tree of commit 58c4e65 (two cores of the
8-core machine) ended SIGNOFF PASS: lock, rebuilt, DRC, LVS, extraction and every
row of the specification at the five corners and over 30 mismatch samples at
tt; the LEF, the goals and the faults were not applicable, as no SG13G2 fault is
entered yet. The table sets each row's figure on the schematic beside the
extracted layout and the equations' extracted view. The schematic figures come
from a sign-off run of the same design in a copy of the tree with the cell's
`layout = ""`, where every row is judged on the schematic; the table was printed
by `.venv/bin/python doc/views_table.py designs/lcosc_sg13g2.toml
SCHEMATIC/values.csv build/signoff/lcosc_sg13g2/spec/values.csv`.

| corner | Cs (pF) | start_margin (schematic) | start_margin (extracted) | start_margin (tool) | startup_time (schematic) | startup_time (extracted) | startup_time (tool) | tank_amplitude (schematic) | tank_amplitude (extracted) | tank_amplitude (tool) | core_current (schematic) | core_current (extracted) | core_current (tool) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.838 | 3.02 | 2.85 | 3.00 | 9.2 | 9.8 | 10.8 | 0.790 | 0.703 | 0.698 | 1.46 | 1.38 | 1.36 |
| tt | 6.206 | 3.03 | 2.86 | 3.01 | 9.1 | 9.8 | 10.7 | 0.792 | 0.705 | 0.701 | 1.46 | 1.38 | 1.36 |
| ss_hot | 5.838 | 2.44 | 2.28 | 2.54 | 12.8 | 13.3 | 13.0 | 0.755 | 0.660 | 0.702 | 1.40 | 1.34 | 1.36 |
| ss_hot | 6.206 | 2.45 | 2.29 | 2.55 | 13.0 | 13.1 | 12.9 | 0.758 | 0.663 | 0.705 | 1.40 | 1.34 | 1.36 |
| ff_cold | 5.838 | 3.72 | 3.54 | 3.53 | 7.5 | 7.8 | 9.3 | 0.820 | 0.739 | 0.702 | 1.50 | 1.43 | 1.38 |
| ff_cold | 6.206 | 3.73 | 3.56 | 3.55 | 7.5 | 7.7 | 9.2 | 0.819 | 0.741 | 0.705 | 1.51 | 1.43 | 1.38 |
| sf | 5.838 | 3.05 | 2.88 | 3.03 | 9.3 | 10.0 | 10.6 | 0.796 | 0.708 | 0.698 | 1.46 | 1.39 | 1.36 |
| sf | 6.206 | 3.06 | 2.89 | 3.04 | 9.3 | 10.0 | 10.6 | 0.798 | 0.710 | 0.701 | 1.46 | 1.39 | 1.36 |
| fs | 5.838 | 3.01 | 2.84 | 3.00 | 8.9 | 9.5 | 10.9 | 0.784 | 0.699 | 0.697 | 1.45 | 1.39 | 1.36 |
| fs | 6.206 | 3.03 | 2.86 | 3.01 | 9.0 | 9.5 | 10.8 | 0.787 | 0.701 | 0.700 | 1.45 | 1.39 | 1.36 |

The worst figures of the same run are listed below.

| row | limit | worst on the schematic | worst extracted | where (extracted) |
|---|---|---|---|---|
| start_margin | at least 2 | 2.44 | 2.28 | ss_hot, Cs = 5.838 pF |
| start_margin_mc | at least 2 | 2.94 | 2.72 | tt, Cs = 5.838 pF, sample 12 |
| startup_time | at most 100 ns | 13.0 ns | 13.3 ns | ss_hot, Cs = 5.838 pF |
| core_current | at most 4 mA | 1.51 mA | 1.43 mA | ff_cold, Cs = 5.838 pF |
| tank_amplitude | at least 0.6 V | 0.755 V | 0.660 V | ss_hot, Cs = 5.838 pF |
| tank_amplitude_mc | at least 0.6 V | 0.767 V | 0.665 V | tt, Cs = 5.838 pF, sample 12 |
| disabled_leakage | at most 1 uA | 23.4 nA | 23.4 nA | tt |

The extracted cell loses 5% to 7% of the start margin and 10% to 13% of the
amplitude against the schematic, and draws 4% to 6% less current; the amplitude
binds, 10% above its limit at ss_hot. The equations' extracted view puts the
margin 0% to 11% above the extracted cell's (the most at ss_hot), the amplitude
-5% to +6% off, and the current -4% to +2% off. Its t90 holds the bias delay, which the runs fold into their start
level, so its agreement is not judged (the note *Predictions of howlsize against
ngspice*, section 1).

The extracted f0 of the smallsignal runs is 3.976 GHz at tt, 3.872 at ss_hot,
4.085 at ff_cold, 3.977 at sf and 3.975 at fs (Cs = 5.838 pF; about 12 MHz lower at
6.206 pF). The ff_cold figure lies above the plan's band of 2.5 to 4 GHz: the
sizer judges the band on the equations' extracted view, which takes the typical
MIM, while sign-off's ff_cold corner takes the bcs MIM, 10% less area
capacitance. The equations put ff_cold at 3.946 GHz. SKY130's signed-off cell
has the same miss (4.080 GHz at ff_cold). `tests/test_signed_off_band.py` holds
every signed-off f0 to the band; it fails on both kits, and stands as a listed
miss.

The re-sized core's start-up kick was sized again from `.noise` of the
schematic at tt, as `howlsize netlist --kit sg13g2` does: 1.700e-22 A^2/Hz at the
upper mode, 3.984 GHz, with 1.308 pF of the core across the port. The hand
estimate 4kT (G_tank + (gm_n + gm_p)/2), with 2.324 mS from the smallsignal bench
and 9.50 and 5.48 mS from the opinfo bench at tt (schematic runs of `signoff
sim`), gives 1.63e-22 A^2/Hz, 4% lower. The kick drawn with the fixed seed came
out at 0.991 of the `.noise` integral of the same tank in `kick.check`. The
crossings were run again on the extracted cell (the note *lcosc_core on SG13G2:
runs at the crossings*, section 4) and meet every row they measure.

## 5. What stays open

The own rules of the specification, LU.b and the wide-metal spaces, pass on the
built cell (the note *Layout checks of lcosc_core*, section 4), and the kit
deck's LU.b miss stands as a listed find. The band at the MIM corner and the
kit's missing GatPoly resistance (section 3) stay on the pending list. The six faults of the SG13G2 sign-off are set out
in the note *Layout checks of lcosc_core*, section 2, and the comparison of
predictions against ngspice in the note *Predictions of howlsize against
ngspice*, whose SG13G2 misses stand as listed rows. The design margins are still
SKY130's.
