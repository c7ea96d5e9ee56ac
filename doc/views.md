# Hand-over views of lcosc_core

## 1. LEF

`make layout KIT=...` writes the LEF of each kit's cell (`src/howlsize/layout/lef.py`)
from the flattened GDS into `build/KIT/lef/lcosc_core.lef`, beside the GDS and
its record. The committed view `views/KIT/lcosc_core.lef` is held to it by a
`[[rebuilt]]` entry, and the `[[cell]]` of each sign-off configuration names it,
so sign-off's lef check judges its size, pins and cover. The SIZE is the cell's
boundary, each PIN is the metal under its port's label, and all other metal is
an obstruction, on the LEF layer names of the kit's tech LEF (li1 and met1 to met5
on SKY130, Metal1 to Metal5, TopMetal1 and TopMetal2 on SG13G2), stated in each
kit file's `[lef]` table. The figures of each kit are listed below.

| kit | SIZE (um) | ORIGIN | OBS layers |
|---|---|---|---|
| SKY130 | 45.750 x 83.645 | 0 0.195 | li1, met1 to met4 |
| SG13G2 | 60.250 x 82.010 | 0 0.300 | Metal1 to Metal5, TopMetal1 |

Every pin meets a side of the cell on its own metal, so the tile of the next
release reaches it from outside. The pins are listed below, with their extent in
the cell's coordinates in um.

| pin | direction | use | SKY130 | SG13G2 | side |
|---|---|---|---|---|---|
| tankp | INOUT | ANALOG | met3 (0, 15.75; 4, 83.45) | Metal3 (0, 13.5; 8, 81.71) | left and top |
| tankn | INOUT | ANALOG | met3 (36.8, 15.75; 40.8, 83.45) | Metal3 (47.8, 13.5; 55.8, 81.71) | top |
| en | INPUT | SIGNAL | met3 (42.55, -0.195; 43.35, 60.45) | Metal3 (57.35, -0.3; 58.15, 60.9) | bottom |
| ibias | INPUT | ANALOG | met3 (40.95, 2.15; 42.15, 83.45) | Metal3 (55.8, 2.1; 57.1, 81.71) | top |
| vdd | INOUT | POWER | met1 ring (8.615, 58.79; 32.185, 83.45) | Metal1 ring (17.9, 59.21; 37.9, 81.71) | top |
| vss | INOUT | GROUND | met1 ring (10.045, -0.195; 30.755, 35.8) | Metal1 ring (13.93, -0.3; 41.87, 31.3) | bottom |

Four pins were moved for this. tankn's spine, and en's and ibias's verticals,
ended inside the cell, so the generator now runs the tank spines, en and ibias
out to the outline on met3 (Metal3), the two spines as a mirrored pair to the top
side, and grows SG13G2's Metal1 supply bars by 50 to 60 nm to the outline, which
nwell and pSD set. The labels stay where they were, and the outline did not
change. A pin on the top metal over the tank bars was tried first and dropped,
since its via stack in series with the tank cost 3.0% of the extracted amplitude
on SKY130 (0.8995 to 0.8727 V) and 1.7% on SG13G2 (0.6602 to 0.6489 V). The runs
to the side add 2.1 fF (SKY130) and 2.5 fF (SG13G2) of wiring and move the
extracted figures as listed below.

| figure | SKY130 before | SKY130 after | SG13G2 before | SG13G2 after |
|---|---|---|---|---|
| start_margin | 2.8976 | 2.8969 | 2.2773 | 2.2789 |
| tank_amplitude (V) | 0.8995 | 0.8981 | 0.6602 | 0.6588 |
| core_current (mA) | 2.164 | 2.159 | 1.430 | 1.423 |
| startup_time (ns) | 9.391 | 9.391 | 13.339 | 13.210 |

The comparison's listed misses stayed the same rows; the extracted errors moved by
up to 0.8 percentage points, and `signoff/pending` carries the new figures. The
tables of the note *Predictions of howlsize against ngspice* are those of the runs
it names, before this change.

`tests/test_lef.py` holds the writer: a port without a label fails naming it, a
label on no metal fails, a missing or garbled GDS fails, two labels of one net on
two metals give both shapes, a pin one grid step off a side fails, and the SIZE
and ORIGIN of each built cell equal the boundary's bounding box read by KLayout's
`bbox_per_layer`, to the database unit. The figures come from `make layout`, `make
signoff` and `make compare` of each kit on the tree of commit 47a32fe with this
change; sign-off's lef check passed its three items on both kits.

## 2. Symbol

The xschem symbol `views/lcosc_core.sym` is drawn by `howlsize views` from a
template with its pins in the order of the cell's `.subckt` line. One symbol
serves both kits, whose cells have the same ports. It netlists as a subcircuit
call with `spice_primitive` set, so xschem writes no `.subckt` of its own and the
schematic that places it includes the kit's cell netlist. The pins are listed
below.

| order | pin | direction | place |
|---|---|---|---|
| 1 | tankp | inout | right, upper |
| 2 | tankn | inout | right, lower |
| 3 | en | in | left, upper |
| 4 | ibias | in | left, lower |
| 5 | vdd | inout | top |
| 6 | vss | inout | bottom |

`views/tb_lcosc_core.sch`, drawn by the same command, places the symbol with the
reference tank at Cs = 6.206 pF, the 1.8 V supply, the 303 uA reference current,
en tied to the supply and the steady bench's kick, every value from
`designs/lcosc_sky130.toml` through the data of the steady bench. vss is tied to
ground by a 0 V source, so each port keeps a net of its own name.

## 3. The symbol's check

`make check-symbol`, in CI after the SKY130 sign-off, holds the symbol's pins to
the `.subckt` line of `build/sky130/netlist/lcosc_core.spice`, netlists the
testbench with xschem in batch (`xschem -n -s -q -x -r --rcfile views/xschemrc
--netlist_path build/sky130/symbol views/tb_lcosc_core.sch`), holds the instance
line `Xdut tankp tankn en ibias vdd vss lcosc_core` to the ports, compares the
netlist with the steady bench element by element, and runs both decks in ngspice
on one thread at tt. The amplitude and the supply current must agree within 1%.
The figures are listed below.

| figure | testbench | steady bench | apart |
|---|---|---|---|
| vdiff_pk_v | 1.38734 V | 1.38734 V | 0.000% |
| idd_ma | 2.49938 mA | 2.49938 mA | 0.000% |

`signoff sim signoff/lcosc_sky130.toml steady --corner tt --schematic --samples 0`
gave the same 1.3873 V and 2.4994 mA at Cs = 6.206 pF on the tree of commit
ab2767c. The check took 0.07 s of processor time in xschem and about 6.5 s in ngspice for each deck.
`tests/test_symbol.py` fails a symbol with two pins swapped, a missing or garbled
symbol, a changed tank value in the testbench, and figures just past 1% apart in
either order.
