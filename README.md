# howlsize

howlsize sizes complementary cross-coupled LC oscillator cores for a capacitive
pressure-sensor read-out, on SKY130 at 1.8 V and IHP SG13G2 at 1.2 V. The core,
`lcosc_core`, drives an LC tank formed by an inductor and a MEMS sensor bonded to
the chip. A counter counts the tank's frequency against a reference at 1 kS/s, and
the oscillator is turned off between samples, so start-up time and disabled
leakage matter as much as amplitude and current.

## 1. The core

The core is a complementary cross-coupled pair on an NMOS tail mirror. The tail is
switched at its gate through a pass gate, so no switch sits in the current path.
Cfix is drawn as two equal MIM capacitors in anti-parallel. The pins are listed
below.

| pin | direction | function |
|---|---|---|
| tankp, tankn | inout | tank nodes, where the inductor and the sensor attach |
| en | input | oscillator on when high, full-swing logic at vdd |
| ibias | input | reference current into the diode MD |
| vdd | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |
| vss | supply | ground and the only substrate tie |

Every figure holds at the nominal supply (1.8 V on SKY130, 1.2 V on SG13G2) and at
exactly the reference current of the design file (303 uA on SKY130, 70 uA on
SG13G2). Neither has a tolerance. On SKY130 at ss and -40 C the core fails to
start at 1.62 V, and a reference 20% low misses the start margin.

Every size comes from the design file `designs/lcosc_KIT.toml`. The netlist, the
testbenches and the layout are generated from it, and nothing is typed into them.
Both kits' design files are written by the sizer (section 5); the first,
hand-sized SKY130 core it replaced is set out in the note *lcosc_core on SKY130:
hand sizing of the first pass*. The cell netlist writes each device as the kit's
models read it (bare micrometres on SKY130, whose library scales lengths, and
metres with the suffix u on SG13G2), and every rendered cell is read back against
the design file.

## 2. Testbenches

Every testbench is generated from the design file with the reference tank
attached. The benches and the figures they print are listed below.

| bench | run | figures |
|---|---|---|
| smallsignal | `.op` and `.ac` with en high | start margin, f0, the other mode's ratio |
| startup | en rises at 5 ns, run to 110 ns after en | t90, growth time constant, start level |
| steady | en high from the start, one 2 mA, 100 ps pulse at 1 ns, run to 30 ns | amplitude, supply current, frequency |
| standby | `.op` with en low and the reference off | disabled leakage |

The startup bench is kicked only by a noise current across the tank, sized from a
`.noise` run of the schematic at tt and written into the deck as a PWL source
drawn with a fixed seed. It is not an ngspice trnoise source, because trnoise
gives a different sequence on every run even with a fixed seed, so the start-up
time would not repeat.

## 3. gm/ID tables

The sizer reads every device from gm/ID tables of nfet_01v8 and pfet_01v8 at
1.8 V and of sg13_lv_nmos and sg13_lv_pmos at 1.2 V, at the five process corners
and at -40, 27 and 85 C. `make gmid KIT=sky130` (or `KIT=sg13g2`) builds them
into `build/gmid/KIT/` with one ngspice process per corner, checks one off-grid
point per device against a direct `.op`, checks the physics of every table and
plots gm/ID, gm/gds and fT. One point is printed by

    howlsize gmid --kit sky130 --at 'device=nmos L=0.15 vgs=0.8 vds=0.9 vsb=0'

