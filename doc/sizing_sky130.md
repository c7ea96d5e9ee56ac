# Sizing lcosc_core on SKY130

## 1. The sizer

`howlsize size --kit sky130` sizes the core from the gm/ID tables and the design
equations and writes `designs/lcosc_sky130.toml`. `make design KIT=sky130` runs it
and copies its output over the committed file; in CI, `make signoff` runs it into
`build/sky130/design/` and sign-off's rebuilt check holds the committed file to
it. The netlist, the benches and the layout read only that file.

The search runs over the sizes below, each from a list.

| size | list |
|---|---|
| Cfix, the side of each of the two MIMs | 8 to 30 um in 0.5 um steps (on the 5 nm layout grid) |
| MN and MP: L | 0.15 and 0.2 um (lengths the tables were swept at) |
| MN, MP and MT: finger width | 4 and 8 um (the tables' finger widths) |
| MN and MP: fingers of each instance | multiples of 4 (the common centroid) |
| MT: L, shared with MD | 0.2, 0.3 and 0.4 um |
| MT: fingers | multiples of 4, so that its width can be halved |
| MD: fingers and finger width | 2 or 4 fingers, a listed width up to MT's |
| I_ref | 20 to 400 uA in 1 uA steps |

The pair's gm/ID is not a separate variable: it follows from the current and the
pair's width, and the equations read it from the tables at each corner. The drawn
fingers, with the six dummies the rows end in, stay within the kit's cap of 96.
The pass gate, the hold-off device and the enable inverter are not sized; they keep
the first core's sizes, listed in the kit's `[size.fixed]`.

MT is kept at 0.2 um or longer. A core sized with a 0.15 um tail drew 2.25 mA at
ff_cold on the schematic against 1.58 mA predicted, because the short tail's
current rises with the swing far more than the equations' knee current.

A design meets a row when the equations' extracted view holds the row's limit with
its design margin at all six corners of the specification and at the two
temperature crossings (ss at -40 C, ff at 85 C, both with typical passives), at
both sensor ends, with the upper mode dominant. Each corner takes Cfix at its own
MIM corner: high at ss_hot and ss_cold_high_rc, low at ff_cold. One rule comes
from the plan rather than the specification: the extracted upper mode stays
between 2.5 and 4 GHz at every corner, the band that *howlsize architecture*,
section 2.2, sets for the next release's counter and prescaler. The band is held
with the typical MIM. With each corner's MIM only one design inside the finger
cap holds it at ff_cold together with the start margin at ss_cold_high_rc (Cfix
15 um at 384 uA), so the band at the low MIM is not a rule of the search.

The search is a pattern search from the kit's starting point (the first core on
listed widths: Cfix 15.5 um, 12 and 16 pair fingers of 8 um, MT 24 fingers of
8 um at 0.3 um). Each size in turn is stepped while that lowers the supply current;
three trades move fingers from MT to either pair device, or from MP to MN, at no
more drawn fingers, for when the cap binds. For each set of sizes the reference current is the least, in
1 uA steps, that meets every row whose figure rises with current (start margin,
amplitude, start-up time), found by bisection; the supply current is then judged
against its own row. Sizes that meet every row rank by their supply current; those
that meet all but the current row come next, then the rest by their worst
shortfall. The search ends when a pass over all sizes moves nothing. It finds a
local optimum of the lists, not a proven global one.

## 2. Design margins and the extracted view

The specification is judged on the extracted layout, so the sizer reads the
equations' extracted view: the pair's gate resistance from the kit's calibration,
and 0.30 pF of layout capacitance across the tank port. That capacitance was
fitted to the first core's extracted f0 (3.79 GHz at tt) and lands the sized
core's tt f0 at 3.960 GHz against 3.956 GHz extracted. Cfix is read at each
corner's MIM from the kit file's `[capacitor.corners]`, the kit's cap_mim_m3_1
density and edge growth at cap_high and cap_low. The two MIMs give 0.801 pF
typical, 0.905 pF high and 0.703 pF low, equal to ngspice's to the fourth digit
(`tests/test_mim_runs.py`). The high MIM lowers the view's f0 at ss, -40 C by
3.3%, against 3.4% between the extracted runs of that corner with typical and
high passives (3.996 and 3.862 GHz at Cs = 5.838 pF, section 4 and section 3.1). The amplitude and the supply current use the tail current in
oscillation: where MT is in triode at the DC point, the swing lifts the tail node
at least to MT's saturation voltage, so MT carries its knee current (at ss,
-40 C: 1.68 mA against 0.85 mA at the DC point).

The design margins, in the kit's `[size.margins]` and written into the design
file, are listed below.

| row | margin | reason |
|---|---|---|
| start_margin | x 1.2 | the first core's extracted margin came out at 0.85 to 0.92 of the extracted view; mismatch at tt cost 3% more |
| tank_amplitude | x 1.15 | the first core's amplitude was 0.98 to 1.12 times the extracted view's |
| startup_time | / 2 | t90 came out up to 1.4 times the view's |
| core_current | / 1.2 | the current came out 1.10 times the view's |
| disabled_leakage | / 10 | the standby bench reads 4.6 times the off-currents |

