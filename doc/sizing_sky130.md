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
| MT: L, shared with MD | 0.15, 0.2, 0.3 and 0.4 um |
| MT: fingers | multiples of 4, so that its width can be halved |
| MD: fingers and finger width | 2 or 4 fingers, a listed width up to MT's |
| I_ref | 20 to 400 uA in 1 uA steps |

The pair's gm/ID is not a separate variable: it follows from the current and the
pair's width, and the equations read it from the tables at each corner. The drawn
fingers, with the six dummies the rows end in, stay within the kit's cap of 96.
The pass gate, the hold-off device and the enable inverter are not sized; they keep
the first core's sizes, listed in the kit's `[size.fixed]`.

A design meets a row when the equations' extracted view holds the row's limit with
its design margin at all five corners of the specification and at the two
temperature crossings (ss at -40 C, ff at 85 C), at both sensor ends, with the
upper mode dominant. One rule comes from the plan rather than the specification:
the extracted upper mode stays between 2.5 and 4 GHz at every corner, the band
that *howlsize architecture*, section 2.2, sets for the next release's counter and
prescaler.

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
core's tt f0 at 3.961 GHz against 3.969 GHz extracted. The amplitude and the
supply current use the tail current in oscillation: where MT is in triode at the
DC point, the swing lifts the tail node at least to MT's saturation voltage, so
MT carries its knee current (at ss, -40 C: 1.41 mA against 0.81 mA at the DC
point).

The design margins, in the kit's `[size.margins]` and written into the design
file, are listed below.

| row | margin | reason |
|---|---|---|
| start_margin | x 1.2 | the first core's extracted margin came out at 0.85 to 0.92 of the extracted view; mismatch at tt cost 3% more |
| tank_amplitude | x 1.15 | the first core's amplitude was 0.98 to 1.12 times the extracted view's |
| startup_time | / 2 | t90 came out up to 1.4 times the view's |
| core_current | / 1.2 | the current came out 1.10 times the view's |
| disabled_leakage | / 10 | the standby bench reads 4.6 times the off-currents |

A first try at x 1.3 on the start margin ended with no design inside the band and the
cap: at Cfix 14.5 um the margin at ss, -40 C fell 6% short of 2.6 at any
reference current, and every smaller Cfix put f0 above 4 GHz. At x 1.2 the
search closes, and the sign-off and the crossings (sections 3 and 4) show that
1.2 was enough on this core: the least extracted margin is 2.03, at ss, -40 C,
against its prediction of 2.40 (0.85).

## 3. The sized core

The sizer's run of commit 368250e's tree (`howlsize size --kit sky130`, 394
designs judged in 4 passes) gave the sizes below, beside the first, hand-sized
core.

| device | sized: fingers x W (um), L (um) | first core |
|---|---|---|
| MN1, MN2 | 16 x 8, 0.15 | 12 x 8, 0.15 |
| MP1, MP2 | 20 x 8, 0.15 | 16 x 9, 0.15 |
| MT | 8 x 8, 0.2 | 24 x 12, 0.3 |
| MD | 2 x 4, 0.2 | 2 x 12, 0.3 |
| Cfix | two 14 x 14 um MIMs, 0.80 pF | two 15.6 x 15.6 um MIMs, 0.99 pF |
| I_ref | 258 uA, mirror ratio 8 | 190 uA, ratio 12 |

The design draws 93 fingers with its dummies. What bound each size, as the
sizer prints it (each neighbour judged at the same 258 uA):

| size | value | one step down | one step up |
|---|---|---|---|
| Cfix side | 14.0 um | 13.5: f0 4.03 GHz at ss, -40 C, over the band | 14.5: start margin 2.35 at ss, -40 C |
| MN fingers | 16 | 12: f0 4.002 GHz at ss, -40 C, just over the band | over the finger cap |
| MP fingers | 20 | 16: start margin 2.23 at ss, -40 C | over the finger cap |
| MT fingers | 8 | 4: start margin 1.75 at ss, -40 C | over the finger cap |
| MD fingers | 2 | end of its list | 4: start margin 1.85 at ss, -40 C |
| MN, MP L | 0.15 um | end of its list | 0.2: start margin 2.38 (MN) and 1.16 (MP) at ss, -40 C |
| MT and MD L | 0.2 um | 0.15: start margin 2.38 at ss, -40 C | 0.3: start margin 2.39 at ss, -40 C |
| finger widths | 8 um | 4 um: over the finger cap | end of its list |
| MD finger width | 4 um | end of its list | 8: start margin 1.76 at ss, -40 C |
| MN/MT trade | 16/8 | 12/16: f0 4.000 GHz at ss, -40 C, just over the band | MT would have no fingers |
| MP/MT trade | 20/8 | 16/16: supply current 3.40 mA at ss_hot (target 3.33) | MT would have no fingers |
| MN/MP trade | 16/20 | 12/24: start margin 2.37 at ss, -40 C | 20/16: start margin 2.33 at ss, -40 C |

The start margin at ss, -40 C binds the design (2.402 against 2.4), with the band
and the finger cap on the other side. The supply current is 2.054 mA at ff, 85 C
(tail in oscillation and the reference), the amplitude's least is 0.761 V at
ss, -40 C, and the halved-tail margin is 2.02 to 2.39 at the specification's
corners and the amplitude 0.44 to 0.49 V.

The sizer takes 9.4 s of processor time on one core from the tables
(`taskset -c 6 .venv/bin/python -m howlsize.cli size --kit sky130 --out FILE`, the
8-core development machine otherwise idle), within the aim of 10 s. Before the
Lagrange weights were computed in a plain loop it took 11.9 s.

