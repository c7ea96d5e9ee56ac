# Predictions of howlsize against ngspice on SKY130

## 1. The comparison

The sized SKY130 core (`designs/lcosc_sky130.toml`, the note *Sizing lcosc_core on
SKY130*) is predicted by the design equations (the note *Design equations of
lcosc_core*) and simulated by ngspice through `signoff sim`. `make compare-sim
KIT=sky130` runs the smallsignal, steady, startup and opinfo benches on the
schematic at tt, ss_hot and ff_cold, at both sensor ends (5.838 and 6.206 pF),
with no mismatch. `make compare KIT=sky130` sets the predictions beside those
figures, and the extracted view's predictions beside the extracted figures of the
sign-off run at the same corners and beside its 30 mismatch samples at tt.

Each figure is held to the bench figure listed below.

| figure | prediction | bench figure |
|---|---|---|
| gm_n, gm_p | gm of one pair device from the tables | opinfo `gm_n_ms`, `gm_p_ms` (mean of the two devices) |
| G_neg | (gm_n + gm_p - gds_n - gds_p) / 2, each gate behind R_g in the extracted view | smallsignal `gneg_ms`, -Re Y_core at f0 |
| margin | G_neg over the tank's Re Y at f0 | smallsignal `gneg_over_gtank` |
| f0 | the tank's upper mode with Cfix and the core's capacitance across the port | smallsignal `f0_ghz` |
| amplitude | min(4/pi I_tail Rp, the stack's voltage limit) | steady `vdiff_pk_v` |
| current | I_tail + I_ref | steady `idd_ma` |
| tau | 2 C_eff / (G_neg - G_tank) | startup `tau_ns`, the envelope's fit from 1% to 30% of its final amplitude |
| t90 | tau ln(0.9 A / v0) with the run's own v0 | startup `t90_ns` |

The error is the prediction over the bench figure, less one, so a prediction
below ngspice is negative. Each figure and corner is judged at the worse of the
two sensor ends, and more than 20% off is a miss. t90 is compared with the run's
own start level, `v0_mv`, the envelope extrapolated back to en. The equations'
level at en is replaced by it, and the bias delay is then inside v0. The equations'
own t90, from the kick's noise density and the bias delay, would be set against a
run whose start level depends on the kick that is drawn (0.035 and 0.017 mV for
two seeds at tt), so it is printed by `howlsize predict` but not judged here.

The figures come from `signoff sim signoff/lcosc_sky130.toml smallsignal steady
startup opinfo --corner tt,ss_hot,ff_cold --schematic --samples 0`, which
`make compare-sim` runs and keeps in `build/compare/sky130/figures.json` with a
sha256 of the design file, the cell netlist and the four decks. `make compare`
refuses figures whose hash differs from the current build.

## 2. Results

The table below is written by `howlsize compare --kit sky130` into
`build/compare/sky130/compare.md`. It comes from `make signoff KIT=sky130`
followed by `make compare KIT=sky130` on the build of commit cddd3ae, whose
design, netlist and decks are those of this release; the clean-clone CI of commit
8e89932 printed the same comparison, line for line. Each row is the worse of the
two sensor ends, and 'lost' is the change from the schematic figure to the
extracted one, in the runs and in the equations.

| figure | corner | Cs | predicted | ngspice | error | extracted predicted | sign-off | error | lost in the runs | lost predicted |
|---|---|---|---|---|---|---|---|---|---|---|
| gm_n mS | tt | 5.838p | 11.99 | 11.98 | +0.0% | | | | | |
| gm_n mS | ss_hot | 5.838p | 11.68 | 11.68 | +0.0% | | | | | |
| gm_n mS | ff_cold | 5.838p | 15.36 | 15.34 | +0.1% | | | | | |
| gm_p mS | tt | 5.838p | 8.135 | 8.133 | +0.0% | | | | | |
| gm_p mS | ss_hot | 5.838p | 7.509 | 7.507 | +0.0% | | | | | |
| gm_p mS | ff_cold | 5.838p | 9.116 | 9.096 | +0.2% | | | | | |
| gneg mS | tt | 5.838p | 9.182 | 9.069 | +1.2% | 8.209 | 7.188 | +14.2% | -20.7% | -10.6% |
| gneg mS | ss_hot | 5.838p | 9 | 8.898 | +1.1% | 8.085 | 7.169 | +12.8% | -19.4% | -10.2% |
| gneg mS | ff_cold | 5.838p | 10.92 | 10.76 | +1.6% | 9.811 | 8.521 | +15.1% | -20.8% | -10.2% |
| margin | tt | 5.838p | 4.532 | 4.383 | +3.4% | 3.472 | 3.049 | +13.9% | -30.5% | -23.4% |
| margin | ss_hot | 5.838p | 4.441 | 4.077 | +8.9% | 3.419 | 2.896 | +18.1% | -29.0% | -23.0% |
| margin | ff_cold | 5.838p | 5.396 | 5.473 | -1.4% | 4.153 | 3.761 | +10.4% | -31.3% | -23.0% |
| f0 GHz | tt | 6.206p | 4.429 | 4.356 | +1.7% | 3.961 | 3.969 | -0.2% | -9.1% | -10.8% |
| f0 GHz | ss_hot | 6.206p | 4.429 | 4.181 | +5.9% | 3.949 | 3.83 | +3.1% | -8.4% | -10.8% |
| f0 GHz | ff_cold | 6.206p | 4.433 | 4.543 | -2.4% | 3.952 | 4.068 | -2.9% | -10.4% | -10.8% |
| amplitude V | tt | 5.838p | 1.009 | 1.278 | -21.0% | 0.8649 | 0.9127 | -5.2% | -28.6% | -14.3% |
| amplitude V | ss_hot | 5.838p | 1.048 | 1.24 | -15.5% | 0.9023 | 0.9062 | -0.4% | -27.1% | -14.2% |
| amplitude V | ff_cold | 5.838p | 0.9734 | 1.338 | -27.2% | 0.8341 | 0.9336 | -10.7% | -30.2% | -14.3% |
| idd mA | tt | 5.838p | 1.864 | 2.176 | -14.3% | 1.864 | 2.097 | -11.1% | -3.6% | +0.0% |
| idd mA | ss_hot | 5.838p | 1.926 | 2.235 | -13.8% | 1.926 | 2.162 | -10.9% | -3.3% | +0.0% |
| idd mA | ff_cold | 5.838p | 1.806 | 2.147 | -15.9% | 1.806 | 2.061 | -12.4% | -4.0% | +0.0% |
| tau ns | tt | 6.206p | 0.3183 | 0.44 | -27.7% | 0.5103 | 0.7157 | -28.7% | +62.7% | +60.3% |
| tau ns | ss_hot | 6.206p | 0.3268 | 0.483 | -32.3% | 0.5263 | 0.7825 | -32.7% | +61.2% | +60.2% |
| tau ns | ff_cold | 6.206p | 0.2556 | 0.3521 | -27.4% | 0.4001 | 0.5653 | -29.2% | +60.6% | +56.5% |
| t90 ns | tt | 5.838p | 3.278 | 5.898 | -44.4% | 5.158 | 8.675 | -40.5% | +47.1% | +57.4% |
| t90 ns | ss_hot | 5.838p | 3.361 | 6.403 | -47.5% | 5.351 | 9.391 | -43.0% | +46.7% | +59.2% |
| t90 ns | ff_cold | 5.838p | 2.517 | 4.918 | -48.8% | 3.609 | 6.807 | -47.0% | +41.3% | +45.1% |

The median error of each figure over the three corners and both sensor ends is
listed below (the same run).

| figure | schematic | extracted |
|---|---|---|
| gm_n | +0.0% | |
| gm_p | +0.0% | |
| G_neg | +1.2% | +14.2% |
| margin | +3.4% | +14.3% |
| f0 | +1.7% | -0.2% |
| amplitude | -20.9% | -4.8% |
| current | -14.3% | -11.1% |
| tau | -27.5% | -29.1% |
| t90 | -47.1% | -43.0% |

The small-signal figures hold at the DC point: gm within 0.2%, G_neg within 1.6%
and the schematic margin within 9%. The f0 of the equations holds no corner of
the MIM capacitor (review finding 25), which is why it is 5.9% high at ss_hot and
2.4% low at ff_cold. The large-signal figures miss, and section 3 gives why.

## 3. Misses

Fourteen predictions are more than 20% off. Each stands in `signoff/pending` as
a `howlsize:predict:sky130/FIGURE/CORNER` row with its error, and `make compare`
fails when the misses it finds differ from the listed ones in either direction.

| row | error |
|---|---|
| howlsize:predict:sky130/amplitude/tt | -21.0% |
| howlsize:predict:sky130/amplitude/ff_cold | -27.2% |
| howlsize:predict:sky130/tau/tt | -27.7% |
| howlsize:predict:sky130/tau/ss_hot | -32.3% |
| howlsize:predict:sky130/tau/ff_cold | -27.4% |
| howlsize:predict:sky130/t90/tt | -44.4% |
| howlsize:predict:sky130/t90/ss_hot | -47.5% |
| howlsize:predict:sky130/t90/ff_cold | -48.8% |
| howlsize:predict:sky130/tau_extracted/tt | -28.7% |
| howlsize:predict:sky130/tau_extracted/ss_hot | -32.7% |
| howlsize:predict:sky130/tau_extracted/ff_cold | -29.2% |
| howlsize:predict:sky130/t90_extracted/tt | -40.5% |
| howlsize:predict:sky130/t90_extracted/ss_hot | -43.0% |
| howlsize:predict:sky130/t90_extracted/ff_cold | -47.0% |

The causes were measured on the schematic at Cs = 5.838 pF with copies of the
compare-sim decks that carry zero-volt probes in the drains of MT and the pair
devices and at the tank port, run at the bench's step and at 1 ps. The figures
of this section come from `doc/prediction_study/run_all.py --jobs 4` (98 ngspice
runs, 36 s on four cores) on the compare-sim folders of the run named in
section 2, except the time constant of 1.87 ns, which is Cox (Rsub + 1/gm_p) from the tank file and the opinfo gm_p. The extracted netlist
was not studied, so the extracted rows are explained by the schematic's causes,
which give the same ratio to the equations there.

### 3.1 Amplitude

The equations give the amplitude as 4/pi I_tail Rp with the DC tail current at
the tool's f0. In oscillation the tail node lifts from 0.213 V to a mean of
0.490 V at tt, and MT, at L = 0.2 um near its knee, carries 1.918 mA against
1.605 mA at the DC point. The in-phase fundamental of the core's current is also
1.096 times 4/pi of its mean, mostly from the 2f content of the PMOS pair, which
has no tail. The tank's Rp at the oscillation frequency and the peak-to-fundamental
ratio of the waveform work the other way. The factors that make up the ratio of
ngspice to the equations are listed below.

| factor | tt | ss_hot | ff_cold |
|---|---|---|---|
| ngspice over the equations | 1.266 | 1.183 | 1.374 |
| MT's current in oscillation over DC | 1.195 | 1.186 | 1.222 |
| in-phase fundamental over 4/pi times the mean | 1.096 | 1.087 | 1.106 |
| Rp at the oscillation frequency over Rp at the tool's f0 | 0.985 | 0.933 | 1.038 |
| mean half-cycle peak over the fundamental | 0.981 | 0.984 | 0.978 |

The term that closes it is a stack solved on cycle-averaged currents: with the
swing V_cm ± (V1/2) cos θ on the two tank nodes, V_tail and V_cm follow from
<i_MN1 + i_MN2> = <i_MP1 + i_MP2> = I_MT(vb, V_tail), and V1 from the balance
I_1(V1) = V1 / Rp(f_osc). The core driven by ideal sines of the measured V1 and
f_osc reproduced the oscillating V_cm, V_tail, MT's current and I_1 within 0.5%.
It needs table points with the pair's drain below its source, which the tables do
not hold. A fixed tail lift in proportion to the swing does not serve: its factor
moved from 0.56 to 0.31 between I_ref of 200 and 320 uA at tt. On the extracted
netlist the amplitude is within 11%, because the runs lose 27% to 30% of it to
extraction against the equations' 14%, which offsets most of the missing current.
What the extracted netlist loses there was not studied.

### 3.2 Supply current

The current is 14% to 16% low and within the bound. Of the 312 uA missing at tt,
304 uA is MT's current at the mean tail voltage in oscillation and 8 uA its
dynamic part, so the cycle-averaged stack of section 3.1 closes this figure too
(left under 0.3% in the driven runs).

### 3.3 Growth time constant

The equations take tau from the small-signal G_neg at the DC point. With the bias
held at that point from the start, the transient growth matches the AC rate of
the schematic within 0.4%, so the small-signal figures are right. In the bench
the envelope grows while the tank's common mode still settles: at 1% to 5% of the
final amplitude it is 58 mV (tt), 59 mV (ss_hot) and 64 mV (ff_cold) above its DC
point, because the inductor's Cox discharges through Rsub with a time constant
near Cox (Rsub + 1/gm_p), 1.87 ns. The PMOS pair is then short of its V_SG, and
G_neg with the common mode held at those levels falls by 12.9%, 11.0% and 13.7%.
Above 10% of the final amplitude the pair compresses. The shares of the ratio of
ngspice to the equations are listed below.

| factor | tt | ss_hot | ff_cold |
|---|---|---|---|
| ngspice over the equations | 1.370 | 1.477 | 1.364 |
| common mode still settling | 1.179 | 1.136 | 1.200 |
| compression in the window | 1.064 | 1.070 | 1.186 |
| C_eff (the MIM corner and the core's own 0.27 pF against 0.23 pF) | 1.040 | 1.145 | 0.945 |
| G_neg and G_tank of the equations | 1.022 | 1.038 | 1.012 |
| the bench's step (14.1 ps against 1 ps) | 1.023 | 1.019 | 1.003 |

The terms that close it are G_neg taken at the common mode of the fit window,
ΔV_cm(t) ≈ ΔV_cm,0 exp(-t / τ_cm) with τ_cm near Cox (Rsub + 1/gm_p), and C_eff
with the corner's MIM value. With those the AC tau comes to 0.396, 0.443 and
0.286 ns against the 1 ps fits of 0.429, 0.477 and 0.350 ns, and the rest is the
compression, which the large-signal I_1(V1)/V1 of section 3.1 would give.

### 3.4 Start-up time

With the run's own start level, t90 is 40% to 49% short. It carries the tau miss,
and the growth from 30% to 90% of the final amplitude is slower than the
exponential envelope of the equations: at tt the run's own tau and v0 give
4.59 ns to the 90% level against its 5.90 ns. The equations' own t90, from the
kick's noise density and a bias delay of 3.9 ns, lands near the extracted figures
(8.48 ns against 8.67 ns at tt, 7.85 ns against 6.79 ns at ff_cold) only because
the missing growth time and the bias delay offset each other. The runs show less
of that delay, since MT's gate is at 99% of its final voltage 1.5 ns after en at
tt. The sizer's t90 row is therefore held by a figure
that is right for the wrong reasons. On this core it has no weight, since t90 is
under 10 ns against the 100 ns limit.

## 4. Extraction

The equations' extracted view adds the pair's gate resistance (49.1 and 39.4 ohm
for MN and MP) and 0.30 pF across the port. The f0 it loses, 10.8%, matches the
runs' 8.4% to 10.4%, so the port capacitance is right. G_neg loses 10.2% to 10.6%
in the equations against 19.4% to 20.8% in the runs, so the extracted margin is
predicted 10% to 18% high although the schematic margin holds within 9%. The
gate resistance accounts for about half of the conductance the extracted netlist
loses. The rest was not studied; the series resistance of the sources, the drains
and the wiring is not in the view. The sizer's design margin of 1.2 on the start margin covers
this on the sized core (review finding 23).

## 5. Mismatch

The 30 extracted samples of the sign-off run at tt are set against the nominal
extracted prediction below (the same run as section 2).

| figure | Cs | predicted | mean of the samples | error | worst sample |
|---|---|---|---|---|---|
| margin | 5.838 pF | 3.472 | 3.025 | +14.8% | 2.911 |
| margin | 6.206 pF | 3.490 | 3.042 | +14.7% | 2.927 |
| amplitude | 5.838 pF | 0.8649 V | 0.9048 V | -4.4% | 0.8626 V |
| amplitude | 6.206 pF | 0.8687 V | 0.9087 V | -4.4% | 0.8668 V |

The mean is judged against the bound. The worst sample lies 3.8% below the mean
for the margin and 4.7% for the amplitude. The equations hold no mismatch, so
that spread is not predicted.

## 6. Exact check and the planted fault

The exact check feeds ngspice's own gm and gds of the pair (opinfo) and the
smallsignal bench's Re Y_tank at tt into the tool's margin function and holds the
result to the bench's margin within 5%, whatever the other misses are. It gives
4.4362 against 4.3835 (+1.20%) at 5.838 pF and 4.4502 against 4.3974 at 6.206 pF.

The fault `tank_loss_factor` (a patch to a copy that drops the 2 in the tool's
2 G_tank) is entered in `signoff/lcosc_sky130.toml` with the command `make
compare-corners KIT=sky130`, which judges from `build/compare/sky130/` alone. On
the patched copy of the same sign-off run the exact check read 8.8725 against
4.3835, a factor of 2.024, and the schematic margin became a miss at all three
corners (+97% to +118%). On the clean copy the command passed.

## 7. What was run

| run | what it gives |
|---|---|
| `make signoff KIT=sky130` (compare-sim, then sign-off with the fault), commit cddd3ae | the schematic figures, the extracted figures and samples, the fault |
| `make compare KIT=sky130` on that build | the tables of sections 2, 5 and 6 |
| `tests/test_compare_runs.py` | two kick draws (seeds 4150 and 4151, start levels 0.035 and 0.017 mV) judged alike, t90 errors -44.2% and -43.0% |
| the study in `doc/prediction_study/` | the factors of section 3 |

The comparison does not run at sf, fs or the crossings, and the leakage is held
against the standby bench only in pytest, where it is a listed miss
(`howlsize:tests:core/leakage_against_standby`). SG13G2 is not compared yet
(`howlsize:compare:sg13g2`).
