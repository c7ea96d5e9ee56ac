# lcosc_core: sign-off results and stage times

## 1. Results on SKY130

The sized SKY130 core (the note *Sizing lcosc_core on SKY130*) was signed off from
a clean build with `make signoff KIT=sky130`, which sizes the design file again
before `signoff run signoff/lcosc_sky130.toml`, on the extracted layout of this
release (Magic, parasitics "rc"), on the tree of commit ab2767c. DRC, LVS,
extraction and the rebuilt check of the design file passed, every binding row of
the specification was met at the six corners and over 30 mismatch samples at tt,
and both tail faults were caught. The worst figures of that run are listed below.

| row | bench | limit | worst | where |
|---|---|---|---|---|
| start_margin | smallsignal | at least 2 | 2.04 | ss_cold_high_rc, Cs = 5.838 pF |
| start_margin_mc | smallsignal | at least 2 | 3.27 | tt, Cs = 5.838 pF, sample 15 |
| startup_time | startup | at most 100 ns | 14.3 ns | ss_cold_high_rc, Cs = 5.838 pF |
| core_current | steady | at most 4 mA | 2.51 mA | ss_hot, Cs = 6.206 pF |
| tank_amplitude | steady | at least 0.6 V | 1.005 V | ss_hot, Cs = 5.838 pF |
| tank_amplitude_mc | steady | at least 0.6 V | 0.988 V | tt, Cs = 5.838 pF, sample 15 |
| disabled_leakage | standby | at most 1 uA | 0.14 nA | tt |

The phase-noise and supply-pushing rows are stretch rows with no bench yet. The
cell measures 45.75 um by 83.65 um. The first, hand-sized core had 2.79 as its
least margin, 14.7 ns as its longest t90 and drew 2.27 mA at most.

