# Layout checks of lcosc_core

## 1. The check

Sign-off judges DRC, LVS and extraction, but not whether the guard rings are
whole, the matched devices share their centroid or the rows end in dummies.
`howlsize check-layout --kit sky130` (`make check-layout KIT=sky130`) checks
those on the built GDS with KLayout's Python module. Every position and every net
comes from the GDS: gates are poly over diffusion, nets are extracted from the
conductors and their cuts and named by the labels on them. Which finger belongs
to which device is read from the record that the layout generator writes beside
the GDS (`lcosc_core.fingers.json`), row by row from the bottom up and left to
right; the record holds no position. The check prints one line per item and a
last line LAYOUT CHECK PASS or FAIL, and exits non-zero on any failure or on a GDS
or record it cannot read. In CI it runs on the built SKY130 layout before
sign-off.

The rules are listed below, with the figure of each on both built cells, from
`make check-layout KIT=sky130` and `make check-layout KIT=sg13g2` on the tree of
commit 755d2e4 with the mends of the next commit (the same cells that sign-off
judges).

| item | rule | bound | SKY130 figure | SG13G2 figure |
|---|---|---|---|---|
| rows | each row of gates in the GDS, bottom up, has as many gates as the record lists; every gate of a PMOS row lies wholly in nwell and every gate of an NMOS row wholly outside it | exact | tail 15, nmos 34, pmos 44 | tail 19, nmos 42, pmos 28 |
| ring | the p+ ring is one closed loop of p+ tap with closed loops of the ring metals over it, its first metal on vss, round every NMOS gate; the n+ ring likewise in nwell on vdd round every PMOS gate | closed, all gates inside | 49 NMOS and 44 PMOS gates inside | 61 NMOS and 28 PMOS gates inside |
| well | the least nwell enclosure of the n+ ring's tap as drawn, negative where the tap leaves nwell | 0.18 um (difftap.10), 0.24 um (NW.e) | 0.180 um | 0.310 um |
| contacts, side | the longest stretch between two cuts of one ring bar, for each ring cut (licon and mcon on SKY130, Cont on SG13G2) | one pitch of the cut in the kit's drawing rules: 0.34, 0.36 and 0.34 um | 0.170 and 0.190 um on both rings | 0.180 um on both rings |
| contacts, corner | the longest stretch between the end cuts of two bars at a ring corner | 0.63 and 0.67 um, 0.52 um (`[layoutcheck]` of each kit file) | p ring 0.525 and 0.385 um, n ring 0.535 and 0.465 um | p ring 0.395 um, n ring 0.370 um |
| centroid | the area-weighted centroids of the two sides of each matched group (MP1/MP2, MN1/MN2, MT/MD) | one grid step, 5 nm | 0.0 nm for all three | 0.0 nm for all three |
| owners | the fingers the record gives each device share one gate net, and the two sides of a group sit on different ones | exact | all three groups | all three groups |
| dummy | the finger on each side of a group's run is a dummy in the record, and its gate and both diffusions are on the row's rail | rail net | six dummies on vss or vdd | six dummies on vss or vdd |

The contact bounds follow from the drawing. Each bar of a ring carries one row of
cuts at the least space of the kit's drawing rules. An intact side leaves one
space, and one missing cut leaves two spaces and a cut (0.51 um for a licon,
0.55 um for an mcon, 0.52 um for a Cont), more than one pitch. The bottom and top
bars run the full width of the ring, and a cut in a corner square is counted with
the bar on whose centre line it sits. With no room left at the bar ends a corner
leaves 0.29 um without a licon, 0.31 um without an mcon and 0.18 um without a
Cont. Centring the two arrays on the 5 nm grid adds at most one pitch, so the
corner bound is that sum. The ring primitives of both kits, drawn at 3,000 sizes
from 15 to 40 um and at every size from 4.0 to 4.37 um, never exceed it. One cut
missing beside a corner adds a pitch and fails wherever the arrays leave any room
at that corner. Where they fill their bars exactly, it leaves exactly the bound
and passes. The built rings leave 0.07 um or more there, and the three generator
rings that leave none are kept as failing cases
(`howlsize:tests:layoutcheck/ring_corner_cut`).

