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

The rules are listed below, with the figure of each on the committed SKY130
design, from `make check-layout KIT=sky130` on the tree of commit ef905e0 with the
read-back mends of the next commit (the same build that `make signoff KIT=sky130`
signed off).

| item | rule | bound | SKY130 figure |
|---|---|---|---|
| rows | each row of gates in the GDS, bottom up, has as many gates as the record lists, all in nwell for a PMOS row and none for an NMOS row | exact | tail 15, nmos 34, pmos 44 |
| ring | the p+ ring is one closed loop of p+ tap with closed li and met1 loops over it, its met1 on vss, round every NMOS gate; the n+ ring likewise in nwell on vdd round every PMOS gate | closed, all gates inside | 49 NMOS and 44 PMOS gates inside |
| contacts | the longest stretch along each ring's centre line without a licon (tap to li), and without an mcon (li to met1) | 0.75 um (`kits/sky130.toml` `[layoutcheck]`) | p ring 0.525 and 0.385 um, n ring 0.535 and 0.465 um |
| centroid | the area-weighted centroids of the two sides of each matched group (MP1/MP2, MN1/MN2, MT/MD) | one grid step, 5 nm | 0.0 nm for all three |
| owners | the fingers the record gives each device share one gate net, and the two sides of a group sit on different ones | exact | all three groups |
| dummy | the finger on each side of a group's run is a dummy in the record, and its gate and both diffusions are on the row's rail | rail net | six dummies on vss or vdd |

The contact bound follows from the drawing. The rings carry their cuts at the
least pitch, 0.34 um, and the corners leave the longest stretches, 0.54 um at
most. Two neighbouring cuts missing leave 0.85 um and fail, as does one missing
next to a corner. One cut missing along a side leaves 0.51 um, shorter than the
intact corners, so no bound on the longest stretch can see it (section 3).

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
first run. Its figures are in the note *lcosc_core on SG13G2: layout and
sign-off*, section 1. The damage draw (section 3) has been run on SKY130 only.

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

`doc/layout_damage.py --seed N --count M` scores the check; it never gates. It
applies M damages drawn with the seed, each alone to its own copy of the built
GDS: a piece of 0.2 to 2 um cut across one ring layer (tap, li or met1), one gate
finger's poly moved by one grid step, one dummy's poly over the diffusion removed,
or one licon or mcon of a ring removed. It runs the check on each copy and prints
the survivors. The run below took 28 s of processor time on the committed design:
`.venv/bin/python doc/layout_damage.py --seed 2026 --count 200`.

| damage | drawn | caught | survived |
|---|---|---|---|
| ring piece | 45 | 45 | 0 |
| finger moved | 51 | 0 | 51 |
| dummy deleted | 60 | 60 | 0 |
| ring contact | 44 | 2 | 42 |
| all | 200 | 107 | 93 |

Every deleted dummy is caught by the row count, and every ring piece by the
closed-loop item. The survivors are listed misses in `signoff/pending`.

- A finger moved by 5 nm moves its device's centroid by 5 nm over its finger
  count, 2.5 nm at most (MD's two fingers), inside the one-step bound. Magic's
  full DRC, run once outside CI on each surviving copy, flags licon.11 (diffusion
  contact to gate) on 45 of the 51, since every paired finger sits at the least
  0.055 um from its contacts; sign-off's DRC would fail those. The other six, on
  single-finger devices and one dummy, are harmless.
- A single ring cut removed along a side survives (42 of 44); the two caught lay
  next to a corner. One missing cut of 256 to 320 changes the ring's resistance
  very little, but the check cannot see it.