At x 1.3 on the start margin no design lies inside the band and the finger cap,
since at ss, -40 C the margin stops rising with the reference current once MT is
deep in triode. At x 1.2 the search closes, and the sign-off (section 3) shows
that 1.2 is enough on this core: the least extracted margin is 2.04, at
ss_cold_high_rc, against its prediction of 2.40 (0.85).

## 3. The sized core

The sizer's run of commit ab2767c's tree (`howlsize size --kit sky130`, 206
designs judged in 3 passes) gave the sizes below, beside the first, hand-sized
core.

| device | sized: fingers x W (um), L (um) | first core |
|---|---|---|
| MN1, MN2 | 16 x 8, 0.15 | 12 x 8, 0.15 |
| MP1, MP2 | 20 x 8, 0.15 | 16 x 9, 0.15 |
| MT | 8 x 8, 0.2 | 24 x 12, 0.3 |
| MD | 2 x 4, 0.2 | 2 x 12, 0.3 |
| Cfix | two 14 x 14 um MIMs, 0.80 pF | two 15.6 x 15.6 um MIMs, 0.99 pF |
| I_ref | 303 uA, mirror ratio 8 | 190 uA, ratio 12 |

The design draws 93 fingers with its dummies. What bound each size, as the
sizer prints it (each neighbour judged at the same 303 uA), is listed below. The
band's f0 is read with the typical MIM.

| size | value | one step down | one step up |
|---|---|---|---|
| Cfix side | 14.0 um | 13.5: f0 4.03 GHz at ss, -40 C, over the band | 14.5: start margin 2.34 at ss_cold_high_rc |
| MN fingers | 16 | 12: f0 4.00 GHz at ss, -40 C, just over the band | over the finger cap |
| MP fingers | 20 | 16: start margin 2.22 at ss_cold_high_rc | over the finger cap |
| MT fingers | 8 | 4: start margin 1.80 at ss_cold_high_rc | over the finger cap |
| MD fingers | 2 | end of its list | 4: start margin 1.92 at ss_cold_high_rc |
| MN, MP L | 0.15 um | end of its list | 0.2: start margin 2.38 (MN) and 1.15 (MP) at ss_cold_high_rc |
| MT and MD L | 0.2 um | end of its list | 0.3: start margin 2.38 at ss_cold_high_rc |
| finger widths | 8 um | 4 um: over the finger cap | end of its list |
| MD finger width | 4 um | end of its list | 8: start margin 1.84 at ss_cold_high_rc |
| MN/MT trade | 16/8 | 12/16: supply current 3.66 mA at ss_cold_high_rc (target 3.33) | MT would have no fingers |
| MP/MT trade | 20/8 | 16/16: supply current 3.66 mA at ss_cold_high_rc | MT would have no fingers |
| MN/MP trade | 16/20 | 12/24: start margin 2.36 at ss_cold_high_rc | 20/16: start margin 2.33 at ss_cold_high_rc |

The start margin at ss_cold_high_rc binds the design (2.402 against 2.4), with
the band and the finger cap on the other side. The ss, -40 C crossing with
typical passives reaches 2.502. The supply current is 2.389 mA at ff, 85 C (tail
in oscillation and the reference), the amplitude's least is 0.858 V at
ss_cold_high_rc, and the halved-tail margin is 1.80 to 2.85 at the
specification's corners and the amplitude 0.43 to 0.55 V.

The sizer takes 13.4 s of processor time on one core from the tables
(`taskset -c 7 .venv/bin/python -m howlsize.cli size --kit sky130 --out FILE`, on
the 8-core development machine with other runs going).

### 3.1 Sign-off

`make signoff KIT=sky130` on the same tree, 8 cores: SIGNOFF PASS, DRC, LVS, PEX,
spec, rebuilt and faults passed (348 s wall, with other runs sharing the
machine). Every row is met at every corner, ss_cold_high_rc included. The table
below sets the extracted view of the design file beside that run's figures; it
was printed by `.venv/bin/python doc/design_equations_table.py VALUES_CSV` from
the run's `values.csv`.