The well item and the whole-gate rule of the rows item were added when two
damages passed the check on both kits: nwell pulled back over half the width of
the n+ ring's tap, which left the ring a closed loop of n+ tap in nwell, and
nwell notched under the lower half of the PMOS row, which left each gate touching
nwell and so counted as a PMOS gate. Each is a small case of
`tests/cases/layout_cases.py` on both kits (`well_pulled_back` and
`well_notched`), which fails the check while its clean twin passes.

The check found one fault in the layout on its first run: MD's 4 um fingers sat
on the tail row's bottom edge beside MT's 8 um fingers, so the two centroids lay
2000.0 nm apart across the row. A narrower island now sits on its row's centre
line. DRC, LVS and extraction still pass, the centroids coincide, and the listed
misses of `make compare KIT=sky130` moved by 0.1 percentage point at most (the
extracted t90 at tt from -40.5% to -40.6%). The
owners item was added after the damage draw's first reading of the code showed
that a finger wired as the other device would pass the centroid item.

The same check runs on the SG13G2 cell (`make check-layout KIT=sg13g2`), with
the kit's `[layoutcheck]` table giving the conductors: Cont lands on Metal1, the
ring is Activ under a Metal1 loop, and an n+ tap is Activ with no pSD. SG13G2
draws taps and diffusion on one layer, Activ, so the check cuts the tap layer at
the gates as it cuts the diffusion; without that cut every net of the cell ran
together through the channels, and all rings, owners and dummies failed on the
first run. Its figures are in the table above, and the damage draw (section 3)
runs on both kits.

## 2. Faults

Three planted faults patch the layout generator in a copy of the project, which
sign-off rebuilds with `make layout KIT=sky130` (or `KIT=sg13g2`). Each patch's
first lines say it is a deliberate test bug. The SKY130 faults are listed below.

| fault | patch | caught by |
|---|---|---|
| gate_open | the first tankn gate pad of the NMOS pair in each direction is left off the wiring, so two fingers of MN1 have an open gate | sign-off's lvs (8 nfet_01v8 in the layout against 7 merged in the schematic, and an unmatched gate net) |
| spacing_cut | the first met2 track of the nmos_high channel (tankp) is drawn 0.1 um from tankn, below the 0.14 um rule | sign-off's drc (m2.2 in KLayout's deck, met2.2 in Magic's) |
| guard_ring_removed | the p+ ring round the NMOS rows is left out, all but its met1 bars | `make check-layout KIT=sky130`, which prints "no closed loop of p+ tap" |

A first spacing cut in the middle channel walled in the router's vg pin, so the
build failed before any check could judge it. A crash is no catch, so the cut was
moved to the two tank tracks. `make signoff KIT=sky130` on two cores caught all
six faults of the SKY130 configuration (the two tail faults, the tank-loss fault
and the three above) and ended SIGNOFF PASS, with the fault stage at 59 s.

The SG13G2 configuration plants the same three kinds of damage in the kit's
drawing, as listed below. The open gate is the same patch, since the floorplan is
shared, and it opens two fingers of MN1 on SG13G2 too. The spacing cut is placed on
the same two tank tracks at 0.2 um, below the kit's Metal2 space of 0.21 um (M2.b)
and the 0.24 um that M2.e asks beside a line wider than 0.39 um. The clean cell's
least Metal2 space is the track space of 0.30 um, between those 2 um tracks.

| fault | patch | caught by |
|---|---|---|
| gate_open | `gate_open.patch`, as on SKY130 | sign-off's lvs (8 sg13_lv_nmos in the layout against 7 merged in the schematic, and an unmatched gate net) |
| spacing_cut | `sg13g2_spacing_cut.patch`, the tank tracks of the nmos_high channel 0.2 um apart | sign-off's drc (M2.b at 27.907, 28 um) |
| guard_ring_removed | `sg13g2_guard_ring_removed.patch`, the p+ ring round the NMOS rows left out, all but its Metal1 bars | `make check-layout KIT=sg13g2`, which prints "no closed loop of p+ tap" |