The two tail faults halve MT's fingers and rebuild the netlist and the layout. On
that copy the extracted margin falls to 1.50 and the steady amplitude to 0.402 V
(both at ss_cold_high_rc, 5.838 pF), so start_margin and tank_amplitude both
fail, as the faults require (sign-off's fault check of the same run).

## 2. Stage times

The times below were measured on the first core; the sized core's runs are
shorter (section 2's last paragraph). They come from the same run on the 8-core development machine, with
eight ngspice runs side by side and one thread each. The spec stage was also run
alone with `signoff run signoff/lcosc_sky130.toml --only spec` under bash's
`time`, which gives its processor time. The budget column is the plan's figure
in processor-minutes.

| stage | runs | wall time | processor time | budget |
|---|---|---|---|---|
| drc, lvs, pex | KLayout deck, Magic and Netgen | 14 s | | 2 min |
| spec | 10 startup, 70 steady, 70 smallsignal, 1 standby | 112 s | 13.7 min (799 s user, 26 s system) | 32 min |
| faults | 2 tail faults, 10 smallsignal and 10 steady | 32 s | | 5 min |
| whole run | | 156 s | 17.2 min (995 s user, 38 s system) | 47 min |

The spec stage of the first release took 1,193 s wall and about 152 processor-
minutes (8,889 s in 70 startup runs and 258 s in 70 smallsignal runs), so it now
costs about one eleventh of that. The run of each bench is listed below, as the wall
time from deck to log with eight runs sharing the machine.

| bench | runs | time points | median run | range |
|---|---|---|---|---|
| startup | 10 | 8,513 | 20.0 s | 18.5 to 25.8 s |
| steady | 70 | 1,353 | 5.3 s | 3.8 to 6.6 s |
| smallsignal | 70 | | 3.1 s | 2.6 to 5.7 s |
| standby | 1 | | 0.8 s | |

Three changes made the cut. The amplitude and current rows moved to the steady
bench, which needs a sixth of the startup bench's time points. The startup bench
runs only at the five corners, and its kick stops 10 ns after en, so no
breakpoint falls after that. Both transient benches carry `.options klu`
(section 3). CI prints the whole sign-off's wall and processor time and each
check's wall seconds.

The CI of commit 3db2b72 was also run from a clean clone on two cores
(`taskset -c 0,1`, an empty HOME). Sign-off passed in 408 s wall and
13.3 processor-minutes (772 s user, 29 s system), the spec stage took 360 s wall
and the faults 47 s, and the whole of `.ci/run`, pytest included, took 8 min 9 s.
The processor time is lower than on eight cores because the runs share fewer
cores and caches.

Since then `make test` builds the gm/ID tables of both kits before sign-off. In
the clean-clone CI of commit 327c54f on two cores the tables took 1.55
processor-minutes on SKY130 and 1.38 on SG13G2, against two each (the note *gm/ID
tables of SKY130 and SG13G2*, section 4). Sign-off passed in 392 s wall and 12.8
processor-minutes (741 s user, 27 s system), with the spec stage at 342 s and the
faults at 50 s, and the whole of `.ci/run` took 9 min 57 s.

`make test` now also prints the tank's figures and the tool's predictions, which
take a few seconds. In the clean-clone CI of commit 6dd517e on two cores the
tables took 1.86 processor-minutes on SKY130 and 1.70 on SG13G2, and sign-off
passed in 464 s wall and 15.2 processor-minutes (878 s user, 32 s system), with
the spec stage at 397 s and the faults at 66 s. The whole of `.ci/run` took
12 min 27 s.

The sized core's runs are shorter than the first core's. `make signoff KIT=sky130`
on the 8-core machine took 119 s wall, with the spec stage at 95 s and the faults
at 22 s. In the clean-clone CI of commit 368250e on two cores (`taskset -c 0,1`,
an empty HOME) the sizer took 10.0 s of processor time, the gm/ID tables 1.17
processor-minutes on SKY130 and 0.89 on SG13G2, and sign-off passed in 315 s wall
and 10.1 processor-minutes (581 s user, 24 s system), with the spec stage at 276 s
and the faults at 39 s. The CI of commit 54d722a, run the same way, took 476 s for
the whole of `.ci/run`: the sizer 8.0 s of processor time, the tables 1.23 and
0.96 processor-minutes, and sign-off 298 s wall and 9.6 processor-minutes (551 s
user, 25 s system; spec 263 s, faults 34 s).

`make test` now runs the comparison's schematic benches before sign-off and the
comparison after it, and sign-off carries the tank-loss fault. In the clean-clone
CI of commit 8e89932 on two cores, compare-sim took 7.2 s wall and 12.1 s of
processor time for its 21 runs (0.2 processor-minutes against 2), and the
comparison 0.9 s. Sign-off passed in 288 s wall and 9.3 processor-minutes (531 s
user, 25 s system), with the spec stage at 242 s and the faults, three of them
now, at 46 s. The whole of `.ci/run` took 8 min 20 s and 14.0 processor-minutes.

## 3. Solver and time step

KLU was held against ngspice's default solver on the extracted netlist at tt
before it went into the startup and steady decks. The benches were written with
`howlsize netlist --kit sky130 --solver default --out build/sky130/checks/default`
and `--out build/sky130/checks/klu`, and run with
`signoff sim signoff/checks_sky130.toml steady --corner tt --samples 0 -D variant=default`
(and `startup`, and `variant=klu`). Every printed figure agreed to its five
significant digits, as listed below for Cs = 5.838 pF.

| figure | default solver | KLU | half step bound, KLU |
|---|---|---|---|
| steady amplitude | 0.9676 V | 0.9676 V | 0.96754 V |
| steady current | 2.2488 mA | 2.2488 mA | 2.2491 mA |
| steady frequency | 3.8591 GHz | 3.8591 GHz | 3.8920 GHz |
| startup t90 | 12.124 ns | 12.124 ns | 12.085 ns |
| startup amplitude | 0.96739 V | 0.96739 V | 0.96733 V |
| one startup run | 107 s | 24 s | |
| one steady run | 22 s | 6.5 s | |

The run times are processor seconds per run, with sign-off's own work included,
from two runs side by side. The
half-step column comes from `howlsize netlist --kit sky130 --half-step --out
build/sky130/checks/halfstep` and `-D variant=halfstep`. The amplitude moves by
0.006%, well inside 1%. The frequency moves by 0.85%, because the trapezoidal
rule at 16 steps a cycle shortens the period slightly. No row reads the frequency,
and the steady bench's band is far wider. The comparison reads f0 from the
smallsignal bench, which has no time step.

### 3.1 SG13G2

The SG13G2 kit's own `.spiceinit` warns that KLU does not work correctly for
every simulation, so it was held against the default solver on the SG13G2
schematic before it stayed in that kit's transient decks (`[netlist]
transient_solver` in `kits/sg13g2.toml`). The benches of the sized core (the note
*Sizing lcosc_core on SG13G2*) were written with `howlsize netlist --kit sg13g2
--solver default --out build/sg13g2/checks/default` and `--solver klu --out
build/sg13g2/checks/klu`, which differ only in `.options klu` of the startup and
steady decks, and run with `signoff sim signoff/checks_sg13g2.toml steady startup
--corner tt,ff_cold --schematic --samples 0 -D variant=default` (and
`variant=klu`) on two cores. Every printed figure of both benches at both
corners and both sensor ends agreed within 0.5%, so KLU stays. The largest
differences are listed below.

| figure | largest difference, KLU against default | where |
|---|---|---|
| startup start level (v0) | 0.31% | ff_cold, Cs = 5.838 pF |
| startup time constant | 0.006% | ff_cold, Cs = 6.206 pF |
| startup t90 | 0.0009% | ff_cold, Cs = 5.838 pF |
| steady and startup amplitude, current and frequency | none at six digits | every point |

The eight runs took 11.1 s of processor time with the default solver and 11.6 s
with KLU (the mean of three `signoff sim` runs each), so on these small schematic
decks KLU saves nothing; it is kept for the extracted decks to come, where it
saved three quarters of the time on SKY130. A run of the default solver at half
the time step (`--half-step`) moved the frequency by 0.78%, the amplitude by 0.55%,
t90 and the time constant by 2.4% and the start level by 11%, far more than the
solver did. The amplitude's move is small beside its room to the 0.6 V limit
(0.83 V at its worst), and the bound of 16 steps a cycle is kept.

## 4. One-point checks

The steady bench's amplitude and current were held against the startup bench's
own final figures at tt, on the extracted netlist in the runs of section 3. At
Cs = 5.838 pF the steady bench gives 0.9676 V and 2.2488 mA and the startup bench
0.96739 V and 2.2482 mA, within 0.03%. The same checks run in pytest on the
schematic (`tests/test_bench_runs.py`), with the half-step amplitude held within
1% and two startup runs held to the same t90 within 1 ps.

The kick is checked in pytest too (`tests/test_kick.py`). Its drawn source, run
for 0.5 us into the reference tank with the core's capacitance at f0 across it,
gives a voltage variance of 2.056e-8 V^2 against 2.091e-8 V^2 from the `.noise`
integral of the same network, a ratio of 0.983 at the bench's seed. Over four
other seeds the ratio ranged from 1.00 to 1.17. With NA doubled the ratio is 3.93,
and without the roll-off correction 0.753, both outside the check's 20%.

## 5. SG13G2 on the schematic

Before its layout was drawn, the first sized SG13G2 core (the note *Sizing
lcosc_core on SG13G2*) was judged on the schematic alone: `signoff run
signoff/lcosc_sg13g2.toml` held each row on the schematic at the five corners
and over 30 mismatch samples at tt, and ended SIGNOFF OPEN with the rows
themselves listed as waiting for the layout (section 7 gives the run on the
layout). Every schematic item is met;
the worst figures are in that note, section 4. The drawn checks have nothing to
judge and are not applicable, and no SG13G2 fault is entered yet.

`make test` sizes the SG13G2 core, writes its netlist and benches and runs that
sign-off after the SKY130 comparison. In the clean-clone CI of commit e3880cc on
two cores (`taskset -c 0,1`, an empty HOME) the SG13G2 sign-off took 42.9 s wall
and 1.29 processor-minutes (69.4 s user, 8.0 s system; spec 42 s), against the
plan's 32 for the spec stage, and its sizer 8.8 s of processor time. In the same
run the SKY130 sign-off passed in 308 s wall and 10.0 processor-minutes (577 s
user, 25 s system; spec 272 s, faults 36 s), the gm/ID tables took 1.17
processor-minutes on SKY130 and 1.01 on SG13G2, and the whole of `.ci/run`,
pytest's 609 tests included, took 9 min 28 s and 16.1 processor-minutes (921 s
user, 47 s system).

## 6. Layout faults and the own layout check

The SKY130 configuration now carries six faults: the two tail faults, the
tank-loss fault, and the three layout faults of the note *Layout checks of
lcosc_core* (an open gate for LVS, a spacing cut for DRC and the removed guard
ring for the own check). Each layout fault rebuilds the layout in its copy, which
takes about 4 s. `make test` runs `make check-layout KIT=sky130` before sign-off;
the check takes about 0.1 s of its own on the built cell. In the clean-clone CI of
commit d154ceb on two cores (`taskset -c 0,1`, an empty HOME) the SKY130 sign-off
passed in 365 s wall and 11.9 processor-minutes (684 s user, 29 s system), with
the spec stage at 305 s and the faults at 60 s wall, which on two cores is at
most 2 processor-minutes against the plan's 5 for them. The SG13G2 sign-off took 44 s wall and 1.32
processor-minutes, the gm/ID tables 1.14 processor-minutes on SKY130 and 1.05 on
SG13G2, and the whole of `.ci/run`, pytest's 651 tests included, 10 min 41 s and
18.3 processor-minutes (1,047 s user, 53 s system).

## 7. SG13G2 on its layout

The SG13G2 configuration now points at the layout that `make layout KIT=sg13g2`
draws from the kit's PCells, with `parasitics = "rc"`, and `make test` draws it
and runs `make check-layout KIT=sg13g2` before that sign-off (the note
*lcosc_core on SG13G2: layout and sign-off*). Magic's rc extraction of the cell
holds 729 resistors and 128 capacitors beside 89 transistors (each finger one
device, dummies included) and the two cap_cmim, against SKY130's first layout's
3,927 resistors beside 95 devices. Drawing the layout takes about 4 s of
processor time and the own check about 2 s.

In the clean-clone CI of commit 58c4e65 on two cores (`taskset -c 0,1`, an empty
HOME) the SG13G2 sign-off passed in 185 s wall and 5.96 processor-minutes (346 s
user, 11 s system; drc 11 s, lvs 1 s, pex 6 s, spec 184 s wall), against the
plan's 32 for the spec stage and 2 for drc, lvs and pex; its sizer took 14.0 s of
processor time. On the schematic the same stage had taken 42 s wall; the
extracted RC network, not the PSP model, now sets its cost. In the same run the
SKY130 sign-off passed in 360 s wall and 11.7 processor-minutes (674 s user, 29 s
system; spec 306 s, faults 53 s), the gm/ID tables took 1.22 processor-minutes
on SKY130 and 1.07 on SG13G2, and the whole of `.ci/run`, pytest's 699 tests
included (696 passed, and 3 expected failures of the two listed misses
`howlsize:tests:core/leakage_against_standby` and
`howlsize:tests:size/band_at_the_mim_corner`), took 13 min 23 s and 23.2
processor-minutes (1,336 s user, 57 s system).

## 8. Faults and the comparison on both kits

Both configurations now carry the same six faults, and `make test` runs the
comparison on SG13G2 as well, its schematic benches before sign-off and the
judge after it. Each kit was timed on the tree of commit 460e820, on two cores of
the 8-core machine (`taskset -c 0,1` for SKY130 and `taskset -c 2,3` for SG13G2,
the two kits side by side) with `make signoff KIT=... JOBS=2` and with `signoff run
signoff/lcosc_KIT.toml --only lock,rebuilt,drc,lvs,pex,spec`, which leaves the
faults out. The fault stage's processor time is the difference of the two runs.
The figures are listed below.

| figure | SKY130 | SG13G2 | budget |
|---|---|---|---|
| sign-off, whole run | 519 s wall, 1,019 s processor time | 297 s wall, 571 s processor time | |
| sign-off without the faults | 420 s wall, 827 s processor time | 255 s wall, 499 s processor time | |
| fault stage, wall | 78 s | 56 s | |
| fault stage, processor time | at most 156 s (2.6 min) | 72 s (1.2 min) | 5 min |
| compare-sim, 21 runs | 8.7 s wall, 14.7 s processor time | 14.0 s wall, 24.8 s processor time | 2 min |
| compare | 1.1 s wall, 1.3 s processor time | 1.3 s wall, 1.5 s processor time | 1 min |

On SKY130 the difference of the two runs, 192 s, is more than two cores can give
in the stage's 78 s, so it holds the spread of the spec stage between the runs
(440 s wall in the whole run). Its bound is therefore given as two cores times the
stage's wall time. The SG13G2 difference lies under its bound of 112 s. Each
fault's copy rebuilds what its patch touches, so the layout faults redraw the
cell (about 4 s each) before their DRC or LVS run, and each tail fault runs
only the row it names. A `signoff run --only faults` runs the clean spec stage as
well and kept about one core busy (611 s of processor time in 594 s wall on
SG13G2), so it is not a measure of the stage.

The clean-clone CI of commit aba6b95 on two cores (`taskset -c 0,1`, an empty
HOME) took 19 min 3 s and 33.6 processor-minutes (1,937 s user, 78 s system).
The SKY130 sign-off passed in 503 s wall and 16.5 processor-minutes (954 s user,
34 s system; spec 430 s, faults 73 s), the SG13G2 sign-off in 295 s wall and 9.5
processor-minutes (548 s user, 22 s system; spec 243 s, faults 51 s), both with
six of six faults caught. compare-sim took 15.9 s of processor time on SKY130 and
19.7 s on SG13G2, and each comparison about 1 s. pytest's 747 tests gave 744
passed and 3 expected failures of the listed misses.

`make test` now runs `make check-rules KIT=sg13g2` before the SG13G2 sign-off,
which took 1.4 s wall and 1.6 s of processor time in the clean-clone CI of commit
6009f0d on two cores. That CI took 17 min 22 s and 30.5 processor-minutes
(1,757 s user, 71 s system): the SKY130 sign-off 432 s wall and 14.2
processor-minutes, the SG13G2 sign-off 279 s wall and 9.0 processor-minutes, both
SIGNOFF PASS with six of six faults, and pytest's 838 tests 832 passed and 6
expected failures of the listed misses.

The SKY130 specification now holds a sixth corner, ss_cold_high_rc, and the
steady bench runs to 30 ns on both kits. The clean-clone CI of commit 3f7d897 on
two cores (`taskset -c 0,1`, an empty HOME) took 38 min 29 s and 65.8
processor-minutes (3,814 s user, 136 s system). The SKY130 sign-off passed in
976 s wall and 32.0 processor-minutes (1,865 s user, 53 s system; spec 836 s,
faults 139 s wall), the SG13G2 sign-off in 549 s wall and 18.0 processor-minutes
(1,036 s user, 41 s system; spec 457 s, faults 91 s), both with six of six faults
caught, and pytest's 1,118 tests gave 1,112 passed and 6 expected failures of the
listed misses. The SKY130 spec stage ran 12 startup, 72 steady and 72
smallsignal runs, whose deck-to-output times add up to 460 s, 767 s and 414 s,
about 27 processor-minutes against the plan's 32.

The machine ran slower than in the earlier runs of this note: the gm/ID tables,
which this change did not touch, took 2.41 processor-minutes on SKY130 and 2.03 on
SG13G2, against 1.55 and 1.38 in the CI of commit 327c54f, both above the plan's
2. On one core, outside CI, the extracted steady deck at tt took 7.7 s of
processor time in its 20 ns form (the tree of commit 9d3112f) and 11.2 s in its
30 ns form, and the smallsignal deck 4.6 s and 4.8 s on the two trees.