| corner | Cs (pF) | start_margin (tool) | start_margin (sign-off) | startup_time (tool) | startup_time (sign-off) | tank_amplitude (tool) | tank_amplitude (sign-off) | core_current (tool) | core_current (sign-off) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.838 | 3.84 | 3.36 | 7.5 | 7.4 | 0.982 | 1.020 | 2.13 | 2.44 |
| tt | 6.206 | 3.86 | 3.38 | 7.5 | 7.3 | 0.986 | 1.023 | 2.13 | 2.44 |
| ss_hot | 5.838 | 3.58 | 3.16 | 7.9 | 8.1 | 0.960 | 1.005 | 2.18 | 2.50 |
| ss_hot | 6.206 | 3.60 | 3.18 | 7.8 | 8.0 | 0.964 | 1.009 | 2.18 | 2.50 |
| ff_cold | 5.838 | 4.84 | 4.19 | 6.7 | 5.8 | 1.003 | 1.045 | 2.08 | 2.40 |
| ff_cold | 6.206 | 4.86 | 4.21 | 6.6 | 5.7 | 1.007 | 1.049 | 2.08 | 2.40 |
| sf | 5.838 | 3.73 | 3.26 | 8.1 | 7.4 | 0.941 | 1.011 | 2.05 | 2.41 |
| sf | 6.206 | 3.75 | 3.27 | 8.0 | 7.5 | 0.945 | 1.015 | 2.05 | 2.41 |
| fs | 5.838 | 3.91 | 3.46 | 7.1 | 7.6 | 1.018 | 1.029 | 2.20 | 2.49 |
| fs | 6.206 | 3.93 | 3.47 | 7.1 | 7.5 | 1.023 | 1.032 | 2.20 | 2.49 |
| ss_cold_high_rc | 5.838 | 2.40 | 2.04 | 16.6 | 14.3 | 0.858 | 1.014 | 1.98 | 2.28 |
| ss_cold_high_rc | 6.206 | 2.42 | 2.05 | 16.5 | 14.2 | 0.862 | 1.019 | 1.98 | 2.28 |

Over 30 mismatch samples at tt the least start margin is 3.27 and the least
amplitude 0.988 V (sample 15, Cs = 5.838 pF); the disabled leakage is 0.14 nA.
The tail faults are caught: with MT's fingers halved the extracted margin falls to
1.50 and the amplitude to 0.402 V (both at ss_cold_high_rc, 5.838 pF; predicted
1.80 and 0.43 V). The first core, for comparison, had 2.79 as its least margin and
drew 2.27 mA; the sized core draws 2.51 mA at most.

The extracted margin is 0.85 to 0.88 of the view's, the amplitude 1.01 to 1.18
times it, the current 1.13 to 1.18 times it (the tail carries more in oscillation
than the view's knee-current estimate), and t90 0.86 to 1.06 times it.

At ss_cold_high_rc the steady amplitude overshoots to about 1.21 V between 6 and
10 ns and settles to 1.014 V by 22 ns (the same steady deck run to 80 ns outside
CI), which is why the steady bench runs to 30 ns and reads its window from 22 to
30 ns.

### 3.2 DC stack against an `.op`

`signoff sim signoff/lcosc_sky130.toml opinfo --schematic --samples 0` at the six
corners, against `howlsize predict`:

| corner | MT current, tool | MT current, `.op` | v(tail), tool | v(tail), `.op` |
|---|---|---|---|---|
| sf | 1.746 mA | 1.7445 mA | 0.1753 V | 0.1754 V |
| ss_cold_high_rc | 0.8476 mA | 0.8476 mA | 0.0488 V | 0.0488 V |
| tt | 1.824 mA | 1.8239 mA | 0.1954 V | 0.1955 V |

The limits are 5% in current and 10 mV in v(tail); the same check runs in pytest
(`tests/test_core_runs.py`). MT is in saturation at five corners of the
specification, with 6 mV to spare at ss_hot and 12 mV at sf (`.op`), and in
triode at ss_cold_high_rc (85 mV short), where every row still holds.

## 4. Crossings

The crossings were run with the shortest benches and the startup bench on the
extracted layout,
`signoff sim signoff/crossings_sky130.toml smallsignal steady startup --samples 0
--corner ss_cold,ff_hot,ss_low_rc,ff_high_rc`, and the opinfo bench on the
schematic with `--schematic`. Their figures are in the note *lcosc_core on SKY130:
runs at the crossings*. Every crossing meets every row: the least margin is 2.12
(ss, -40 C; predicted 2.50), the greatest t90 12.8 ns, the least amplitude
0.933 V and the greatest current 2.49 mA. No crossing binds the design, since the
specification's own ss_cold_high_rc lies below each of them.

## 5. What the equations miss

- The band at the MIM corner. The equations take each corner's MIM, and the
  view's f0 lands within 0.9% of the extracted one at every corner (3.830 against
  3.832 GHz at ss_hot, 4.099 against 4.062 GHz at ff_cold), but the band rule is
  held with the typical MIM (section 1). The extracted f0 at ff_cold is 4.062 GHz,
  1.6% above the plan's 4 GHz, and the steady oscillation runs at up to 4.20 GHz.
  No row of the specification reads the frequency.
- The resistors' corner. The cell holds no resistor, and sign-off does not move
  the extracted wiring's resistance with the corner, so the equations hold none.
- The tail in oscillation. The supply current comes out 1.13 to 1.18 times the
  knee-current estimate, which the current's design margin covers.
- The residual in the margin, 13% to 18% after the gate resistance and the port
  capacitance, lies in the extracted G_neg, which the runs lower by about 20%
  against the view's 10%. The note *Predictions of howlsize against ngspice*
  holds each figure to ngspice and gives the misses with their causes.