The kit's deck reported M2.b alone for the 0.2 um cut, although the two tracks run
side by side for 21.6 um. Its M2.e check separates Metal2 from its own wide part
under KLayout's default shielding, and the shared edges hide the neighbour. The
same separation run without shielding finds the pair at 0.2 um. The miss is listed
as `howlsize:finds:sg13g2/M2.e`. The figures of both kits' faults come from the
run named in the note *Predictions of howlsize against ngspice*, section 9.

## 3. Damage draw

`doc/layout_damage.py --kit KIT --seed N --count M` scores the check; it never
gates. It applies M damages drawn with the seed, each alone to its own copy of the
built GDS: a piece of 0.2 to 2 um cut across one ring layer, one gate finger's
poly moved by one grid step, one dummy's poly over the diffusion removed, one cut
of a ring removed, the nwell edge beside 0.2 to 2 um of the n+ ring moved to
somewhere between the middle of the tap and one grid step short of the rule, or
nwell removed below the middle of a PMOS gate over 0.2 to 2 um. It runs the check
on each copy and prints the survivors. The runs below, `.venv/bin/python
doc/layout_damage.py --kit sky130 --seed 2026 --count 200` and the same with
`--kit sg13g2`, took 44 s and 30 s of processor time on the cells of section 1.

| damage | SKY130 drawn | caught | survived | SG13G2 drawn | caught | survived |
|---|---|---|---|---|---|---|
| ring piece | 34 | 34 | 0 | 36 | 36 | 0 |
| finger moved | 33 | 0 | 33 | 32 | 0 | 32 |
| dummy deleted | 33 | 33 | 0 | 33 | 33 | 0 |
| ring contact | 33 | 33 | 0 | 42 | 42 | 0 |
| well pulled back | 32 | 32 | 0 | 30 | 30 | 0 |
| well notched | 35 | 35 | 0 | 27 | 27 | 0 |
| all | 200 | 167 | 33 | 200 | 168 | 32 |

A fresh seed, 4471, gave the same picture on both kits. Every damage but the
moved fingers was caught, and all of those (21 and 28) survived. Before the mends of
section 1, the check let through 30 of the 33 and 40 of the 42 ring cuts of the
seed 2026 draws above, 16 of 32 and 19 of 30 pulled-back wells (it caught only
those that cut into the tap), and every notched well.