### 3.1 Sign-off

`make signoff KIT=sky130` on the same tree, 8 cores: SIGNOFF PASS, DRC, LVS, PEX,
spec, rebuilt and faults passed (119 s wall). Every row that the first core met is
met again. The table below sets the extracted view of the design file beside that
run's figures; it was printed by `.venv/bin/python doc/design_equations_table.py
VALUES_CSV` from the run's `values.csv`.

| corner | Cs (pF) | start_margin (tool) | start_margin (sign-off) | startup_time (tool) | startup_time (sign-off) | tank_amplitude (tool) | tank_amplitude (sign-off) | core_current (tool) | core_current (sign-off) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.838 | 3.47 | 3.05 | 8.5 | 8.7 | 0.865 | 0.913 | 1.86 | 2.10 |
| tt | 6.206 | 3.49 | 3.07 | 8.4 | 8.6 | 0.869 | 0.917 | 1.86 | 2.10 |
| ss_hot | 5.838 | 3.42 | 2.90 | 8.3 | 9.4 | 0.898 | 0.902 | 1.93 | 2.16 |
| ss_hot | 6.206 | 3.44 | 2.91 | 8.3 | 9.3 | 0.902 | 0.906 | 1.93 | 2.16 |
| ff_cold | 5.838 | 4.15 | 3.76 | 7.9 | 6.8 | 0.834 | 0.934 | 1.81 | 2.06 |
| ff_cold | 6.206 | 4.17 | 3.78 | 7.8 | 6.8 | 0.838 | 0.937 | 1.81 | 2.06 |
| sf | 5.838 | 3.39 | 2.97 | 9.0 | 8.8 | 0.834 | 0.896 | 1.80 | 2.07 |
| sf | 6.206 | 3.41 | 2.98 | 9.0 | 8.7 | 0.837 | 0.900 | 1.80 | 2.07 |
| fs | 5.838 | 3.53 | 3.12 | 8.0 | 8.7 | 0.892 | 0.922 | 1.92 | 2.14 |
| fs | 6.206 | 3.55 | 3.14 | 8.0 | 8.7 | 0.896 | 0.926 | 1.92 | 2.14 |

Over 30 mismatch samples at tt the least start margin is 2.91 and the least
amplitude 0.863 V (sample 23, Cs = 5.838 pF); the disabled leakage is 0.14 nA.
The tail faults are caught: with MT's fingers halved the extracted margin falls to
1.71 (ss_hot, 5.838 pF; predicted 2.05) and the amplitude to 0.370 V (sf; predicted
0.45 V). The first core, for comparison, had 2.79 as its least margin and drew
2.27 mA; the sized core draws 2.16 mA at most.

The extracted margin is 0.85 to 0.91 of the view's, the amplitude 1.00 to 1.12
times it, the current 1.11 to 1.15 times it (the tail carries more in oscillation
than the view's knee-current estimate), and t90 0.86 to 1.13 times it.

### 3.2 DC stack against an `.op`

`signoff sim signoff/lcosc_sky130.toml opinfo --schematic --samples 0` at the five
corners, and at the crossings (section 4), against `howlsize predict`:

| corner | MT current, tool | MT current, `.op` | v(tail), tool | v(tail), `.op` |
|---|---|---|---|---|
| sf | 1.5467 mA | 1.5458 mA | 0.1915 V | 0.1916 V |
| ss, -40 C | 0.8085 mA | 0.8087 mA | 0.0533 V | 0.0532 V |
| tt | 1.6060 mA | 1.6052 mA | 0.2129 V | 0.2130 V |

The limits are 5% in current and 10 mV in v(tail); the same check runs in pytest
(`tests/test_core_runs.py`). MT is in saturation at every corner of the
specification, with 36 mV to spare at ss_hot and 38 mV at sf (`.op`), and in
triode at ss, -40 C.

## 4. Crossings

The crossings were run with the shortest benches and the startup bench on the
extracted layout,
`signoff sim signoff/crossings_sky130.toml smallsignal steady startup --samples 0
--corner ss_cold,ff_hot,ss_low_rc,ff_high_rc`, and the opinfo bench on the
schematic with `--schematic`. Their figures are in the note *lcosc_core on SKY130:
runs at the crossings*. Every crossing meets every row: the least margin is 2.03
(ss, -40 C; predicted 2.40), the greatest t90 13.5 ns, the least amplitude
0.834 V and the greatest current 2.14 mA.

## 5. What the equations miss

- The passives' corners. The equations hold no R and C corner, so the extracted
  f0 spreads more than predicted: 3.84 GHz at ss_hot (high R and C) and
  4.08 GHz at ff_cold (low), against 3.96 GHz predicted at both; at the ss, low R
  and C crossing it is 4.11 GHz. The band rule holds in the equations' view only;
  the extracted f0 is up to 2.9% above the plan's 4 GHz at ff_cold and at the
  ss, low R and C crossing, and the steady oscillation runs at up to 4.22 GHz. No
  row of the specification reads the frequency.
- The tail in oscillation. The knee-current estimate is low by 11% to 15% in the
  supply current, which the current's design margin covers.
- The residual in the margin, 10% to 18% after the gate resistance and the port
  capacitance, lies in the extracted G_neg, which the runs lower by about 20%
  against the view's 10%. The note *Predictions of howlsize against ngspice*
  holds each figure to ngspice and gives the misses with their causes.