With `gm_id=12` in place of `vgs=`, the tool finds the VGS at which the device
reaches that gm/ID and prints the same figures there, ID/W, gm/gds and fT among
them. The VGS is searched on the side of the curve where gm/ID falls with VGS, and
a gm/ID outside that side's range is refused with the range named. `howlsize gmid
--help` lists every key of `--at`. The grid, the look-up and the checks are set
out in the note *gm/ID tables of SKY130 and SG13G2*.

## 4. Design equations

`howlsize tank --kit sky130` prints the tank's two modes at both ends of the
sensor range, with Rp, C_eff, Q, df/dC, the span and the counter resolution,
beside the reference paper's figures as comparison only. `howlsize predict --kit
sky130` solves the core's DC stack from the gm/ID tables at every corner of the
specification and at the crossings, and prints the start margin, amplitude,
current, growth time and leakage with the limits above them and a mark on each
miss. The equations and their one-point checks against ngspice are set out in
the note *Design equations of lcosc_core*.

## 5. Sizing

`howlsize size --kit sky130` sizes the core from the tables and the equations'
extracted view and writes `build/sky130/design/lcosc_sky130.toml`, headed as generated, with
the design margins it used, the predicted figures per corner and crossing, and
the margin and amplitude with MT's width halved. It prints what bound each size,
the supply current and the predicted figures against the limits. The search, its
lists and the design margins live in the kit file's `[size]` section.
`make design KIT=sky130` sizes and copies the result over the committed file;
`make signoff` sizes into `build/sky130/design/` first, and sign-off's rebuilt
check holds the committed file to that one. `--kit sg13g2` sizes the SG13G2 core
the same way into `designs/lcosc_sg13g2.toml`. The sizer keeps every gate voltage
of the DC stack at 0.1 V or more. The searches and the sized cores are set out in
the notes *Sizing lcosc_core on SKY130* and *Sizing lcosc_core on SG13G2*, and the
crossings in *lcosc_core on SKY130: runs at the crossings* and *lcosc_core on
SG13G2: runs at the crossings*.

The sizer takes the reference tank, the kit's locked limits and its nominal
supply. `--tank FILE`, `--limits FILE` and `--vdd VOLTS` replace each of them,
and `--out FILE` names another design file. The design file records what it was
sized for in its `[supply]`, `[tank.*]`, `[corners.*]` and `[rows.*]` tables.
`predict`, `report`, `tank`, `netlist`, `layout`, `compare-sim` and `compare`
read the supply, tank and rows from there alone, and refuse a design of another
kit, a device size off the tables (naming the device and the file) and a negative
or garbled tank value. A supply beyond the gm/ID tables' sweep is refused, with
the sweep and the nominal supply named. `predict`, `report` and `tank` take
`--tank FILE` only as a check and refuse a tank that differs from the recorded
one. `predict` exits non-zero when a binding row misses, and ends with the misses
and one verdict line. compare-sim passes the design's supply to its runs (`signoff
sim --at vdd=`), and compare refuses a design whose supply differs from the
sign-off configuration's corners. The reference paper's figures that `tank`
prints are read from the reference tank alone, whatever tank the design holds.

Every target that reads a design takes `DESIGN=FILE`, so `make netlist layout
demo KIT=sky130 DESIGN=my_core.toml` renders, draws and reports that design into
`build/sky130/`. The targets that judge the committed design (`design`,
`compare-sim`, `compare`, `compare-corners`, `signoff` and `test`) stop with a
message when DESIGN names another file, since the sign-off configuration and the
comparison's hash name `designs/lcosc_KIT.toml`. The netlist, the layout, the
gm/ID tables and the sizer's output are built in a temporary folder beside their
targets and moved into place when complete, so a failed run leaves the earlier
build as it was. Section 9 walks one core for another tank through the flow.

## 6. Comparison with ngspice

`make compare-sim KIT=sky130` (or `KIT=sg13g2`) runs the smallsignal, steady,
startup and opinfo benches on the schematic at tt, ss_hot and ff_cold at both
sensor ends, through `signoff sim`, and keeps every printed figure in
`build/compare/KIT/` with a hash of the design file, the cell netlist and the
decks. It runs before each kit's sign-off. `make compare KIT=...` sets the
predictions of gm, G_neg, the margin, f0, the amplitude, the current, tau and t90
beside those figures, and the extracted view's predictions beside the sign-off
run's extracted figures and mismatch samples. A prediction more than 20%
off is a miss, and every miss must stand in `signoff/pending` as a
`howlsize:predict:KIT/FIGURE/CORNER` row, so the command fails when the misses
differ from the listed ones in either direction, when the figures come from
another build, and when ngspice's own gm, gds and Re Y_tank, put through the
tool's margin formula, miss the bench's margin at tt by more than 5%.
`make compare-corners` judges the three corners alone from
`build/compare/KIT/`, and is the command of the planted tank-loss fault. Both
kits' tables, their misses and the causes are set out in the note *Predictions
of howlsize against ngspice*.

## 7. Layout and own layout checks

`make layout KIT=sky130` (or `KIT=sg13g2`) runs `howlsize layout --kit KIT
[--design FILE] [--out GDS]`, which draws the core from its design file under
`klayout -zz -r` into `build/KIT/gds/lcosc_core.gds`, with a record of which
finger belongs to which device beside it. Each run gives KLayout its own
temporary folder, since the SG13G2 PCell library writes a module there. One floorplan serves both kits:
the PMOS pair, the NMOS pair and the tail mirror in rows of common centroid with
end dummies, the two Cfix MIMs between a p+ ring to vss round the NMOS rows and
an n+ ring in nwell to vdd round the PMOS row, and the tool's own router on the
two routing layers that the kit file's `[route]` names. SKY130's transistors and
MIMs are drawn by the tool's own primitives; SG13G2's come from the kit's
SG13_dev PCells (nmos, pmos and cmim), with every finger width on the PCells' 10
nm grid, and the rings, vias and wiring are drawn. The metal stack, layers and
rules come from `kits/KIT.toml`. The SG13G2 cell is set out in the note
*lcosc_core on SG13G2: layout and sign-off*.

`make check-layout KIT=sky130` (`howlsize check-layout --kit sky130 [--gds FILE]`,
and the same for `sg13g2`) checks what sign-off does not judge, from the GDS:
each guard ring is one closed loop of tap and of the kit's ring metals (li and
met1 on SKY130, Metal1 on SG13G2) on its net round every gate of its kind, with
no cut missing along a side or at a corner, and the n+ ring's tap enclosed by
nwell as the kit's rule asks; every PMOS gate lies wholly in nwell and every NMOS
gate wholly outside it; the two devices of each matched group (MP1/MP2,
MN1/MN2, MT/MD) share their centroid within one grid step and are wired each to
one gate net; and each group's run of fingers ends in dummies whose gate and
diffusions sit on the row's rail. Which finger belongs to which device is read from the record that the
layout generator writes beside the GDS; every position comes from the GDS. It
prints one line per item and exits non-zero on any failure. The rules, their
figures and the damage draw that scores the check are set out in the note *Layout
checks of lcosc_core*.

`make check-rules KIT=sg13g2` (`howlsize check-rules --kit sg13g2 [--gds FILE]`)
measures two of the kit's rules on the GDS in the project's own script, apart
from the kit's deck: LU.b at every point of the N+ area in PWell, and the spaces
beside wide lines (M1.e to M5.f and TM2.bR) edge by edge with no shielding. It
prints each rule's worst figure and place, exits non-zero on a failure, and runs
in CI before the SG13G2 sign-off. The note *Layout checks of lcosc_core*,
section 4, sets out the rules, their figures and the planted cases.

## 8. Set-up

Two commands build and test the project from a clean clone.

    make demo      # builds the default SKY130 core, prints its design report
                   # and the tool's predictions, and ends with a verdict on the
                   # binding rows
    make test      # builds both kits' gm/ID tables, prints the SKY130 tank and
                   # predictions, sizes the SKY130 core, checks its layout,
                   # runs the comparison's schematic benches, signs the core
                   # off with its planted faults, holds the predictions
                   # against ngspice and checks the xschem symbol, then does
                   # the same for SG13G2 from its predictions on, with its own
                   # rules before sign-off, prints the open items and runs pytest

Both make their own Python venv in `.venv` with numpy, scipy, jinja2, matplotlib,
klayout and pytest from PyPI. Every package named in the specification is served
there, so none is replaced. The demo prints three frequencies: the kick's, which is
the f0 of the schematic's `.noise` run at tt, and the equations' f0 of the
schematic view (`f0 sch`) and of the extracted view (`f0 ext`).

## 9. Sizing a core for another tank

The commands below size, predict, draw, check and simulate a SKY130 core for a
3.0 nH, 2 ohm inductor in place of the reference tank's 3.8 nH, 2.8 ohm. They
were run as written, in this order, in a clean clone of commit ab2767c with an
empty HOME, and the figures quoted are the ones they printed.

    make venv
    make gmid KIT=sky130
    mkdir -p my
    sed -e 's/^ls_nh .*/ls_nh   = 3.0/' -e 's/^rs_ohm .*/rs_ohm  = 2.0/' tank/reference_tank.toml > my/tank_3n0.toml
    .venv/bin/howlsize size --kit sky130 --tank my/tank_3n0.toml --out my/core_3n0.toml
    .venv/bin/howlsize predict --kit sky130 --design my/core_3n0.toml
    make netlist layout check-layout KIT=sky130 DESIGN=my/core_3n0.toml
    sed '/^\[\[rebuilt\]\]/,$d' signoff/lcosc_sky130.toml > my/signoff_3n0.toml
    signoff sim my/signoff_3n0.toml smallsignal steady --corner tt --schematic --samples 0

The sizer judged 145 designs in two passes and wrote `my/core_3n0.toml` with the
tank, the supply of 1.8 V and the locked rows recorded in it. Its figures are
listed below beside the committed core's (its design file). The smaller coil's
tank has a lower Rp at tt (478 against 493 ohm, Cs = 5.838 pF) and a larger
C_eff (1.269 against 1.146 pF), so the sizer reaches the same start margin with
more current.

| figure | 3.0 nH core | committed core (3.8 nH) |
|---|---|---|
| Cfix, each MIM | 15 x 15 um | 14 x 14 um |
| MN, MP, MT fingers of 8 um | 16, 20, 8 | 16, 20, 8 |
| reference current | 335 uA | 303 uA |
| least start margin, extracted view | 2.401 at ss_cold_high_rc | 2.402 at ss_cold_high_rc |
| greatest supply current, extracted view | 2.623 mA at ff_hot | 2.389 mA at ff_hot |

`predict` ended with `verdict: the prediction meets every binding row (7 rows)`,
with an extracted f0 of 3.955 GHz at tt (Cs = 5.838 pF). `make netlist` sized the
kick at 4.3127 GHz, the f0 of the schematic's `.noise` run, the layout came out
47.750 x 84.645 um, and `make check-layout` passed 26 of 26 items. The
configuration `my/signoff_3n0.toml` is the committed one without its rebuilt
check and its faults, which hold the committed design, and `signoff sim` ran the
schematic at tt:

| figure | Cs = 5.838 pF | Cs = 6.206 pF | predicted, schematic view |
|---|---|---|---|
| f0 | 4.322 GHz | 4.313 GHz | 4.390 and 4.380 GHz |
| start margin | 4.919 | 4.935 | 5.09 and 5.10 |
| steady amplitude | 1.435 V | 1.437 V | |
| supply current | 2.729 mA | 2.728 mA | 2.299 mA |

The current is predicted 16% low and the margin 3% high, as the comparison of
section 6 finds on the committed core, where MT carries more in oscillation than
at its DC point. The new build replaces the committed design's in `build/sky130/`; `make netlist
layout KIT=sky130` draws the committed core again. A signed-off core needs its own
configuration with the layout, the limits and the faults, run by `signoff run`.

A 2.5 nH, 2 ohm coil is refused: no design up to 400 uA of reference current
holds the start margin at ss_cold_high_rc inside the band (at Cfix 15.5 um the
extracted view reaches 2.30 against 2.4, and every smaller Cfix puts f0 above
4 GHz), and the sizer ends with `no design keeps f0 within 2.5 to 4 GHz`.

## 10. Hand-over views

The LEF of each kit's cell is written by `make layout` into
`build/KIT/lef/lcosc_core.lef`, with the cell's boundary as its size, each port
as a PIN on the metal under its label and every other metal as an obstruction, on
the kit's LEF layer names (li1 and met1 to met5 on SKY130, Metal1 to Metal5 and
TopMetal1 and 2 on SG13G2). Every pin meets a side of the cell. The committed
`views/KIT/lcosc_core.lef` is held to the built one by sign-off's rebuilt check
and judged by its lef check.

The xschem symbol `views/lcosc_core.sym` serves both kits, with its pins in the
cell's port order (tankp tankn en ibias vdd vss). It netlists as a plain
subcircuit call, so the schematic that places it includes the cell netlist
itself. To place it in a schematic of one's own, add the views folder to xschem's
library path in an xschemrc,

    append XSCHEM_LIBRARY_PATH :/path/to/howlsize/views

place `lcosc_core.sym`, and put the kit's models and the cell netlist built by
`make netlist KIT=...` into a code block, for SKY130 at tt:

    .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
    .include /path/to/howlsize/build/sky130/netlist/lcosc_core.spice

`views/tb_lcosc_core.sch` places the symbol with the reference tank and runs the
steady transient. It includes the cell by the relative path
`../netlist/lcosc_core.spice`, so it is netlisted into `build/sky130/symbol`.
`howlsize views` redraws the symbol and the testbench from the committed designs,
and `make check-symbol` netlists the testbench with xschem in batch and runs it
beside the steady bench in CI. The views and their figures are set out in the
note *Hand-over views of lcosc_core*.

## 11. Tools

The flow needs the tools below on PATH, and the kits under `PDK_ROOT`.

| tool | used for |
|---|---|
| Python 3.11 | the tool itself |
| ngspice 45 | every simulation |
| KLayout 0.30 | layout generation (`klayout -zz -r`) |
| Magic, Netgen | extraction and LVS, run by sign-off |
| signoff | the project's sign-off |

`signoff run signoff/lcosc_sky130.toml` judges DRC, LVS, extraction, the LEF and
every row of the specification over corners and mismatch. Its last line is the
verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending`, which is the one list of what
is still unmet. `signoff run signoff/lcosc_sg13g2.toml` judges the SG13G2 core
the same way, on its layout drawn from the kit's PCells. Each configuration
plants the same six faults in a copy of the project (the two tail faults, the
tank-loss fault, an open gate, a spacing cut and the guard ring left out), each
patch kept in `tests/faults/`, and the run fails unless every one is caught.

## 12. Layout of the repository

The folders are listed below.

| folder | contents |
|---|---|
| kits | process data of each kit |
| tank | the reference tank, from which the sizer takes its default tank |
| designs | the design files, each with the tank, supply and rows it was sized for |
| views | the hand-over views: each kit's LEF, the xschem symbol and its testbench |
| src/howlsize | the tool, its templates and the layout generator |
| signoff | sign-off configuration, the crossing runs' configuration, the locked limits and the open items |
| tests | pytest tests, own cases, fixtures and fault patches |
| doc | design notes and the design-review table |