The moved fingers are listed misses in `signoff/pending`, one row per kit. A
finger moved by 5 nm moves its device's centroid by 5 nm over its finger count,
2.5 nm at most (MD's two fingers), inside the one-step bound. Each surviving copy
was run once outside CI through the kit's DRC. On SKY130 Magic's full DRC flags
licon.11 (diffusion contact to gate) on 30 of the 33, since every paired finger
sits at the least 0.055 um from its contacts, and the other three (both end
dummies of the NMOS row and MN1's last finger) keep every contact 0.055 um or more
from its gate. On SG13G2 the kit's KLayout deck flags Cnt.f on all 32, since
every diffusion Cont of the cell sits at the least 0.11 um from its gate.
Sign-off's DRC would fail those. Magic in `-dnull` mode needs the cell expanded
and the box set to its bounding box before `drc check`, or it checks nothing.

## 4. Own rules on SG13G2

`howlsize check-rules --kit sg13g2` (`make check-rules KIT=sg13g2`) measures two
of the kit's rules on the flattened GDS with KLayout's Python module, apart from
the kit's deck. The rule values and layers come from the kit file's `[rulecheck]`
table, and `tests/test_check_rules.py` holds them to the deck's default values
and layer definitions. SKY130 has no such table, and the command refuses it. The
command prints one line per rule with its worst figure and place, then RULES PASS
or RULES FAIL, and exits non-zero on a failure or on a GDS it cannot read. In CI
it runs on the built SG13G2 cell before sign-off.

LU.b asks that every part of an N+ area in PWell lies within 20 um of a substrate
tie. The N+ area and the ties are derived as the deck derives them. PWell is what
lies outside NWell, PWell:block and the outline of DigiSub, N+Activ is Activ less
pSD and nSD:block, and a tie is Activ under pSD in PWell. Every point of the N+
area is judged, not whole shapes. The ties are grown by a radius, each edge swept
with a 512-corner disc drawn inside the circle, and the radius is bisected to
1 nm until no N+ area is left outside. For the wide-metal spaces (M1.e to M5.e,
M1.f to M5.f and TM2.bR), the wide part of a metal is the metal opened by half
the rule's width. Each of its edges that is an edge of the metal is measured
against every facing metal edge with no shielding, and a pair is judged where its
facing length exceeds the rule's run.

The figures of the built cell are listed below. They come from `make check-rules
KIT=sg13g2` on the tree of commit 755d2e4 with this change, which took 1.1 s of
processor time.

| rule | bound | SG13G2 figure |
|---|---|---|
| LU.b, the farthest point of the N+ area in PWell from a tie | at most 20 um | 11.900 um at (27.900, 18.850) |
| M1.e, Metal1 beside a line wider than 0.3 um over more than 1 um | at least 0.22 um | none under 0.44 um |
| M2.e, Metal2 beside a line wider than 0.39 um over more than 1 um | at least 0.24 um | 0.300 um at (26.320, 63.900) |
| M3.e, the same on Metal3 | at least 0.24 um | 0.250 um at (54.625, 7.025) |
| M4.e and M5.e, the same on Metal4 and Metal5 | at least 0.24 um | none under 0.48 um |
| M1.f to M4.f, beside a line wider than 10 um over more than 10 um | at least 0.6 um | no line wider than 10 um |
| M5.f, the same on Metal5 | at least 0.6 um | 0.800 um at (8.400, 45.100) |
| TM2.bR, TopMetal2 beside a line wider than 5 um over more than 50 um | at least 5 um | no TopMetal2 |

The planted cases below are typed out by `tests/cases/rules_cases.py` on the
5 nm grid and judged by `tests/test_check_rules.py`. The kit's deck was run once
on each case outside CI, with sign-off's front, back and extra command lines and
one thread, and it reported no rule other than those listed.

| case | drawn | own check | kit's deck |
|---|---|---|---|
| lub_19p9 | N+ 18.9 to 19.9 um from the tie | PASS, 19.900 um | none |
| lub_20p1 | N+ 19.1 to 20.1 um from the tie | FAIL, 20.100 um | none (missed) |
| lub_bar | an N+ bar 5 to 25 um from the tie | FAIL, 25.000 um | none (missed) |
| lub_island | N+ 20.5 to 21.5 um from the tie | FAIL, 21.500 um | LU.b, 1 |
| lub_corner | a 1 x 3 um tie, N+ from (5, 7) to (17, 12) | PASS, 18.358 um | none |
| lub_off_corner | a 0.5 um island 20.80 to 21.46 um off a tie's corner, at 22.5 degrees | FAIL, 21.458 um | none (missed) |
| m1e_0p21, m1e_0p22 | a 0.35 um Metal1 line, a 0.16 um neighbour, 1.1 um run | FAIL 0.210 um, PASS 0.220 um | M1.e 1, none |
| m2e_0p23, m2e_0p24 | a 0.40 um Metal2 line, a 0.2 um neighbour, 1.1 um run | FAIL 0.230 um, PASS 0.240 um | M2.e 1, none |
| m2e_run_0p9 | 0.23 um over a 0.9 um run | PASS, not judged | none |
| m2e_tracks | two 2 um Metal2 tracks 0.22 um apart over 21.6 um | FAIL, 0.220 um | none (missed) |
| m3f_0p59, m3f_0p60 | a 10.5 um Metal3 line, a 0.3 um neighbour, 10.5 um run | FAIL 0.590 um, PASS 0.600 um | M3.f 1, none |
| tm2br_4p9, tm2br_5p0 | a 5.5 um TopMetal2 line, a 2 um neighbour, 51 um run | FAIL 4.900 um, PASS 5.000 um | TM2.bR 1, none |

The deck missed four cases. The miss on m2e_tracks is the one listed as
`howlsize:finds:sg13g2/M2.e`. The deck's LU.b keeps only N+ shapes that do not
touch the ties' halo, so it passed lub_20p1 and lub_bar. Its halo is grown in
forty octagon steps of 0.5 um, whose corners reach 21.6 um from a tie's corner,
so it also passed lub_off_corner. Both are listed as
`howlsize:finds:sg13g2/LU.b`. On a copy with the SG13G2 spacing_cut fault, the
own check fails M2.e at 0.200 um at (27.907, 28.000), where the deck reported
M2.b alone.
