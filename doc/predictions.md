# Predictions of howlsize against ngspice

## 1. The comparison

The sized core of each kit (`designs/lcosc_sky130.toml` and
`designs/lcosc_sg13g2.toml`, the notes *Sizing lcosc_core on SKY130* and *Sizing
lcosc_core on SG13G2*) is predicted by the design equations (the note *Design
equations of lcosc_core*) and simulated by ngspice through `signoff sim`. `make
compare-sim KIT=...` runs the smallsignal, steady, startup and opinfo benches on
the schematic at tt, ss_hot and ff_cold, at both sensor ends (5.838 and
6.206 pF), with no mismatch. `make compare KIT=...` sets the predictions beside
those figures, and the extracted view's predictions beside the extracted figures
of the sign-off run at the same corners and beside its 30 mismatch samples at tt.
Both kits are compared in CI, the first before sign-off and the second after it.

Each figure is held to the bench figure listed below.

| figure | prediction | bench figure |
|---|---|---|
| gm_n, gm_p | gm of one pair device from the tables | opinfo `gm_n_ms`, `gm_p_ms` (mean of the two devices) |
| G_neg | (gm_n + gm_p - gds_n - gds_p) / 2, each gate behind R_g in the extracted view | smallsignal `gneg_ms`, -Re Y_core at f0 |
| margin | G_neg over the tank's Re Y at f0 | smallsignal `gneg_over_gtank` |
| f0 | the tank's upper mode with Cfix at the corner's passive corner and the core's capacitance across the port | smallsignal `f0_ghz` |
| amplitude | min(4/pi I_tail Rp, the stack's voltage limit), with I_tail at least MT's current at its saturation voltage | steady `vdiff_pk_v` |
| current | I_tail + I_ref | steady `idd_ma` |
| tau | 2 C_eff / (G_neg - G_tank) | startup `tau_ns`, the envelope's fit from 1% to 30% of its final amplitude |
| t90 | tau ln(0.9 A / v0) with the run's own v0 | startup `t90_ns` |

The error is the prediction over the bench figure, less one, so a prediction
below ngspice is negative. Each figure and corner is judged at the worse of the
two sensor ends, and more than 20% off is a miss. Each miss stands in
`signoff/pending` as a `howlsize:predict:KIT/FIGURE/CORNER` row with its error
and cause, and `make compare` fails when the misses it finds differ from the
listed ones in either direction.

t90 is compared with the run's own start level, `v0_mv`, the envelope
extrapolated back to en. The equations' level at en is replaced by it, and the
bias delay is then inside v0. The equations' own t90, from the kick's noise
density and the bias delay, would be set against a run whose start level depends
on the kick that is drawn (0.037 and 0.016 mV for two seeds at tt on SKY130), so
it is printed by `howlsize predict` but not judged here.

The figures come from `signoff sim signoff/lcosc_KIT.toml smallsignal steady
startup opinfo --corner tt,ss_hot,ff_cold --schematic --samples 0`, which `make
compare-sim` runs and keeps in `build/compare/KIT/figures.json` with a sha256 of
the design file, the cell netlist and the four decks. `make compare` refuses
figures whose hash differs from the current build.

## 2. Results on SKY130

The table below is written by `howlsize compare --kit sky130` into
`build/compare/sky130/compare.md`. It comes from `make signoff KIT=sky130`
followed by `make compare KIT=sky130` on the tree of commit ab2767c. Each row is
the worse of the two sensor ends, and 'lost' is the change from the schematic figure to the
extracted one, in the runs and in the equations.

| figure | corner | Cs | predicted | ngspice | error | extracted predicted | sign-off | error | lost in the runs | lost predicted |
|---|---|---|---|---|---|---|---|---|---|---|
| gm_n mS | tt | 5.838p | 13.26 | 13.25 | +0.0% | | | | | |
| gm_n mS | ss_hot | 5.838p | 12.76 | 12.76 | +0.0% | | | | | |
| gm_n mS | ff_cold | 5.838p | 17.27 | 17.24 | +0.1% | | | | | |
| gm_p mS | tt | 5.838p | 8.835 | 8.834 | +0.0% | | | | | |
| gm_p mS | ss_hot | 5.838p | 8.118 | 8.116 | +0.0% | | | | | |
| gm_p mS | ff_cold | 5.838p | 9.909 | 9.886 | +0.2% | | | | | |
| gneg mS | tt | 5.838p | 10.09 | 9.957 | +1.3% | 9.072 | 7.965 | +13.9% | -20.0% | -10.1% |
| gneg mS | ss_hot | 5.838p | 9.796 | 9.68 | +1.2% | 8.905 | 7.859 | +13.3% | -18.8% | -9.1% |
| gneg mS | ff_cold | 5.838p | 12.14 | 11.94 | +1.7% | 10.89 | 9.546 | +14.1% | -20.1% | -10.3% |
| margin | tt | 5.838p | 4.977 | 4.809 | +3.5% | 3.836 | 3.363 | +14.1% | -30.1% | -22.9% |
| margin | ss_hot | 5.838p | 4.572 | 4.432 | +3.2% | 3.58 | 3.162 | +13.2% | -28.7% | -21.7% |
| margin | ff_cold | 5.838p | 6.328 | 6.073 | +4.2% | 4.839 | 4.187 | +15.6% | -31.1% | -23.5% |
| f0 GHz | tt | 6.206p | 4.428 | 4.353 | +1.7% | 3.948 | 3.944 | +0.1% | -9.4% | -10.8% |
| f0 GHz | ss_hot | 6.206p | 4.239 | 4.179 | +1.4% | 3.83 | 3.832 | -0.0% | -8.5% | -9.9% |
| f0 GHz | ff_cold | 6.206p | 4.636 | 4.54 | +2.1% | 4.088 | 4.051 | +0.9% | -10.8% | -11.8% |
| amplitude V | tt | 5.838p | 1.146 | 1.385 | -17.3% | 0.9822 | 1.02 | -3.7% | -26.4% | -14.3% |
| amplitude V | ss_hot | 5.838p | 1.114 | 1.346 | -17.3% | 0.9596 | 1.005 | -4.5% | -25.3% | -13.8% |
| amplitude V | ff_cold | 5.838p | 1.177 | 1.445 | -18.5% | 1.003 | 1.045 | -4.0% | -27.6% | -14.8% |
| idd mA | tt | 5.838p | 2.127 | 2.5 | -14.9% | 2.127 | 2.436 | -12.6% | -2.6% | +0.0% |
| idd mA | ss_hot | 5.838p | 2.177 | 2.562 | -15.0% | 2.177 | 2.505 | -13.1% | -2.2% | +0.0% |
| idd mA | ff_cold | 5.838p | 2.076 | 2.47 | -15.9% | 2.076 | 2.398 | -13.4% | -2.8% | +0.0% |
| tau ns | tt | 6.206p | 0.2829 | 0.3876 | -27.0% | 0.4491 | 0.6284 | -28.5% | +63.0% | +57.9% |
| tau ns | ss_hot | 6.206p | 0.3297 | 0.4267 | -22.7% | 0.5096 | 0.6899 | -26.1% | +61.0% | +53.6% |
| tau ns | ff_cold | 6.206p | 0.2007 | 0.302 | -33.6% | 0.318 | 0.4878 | -34.8% | +61.5% | +58.5% |
| t90 ns | tt | 6.206p | 2.897 | 5.235 | -44.7% | 4.458 | 7.448 | -40.1% | +42.5% | +51.5% |
| t90 ns | ss_hot | 6.206p | 3.366 | 5.717 | -41.1% | 5.08 | 8.113 | -37.4% | +42.3% | +50.3% |
| t90 ns | ff_cold | 6.206p | 2.016 | 4.393 | -54.1% | 2.918 | 5.85 | -50.1% | +33.4% | +43.3% |

The median error of each figure over the three corners and both sensor ends is
listed below (the same run).

| figure | schematic | extracted |
|---|---|---|
| gm_n | +0.0% | |
| gm_p | +0.0% | |
| G_neg | +1.3% | +13.9% |
| margin | +3.5% | +13.9% |
| f0 | +1.7% | +0.1% |
| amplitude | -17.3% | -3.9% |
| current | -15.0% | -13.1% |
| tau | -26.6% | -28.4% |
| t90 | -44.2% | -39.8% |

The small-signal figures hold at the DC point: gm within 0.2%, G_neg within 1.7%
and the schematic margin within 4.2%. The equations take Cfix at each corner's
passive corner (the high MIM at ss_hot, the low one at ff_cold), and f0 holds
within 2.1% at every corner. The amplitude and the current are 15% to 19% low and
inside the bound. The growth figures miss, and section 3 gives why.

## 3. Misses on SKY130

Twelve predictions are more than 20% off, each listed in `signoff/pending`.

| row | error |
|---|---|
| howlsize:predict:sky130/tau/tt | -27.0% |
| howlsize:predict:sky130/tau/ss_hot | -22.7% |
| howlsize:predict:sky130/tau/ff_cold | -33.6% |
| howlsize:predict:sky130/t90/tt | -44.7% |
| howlsize:predict:sky130/t90/ss_hot | -41.1% |
| howlsize:predict:sky130/t90/ff_cold | -54.1% |
| howlsize:predict:sky130/tau_extracted/tt | -28.5% |
| howlsize:predict:sky130/tau_extracted/ss_hot | -26.1% |
| howlsize:predict:sky130/tau_extracted/ff_cold | -34.8% |
| howlsize:predict:sky130/t90_extracted/tt | -40.1% |
| howlsize:predict:sky130/t90_extracted/ss_hot | -37.4% |
| howlsize:predict:sky130/t90_extracted/ff_cold | -50.1% |

The causes were measured on the schematic at Cs = 5.838 pF with copies of the
compare-sim decks that carry zero-volt probes in the drains of MT and the pair
devices and at the tank port, run at the bench's step and at 1 ps. The figures
of this section come from `doc/prediction_study/run_all.py --kit sky130 --jobs 4`
(98 ngspice runs, 69 s with four at once) on the compare-sim folders of the run
named in section 2. The extracted netlist was not studied, so the extracted rows
are explained by the schematic's causes, whose tau errors lie within 3.4 points
of the extracted ones.

### 3.1 Amplitude

The amplitude is within the bound, but its cause also sets the current. The
equations give the amplitude as 4/pi I_tail Rp with the DC tail current at the
tool's f0. In oscillation the tail node lifts from 0.195 V to a mean of 0.436 V
at tt, and MT, at L = 0.2 um near its knee, carries 2.198 mA against 1.824 mA at
the DC point. The in-phase fundamental of the core's current is also 1.047 times
4/pi of its mean. The tank's Rp at the oscillation frequency and the
peak-to-fundamental ratio of the waveform work the other way. The factors that
make up the ratio of ngspice to the equations are listed below.

| factor | tt | ss_hot | ff_cold |
|---|---|---|---|
| ngspice over the equations | 1.209 | 1.208 | 1.228 |
| MT's current in oscillation over DC | 1.205 | 1.205 | 1.224 |
| in-phase fundamental over 4/pi times the mean | 1.047 | 1.042 | 1.053 |
| Rp at the oscillation frequency over Rp at the tool's f0 | 0.979 | 0.980 | 0.977 |
| mean half-cycle peak over the fundamental | 0.979 | 0.982 | 0.976 |

The term that closes it is a stack solved on cycle-averaged currents: with the
swing V_cm ± (V1/2) cos θ on the two tank nodes, V_tail and V_cm follow from
<i_MN1 + i_MN2> = <i_MP1 + i_MP2> = I_MT(vb, V_tail), and V1 from the balance
I_1(V1) = V1 / Rp(f_osc). The core driven by ideal sines of the measured V1 and
f_osc reproduced the oscillating V_cm, MT's current and I_1 within 0.7% and
V_tail within 1.6%. It needs table points with the pair's drain below its source,
which the tables do not hold. A fixed tail lift in proportion to the swing does
not serve: its factor is 0.46, 0.34 and 0.25 at I_ref of 242, 303 and 364 uA at
tt. On the extracted netlist the amplitude is 3.7% to 4.5% low, because the runs
lose 25% to 28% of it to extraction against the equations' 14% to 15%, which
offsets most of the missing current. What the extracted netlist loses there was
not studied.

### 3.2 Supply current

The current is 15% to 16% low and within the bound. Of the 373 uA missing at tt,
365 uA is MT's current at the mean tail voltage in oscillation and 9 uA its
dynamic part, so the cycle-averaged stack of section 3.1 closes this figure too
(left under 0.3% in the driven runs).

### 3.3 Growth time constant

The equations take tau from the small-signal G_neg at the DC point. With the bias
held at that point from the start, the transient growth matches the AC rate of
the schematic within 0.5%, so the small-signal figures are right. In the bench
the envelope grows while the tank's common mode still settles: at 1% to 5% of the
final amplitude it is 60 mV (tt), 60 mV (ss_hot) and 62 mV (ff_cold) above its DC
point, because the inductor's Cox discharges through Rsub. The excess decays with
1.01 ns between 1 and 2.5 ns after en at tt, faster than Cox (Rsub + 1/gm_p) of
1.84 ns from the tank file and the opinfo gm_p. The PMOS pair is then short of its
V_SG, and G_neg with the common mode held at those levels falls by 11.7%, 9.8% and
11.3%. Above 10% of the final amplitude the pair compresses. The shares of the
ratio of ngspice to the equations are listed below.

| factor | tt | ss_hot | ff_cold |
|---|---|---|---|
| ngspice over the equations | 1.355 | 1.315 | 1.491 |
| common mode still settling | 1.140 | 1.141 | 1.202 |
| compression in the window | 1.087 | 1.058 | 1.148 |
| C_eff (the core's own 0.27 pF against 0.23 pF at tt) | 1.041 | 1.035 | 1.050 |
| C_eff and G_tank at the MIM corner | 1.000 | 1.000 | 1.000 |
| G_neg and G_tank of the equations | 1.022 | 1.021 | 1.025 |
| the bench's step (14.1 ps against 1 ps) | 1.024 | 1.028 | 1.000 |

At ss_hot the probed copy at the bench's step keeps one more half-cycle peak
under 30% of the final amplitude than the compare-sim run, so its fit is 1.9% longer
(0.436 against 0.428 ns) and the ratio is 1.315 against the comparison's 1.291.

The MIM terms are 1.000 because the equations hold the corner's MIM on SKY130.
One MIM measures 0.453 pF at ss_hot and 0.352 pF at ff_cold against 0.400 pF at
tt, which gives the equations' Cfix at each corner within 0.01%. At ff_cold the
low MIM lowers C_eff by 10%, and the equations' tau with it. With the typical MIM
the equations would overstate C_eff at ff_cold, which would offset part of the tau
and t90 misses (tau 0.225 ns, -25.5%, and t90 -48.8% at 6.206 pF, against -33.6%
and -54.1%).

The terms that close it are G_neg taken at the common mode of the fit window and
ΔV_cm(t) ≈ ΔV_cm,0 exp(-t / τ_cm) with τ_cm near 1 ns (1.01 ns at tt, 1.10 ns at
ss_hot). With those the AC tau comes to 0.345, 0.391 and 0.245 ns against the
1 ps fits of 0.376, 0.425 and 0.301 ns, and the rest is the compression, which
the large-signal I_1(V1)/V1 of section 3.1 would give.

### 3.4 Start-up time

With the run's own start level, t90 is 41% to 54% short. It carries the tau miss,
and the growth from 30% to 90% of the final amplitude is slower than the
exponential envelope of the equations: at tt the run's own tau and v0 give
4.06 ns to the 90% level against its 5.22 ns, and the run takes 1.48 ns from 30%
to 90% against 0.42 ns for the exponential. The equations' own t90, from the
kick's noise density and a bias delay of 3.5 ns, lands near the extracted figures
(7.55 ns against 7.45 ns at tt, 6.67 ns against 5.85 ns at ff_cold) only because
the missing growth time and the bias delay offset each other. The runs show less
of that delay, since MT's gate is at 99% of its final voltage 1.6 ns after en at
tt. The sizer's t90 row is therefore held by a figure
that is right for the wrong reasons. On this core it has no weight, since t90 is
under 10 ns against the 100 ns limit.

## 4. Results on SG13G2

The table below is written by `howlsize compare --kit sg13g2` into
`build/compare/sg13g2/compare.md`. It comes from `make signoff KIT=sg13g2`
followed by `make compare KIT=sg13g2` on the build of commit 460e820, but for the
amplitude and current rows. Those depend on the steady bench's window of 22 to
30 ns and come from the same commands on the tree of commit ab2767c. The columns
are those of section 2. A second run of the same build on two cores gave the same
table but for the last digit of three extracted figures (G_neg 8.007 mS at
ff_cold, the predicted t90 5.763 ns at ff_cold and the tau error -25.9% at
ss_hot).

| figure | corner | Cs | predicted | ngspice | error | extracted predicted | sign-off | error | lost in the runs | lost predicted |
|---|---|---|---|---|---|---|---|---|---|---|
| gm_n mS | tt | 5.838p | 9.509 | 9.5 | +0.1% | | | | | |
| gm_n mS | ss_hot | 5.838p | 7.978 | 7.97 | +0.1% | | | | | |
| gm_n mS | ff_cold | 5.838p | 11.25 | 11.24 | +0.0% | | | | | |
| gm_p mS | tt | 5.838p | 5.481 | 5.477 | +0.1% | | | | | |
| gm_p mS | ss_hot | 5.838p | 4.674 | 4.67 | +0.1% | | | | | |
| gm_p mS | ff_cold | 5.838p | 6.426 | 6.426 | +0.0% | | | | | |
| gneg mS | tt | 5.838p | 7.077 | 7.04 | +0.5% | 7.051 | 6.693 | +5.4% | -4.9% | -0.4% |
| gneg mS | ss_hot | 5.838p | 5.957 | 5.92 | +0.6% | 5.933 | 5.57 | +6.5% | -5.9% | -0.4% |
| gneg mS | ff_cold | 5.838p | 8.394 | 8.36 | +0.4% | 8.364 | 8.008 | +4.5% | -4.2% | -0.4% |
| margin | tt | 5.838p | 3.063 | 3.016 | +1.6% | 2.999 | 2.847 | +5.3% | -5.6% | -2.1% |
| margin | ss_hot | 5.838p | 2.591 | 2.439 | +6.2% | 2.536 | 2.277 | +11.4% | -6.6% | -2.1% |
| margin | ff_cold | 5.838p | 3.608 | 3.718 | -3.0% | 3.534 | 3.541 | -0.2% | -4.8% | -2.1% |
| f0 GHz | tt | 6.206p | 4.012 | 3.984 | +0.7% | 3.976 | 3.976 | -0.0% | -0.5% | -1.2% |
| f0 GHz | ss_hot | 6.206p | 4.026 | 3.88 | +3.8% | 3.978 | 3.86 | +3.1% | -0.5% | -1.2% |
| f0 GHz | ff_cold | 6.206p | 3.993 | 4.091 | -2.4% | 3.946 | 4.074 | -3.1% | -0.4% | -1.2% |
| amplitude V | tt | 5.838p | 0.7098 | 0.7897 | -10.1% | 0.6977 | 0.7009 | -0.5% | -11.2% | -1.7% |
| amplitude V | ss_hot | 5.838p | 0.7144 | 0.7545 | -5.3% | 0.7052 | 0.6607 | +6.7% | -12.7% | -1.7% |
| amplitude V | ff_cold | 5.838p | 0.7142 | 0.8211 | -13.0% | 0.702 | 0.7377 | -4.8% | -10.2% | -1.7% |
| idd mA | tt | 5.838p | 1.358 | 1.454 | -6.6% | 1.358 | 1.378 | -1.4% | -5.3% | +0.0% |
| idd mA | ss_hot | 6.206p | 1.36 | 1.401 | -2.9% | 1.36 | 1.329 | +2.3% | -5.2% | +0.0% |
| idd mA | ff_cold | 6.206p | 1.375 | 1.504 | -8.6% | 1.375 | 1.423 | -3.4% | -5.4% | +0.0% |
| tau ns | tt | 6.206p | 0.6028 | 0.7041 | -14.4% | 0.6345 | 0.7835 | -19.0% | +10.7% | +4.4% |
| tau ns | ss_hot | 5.838p | 0.7854 | 0.9857 | -20.3% | 0.8157 | 1.1 | -25.8% | +13.1% | +4.8% |
| tau ns | ff_cold | 5.838p | 0.483 | 0.5285 | -8.6% | 0.4988 | 0.5848 | -14.7% | +11.9% | +4.1% |
| t90 ns | tt | 5.838p | 6.822 | 9.192 | -25.8% | 7.048 | 9.783 | -28.0% | +7.7% | +4.2% |
| t90 ns | ss_hot | 5.838p | 9.146 | 12.78 | -28.4% | 8.827 | 13.11 | -32.7% | +1.2% | -5.8% |
| t90 ns | ff_cold | 6.206p | 5.87 | 7.537 | -22.1% | 5.764 | 7.78 | -25.9% | +3.4% | -2.2% |

The median error of each figure over the three corners and both sensor ends is
listed below beside SKY130's (the runs of sections 2 and 4).

| figure | SG13G2 schematic | SG13G2 extracted | SKY130 schematic | SKY130 extracted |
|---|---|---|---|---|
| gm_n | +0.1% | | +0.0% | |
| gm_p | +0.1% | | +0.0% | |
| G_neg | +0.5% | +5.3% | +1.3% | +13.9% |
| margin | +1.6% | +5.4% | +3.5% | +13.9% |
| f0 | +0.7% | -0.0% | +1.7% | +0.1% |
| amplitude | -10.1% | -0.4% | -17.3% | -3.9% |
| current | -6.6% | -1.4% | -15.0% | -13.1% |
| tau | -14.3% | -19.0% | -26.6% | -28.4% |
| t90 | -25.7% | -27.9% | -44.2% | -39.8% |

The small-signal figures hold as on SKY130: gm within 0.1%, G_neg within 0.6%
and the schematic margin within 6.2%. The f0 of the equations holds no corner of
the MIM capacitor on SG13G2, whose kit file has no corner table. One MIM of the
tank measures 0.508 pF at ss_hot and 0.416 pF at ff_cold against 0.462 pF at tt,
so f0 is 3.8% high at ss_hot and 2.4% low at ff_cold. The amplitude is 5% to 13% low and the current 3% to 9% low,
both inside the bound. The misses are the growth time constant at ss_hot and
every t90, which section 5 explains.

## 5. Misses on SG13G2

Eight predictions are more than 20% off, each listed in `signoff/pending`.

| row | error |
|---|---|
| howlsize:predict:sg13g2/tau/ss_hot | -20.3% |
| howlsize:predict:sg13g2/t90/tt | -25.8% |
| howlsize:predict:sg13g2/t90/ss_hot | -28.4% |
| howlsize:predict:sg13g2/t90/ff_cold | -22.1% |
| howlsize:predict:sg13g2/tau_extracted/ss_hot | -25.8% |
| howlsize:predict:sg13g2/t90_extracted/tt | -28.0% |
| howlsize:predict:sg13g2/t90_extracted/ss_hot | -32.7% |
| howlsize:predict:sg13g2/t90_extracted/ff_cold | -25.9% |

The causes were measured as on SKY130 (section 3), at Cs = 5.838 pF unless a row
says otherwise. The figures of this section come from
`doc/prediction_study/run_all.py --kit sg13g2 --jobs 4` (98 ngspice runs, 109 s
with four at once) on the compare-sim folders of the tree of commit ab2767c, whose
schematic figures are those of section 4. The extracted netlist was not studied,
so the extracted rows are explained by the schematic's causes and by the
extracted G_neg of section 6.

### 5.1 Growth time constant

The shares of the ratio of ngspice to the equations are listed below. The MIM
terms take C_eff and G_tank at the equations' own mode with Cfix scaled by the
corner's MIM over the typical one.

| factor | tt | ss_hot | ff_cold |
|---|---|---|---|
| ngspice over the equations | 1.165 | 1.255 | 1.094 |
| common mode still settling | 1.071 | 1.038 | 1.088 |
| compression in the window (10% to 30%) | 1.026 | 1.020 | 1.037 |
| C_eff at the MIM corner | 1.000 | 1.078 | 0.924 |
| G_tank at the MIM corner | 1.000 | 1.030 | 0.983 |
| C_eff, the rest | 1.018 | 1.015 | 1.021 |
| G_neg and G_tank of the equations | 1.013 | 1.016 | 1.010 |
| the bench's step against 1 ps | 1.027 | 1.031 | 1.033 |

The common mode costs less than on SKY130. In the 1% to 5% window the tank's
common mode is 27 mV (tt), 15 mV (ss_hot) and 32 mV (ff_cold) above its DC point,
against 60 to 62 mV on SKY130, and G_neg held at those levels falls by 4.0%, 1.6%
and 5.9%. The window opens 4.9 ns after en at tt, against 2.4 ns on SKY130,
because the envelope starts lower (0.0085 mV against 0.033 mV) and grows more
slowly (0.71 ns against 0.39 ns). The common mode, which starts 477 mV above its
DC point with en low, has then settled further. Its excess decays with 1.76 ns at
tt, near Cox (Rsub + 1/gm_p) of 2.05 ns.

The MIM corner moves C_eff by about as much as on SKY130 (+10% for one MIM at
ss_hot, against +13%), but the kit file of SG13G2 holds no corner table, so the
equations take the typical MIM at every corner. With the common-mode term small
the MIM corner carries a third of the ss_hot ratio, and that is why tau at ss_hot
is the one schematic tau that misses. At ff_cold the smaller MIM works the other
way and the error is -8.6%.

### 5.2 Start-up time

t90 is split into the ratio of the time constants, the final amplitude inside
the logarithm and the growth after the fit window (the run's t90 over
tau ln(0.9 A / v0) with the run's own tau, A and v0).

| factor | tt | ss_hot | ff_cold (6.206 pF) |
|---|---|---|---|
| ngspice over the equations | 1.347 | 1.398 | 1.284 |
| tau | 1.165 | 1.255 | 1.090 |
| final amplitude | 1.010 | 1.005 | 1.011 |
| growth after the fit window | 1.146 | 1.108 | 1.165 |

The run takes 1.88 ns from 30% to 90% of the final amplitude at tt, 2.20 ns at
ss_hot and 1.58 ns at ff_cold, against 0.78, 1.08 and 0.57 ns for an exponential
with the run's own tau. The extra time at tt, 1.10 ns, is close to SKY130's
1.05 ns and weighs less against SG13G2's longer t90. t90 is 7.5 to 13.1 ns against the
limit of 100 ns, so these misses do not bind.

### 5.3 Amplitude and current

The amplitude and the current are within the bound, and their errors are smaller
than SKY130's (-10.1% and -6.6% at tt, against -17.3% and -14.9%). At the DC
point MT is in triode at tt and ss_hot (V_tail of 0.168 and 0.142 V against
saturation voltages of 0.212 and 0.242 V), because the 1.2 V supply leaves the
stack of a PMOS, an NMOS and MT short of headroom. The
equations then take MT's current at its saturation voltage (review finding 26),
1.29 mA against 1.21 mA at the DC point at tt, and so they hold a part of the tail
lift in oscillation. The factors are listed below.

| factor | tt | ss_hot | ff_cold |
|---|---|---|---|
| ngspice over the equations | 1.112 | 1.055 | 1.149 |
| the equations' current at MT's saturation voltage over the DC current, inverted | 0.942 | 0.838 | 1.000 |
| MT's current in oscillation over DC | 1.142 | 1.230 | 1.099 |
| in-phase fundamental over 4/pi times the mean | 1.062 | 1.088 | 1.033 |
| Rp at the oscillation frequency over Rp at the tool's f0 | 0.989 | 0.949 | 1.032 |
| mean half-cycle peak over the fundamental | 0.987 | 0.991 | 0.983 |

In oscillation the tail node lifts from 0.168 V to a mean of 0.308 V at tt,
against 0.195 to 0.436 V on SKY130, and MT carries 1.384 mA. Beyond what the
equations take, the lift adds 7.6% at tt and 3.2% at ss_hot. At ff_cold MT is in
saturation at its DC point (17 mV to spare), the whole lift of 9.9% counts, and
the amplitude error is the largest, -13.0%. Of the 96 uA of current missing at
tt, MT's static current at its mean tail voltage in oscillation gives 170 uA, the
equations' saturation-voltage term takes back 74 uA, and the rest is under 2 uA.

### 5.4 Where the kits differ

The two kits are set side by side below, at tt and Cs = 5.838 pF.

| | SKY130 | SG13G2 |
|---|---|---|
| transistor models | BSIM4 | PSP, loaded through OSDI |
| supply | 1.8 V | 1.2 V |
| MT at the DC point | saturation, V_tail 0.195 V | triode, V_tail 0.168 V against 0.212 V |
| tail node in oscillation | 0.436 V, MT's current 1.205 times DC | 0.308 V, 1.142 times DC |
| common mode above DC in the 1% to 5% window | 60 mV, G_neg 11.7% lower | 27 mV, G_neg 4.0% lower |
| amplitude error | -17.3% | -10.1% |
| tau error | -27.0% (6.206 pF) | -14.4% (6.206 pF) |

The model families do not show in the small-signal figures. The gm/ID tables are
swept from each kit's own models through ngspice, and gm holds within 0.2% and
G_neg within 1.7% on both kits. The 1.2 V headroom is what puts MT in triode at
tt, which brings the equations' saturation-voltage term into play and makes the
amplitude and current errors smaller. The growth misses have the same causes on
both kits. On SG13G2 the common-mode term is smaller, since the envelope starts
later, and the MIM corner, which the equations take on SKY130 alone, is then the
largest single share at ss_hot.

## 6. Extraction

On SKY130 the equations' extracted view adds the pair's gate resistance (49.1 and
39.4 ohm for MN and MP) and 0.30 pF across the port. The f0 it loses, 9.9% to
11.8%, matches the runs' 8.5% to 10.8%, so the port capacitance is right. G_neg
loses 9.1% to 10.3% in the equations against 18.8% to 20.1% in the runs, so the
extracted margin is predicted 13% to 16% high although the schematic margin
holds within 4.2%. The gate resistance accounts for about half of the conductance
the extracted netlist loses. The rest was not studied, and the series resistance
of the sources, the drains and the wiring is not in the view. The sizer's design
margin of 1.2 on the start margin covers this on the sized core (review finding
23).

On SG13G2 the view adds 1.2 and 1.6 ohm of gate resistance to each NMOS and PMOS
pair device and 0.035 pF across the port. G_neg loses 0.4% in the equations
against 4.2% to 5.9% in the runs, so the extracted margin is predicted -0.2% to
+11.4% off, the most at ss_hot. The runs lose 10.2% to 12.7% of the amplitude to
extraction against the view's 1.7%, which offsets most of the missing tail lift
and leaves the extracted amplitude within -4.8% to +6.7%. The kit's Magic
technology gives GatPoly no sheet resistance (`howlsize:finds:sg13g2/magic_gatpoly_resistance`),
so the extracted gate networks hold no poly. What else the extracted cell loses
was not studied on either kit.

## 7. Mismatch

The 30 extracted samples of each kit's sign-off run at tt are set against the
nominal extracted prediction below (the runs of sections 2 and 4).

| kit | figure | Cs | predicted | mean of the samples | error | worst sample |
|---|---|---|---|---|---|---|
| SKY130 | margin | 5.838 pF | 3.836 | 3.371 | +13.8% | 3.266 |
| SKY130 | margin | 6.206 pF | 3.855 | 3.389 | +13.7% | 3.284 |
| SKY130 | amplitude | 5.838 pF | 0.9822 V | 1.022 V | -3.9% | 0.9881 V |
| SKY130 | amplitude | 6.206 pF | 0.9865 V | 1.026 V | -3.8% | 0.9915 V |
| SG13G2 | margin | 5.838 pF | 2.999 | 2.844 | +5.5% | 2.718 |
| SG13G2 | margin | 6.206 pF | 3.012 | 2.857 | +5.4% | 2.730 |
| SG13G2 | amplitude | 5.838 pF | 0.6977 V | 0.7005 V | -0.4% | 0.6630 V |
| SG13G2 | amplitude | 6.206 pF | 0.7007 V | 0.7026 V | -0.3% | 0.6651 V |

The mean is judged against the bound. On SKY130 the worst sample lies 3.1% below
the mean for the margin and 3.3% for the amplitude, and on SG13G2 4.4% and 5.4%.
The equations hold no mismatch, so that spread is not predicted.

## 8. Exact check and the planted fault

The exact check feeds ngspice's own gm and gds of the pair (opinfo) and the
smallsignal bench's Re Y_tank at tt into the tool's margin function and holds the
result to the bench's margin within 5%, whatever the other misses are. Its
figures are listed below.

| kit | Cs | from ngspice's own gm, gds and Re Y_tank | bench margin | error |
|---|---|---|---|---|
| SKY130 | 5.838 pF | 4.8707 | 4.8087 | +1.29% |
| SKY130 | 6.206 pF | 4.8863 | 4.8240 | +1.29% |
| SG13G2 | 5.838 pF | 3.0292 | 3.0158 | +0.45% |
| SG13G2 | 6.206 pF | 3.0421 | 3.0287 | +0.44% |

The fault `tank_loss_factor` (a patch to a copy that drops the 2 in the tool's
2 G_tank) is entered in each kit's `signoff/lcosc_KIT.toml` with the command `make
compare-corners KIT=...`, which judges from `build/compare/KIT/` alone. On the
patched copy of the SKY130 run the exact check read 9.7414 against 4.8087, a
factor of 2.026, and the schematic margin became a miss at all three corners
(+106.3% to +108.4%). On SG13G2 it read 6.0585 against 3.0158, a factor of
2.009, and the margin missed by +94.0% to +112.5%. On the clean copies the command
passed.
`tests/test_faults.py` repeats the patched copy on each kit and holds the factor
between 1.9 and 2.1.

## 9. What was run

| run | what it gives |
|---|---|
| `make signoff KIT=sky130` (compare-sim, then sign-off with its six faults) on the tree of commit ab2767c | the SKY130 schematic figures, extracted figures and samples, SIGNOFF PASS with six of six faults |
| `make compare KIT=sky130` on that build, COMPARE PASS | the SKY130 tables of sections 2, 7 and 8 |
| `howlsize compare --kit sky130 --corners-only` on a copy of that build with `tank_loss_factor.patch` applied | the SKY130 fault figures of section 8 |
| the equations of that tree at ss_hot and ff_cold with the corner's cap set to typ | the typical-MIM tau and t90 of section 3.3 |
| `make signoff KIT=sg13g2` (compare-sim, then sign-off with its six faults), commit 460e820 | the SG13G2 schematic figures, extracted figures and samples, SIGNOFF PASS with six of six faults |
| `make compare KIT=sg13g2` on that build | the SG13G2 tables of sections 4, 7 and 8 but for the amplitude and current |
| `howlsize compare --kit sg13g2 --corners-only` on a copy of that build with `tank_loss_factor.patch` applied | the SG13G2 fault figures of section 8 |
| `make signoff KIT=sg13g2` and `make compare KIT=sg13g2` on the tree of commit ab2767c | the SG13G2 amplitude and current figures of sections 4, 6 and 7, SIGNOFF PASS with six of six faults |
| `tests/test_compare_runs.py` on the tree of commit ab2767c | two SKY130 kick draws (seeds 4150 and 4151, start levels 0.037 and 0.016 mV) judged alike, t90 errors -44.7% and -41.8% |
| `doc/prediction_study/run_all.py --kit sky130 --jobs 4` and `--kit sg13g2 --jobs 4` on the compare-sim folders of the tree of commit ab2767c | the factors of sections 3 and 5 |

The pins run to the cell's edge for the LEF (the note *Hand-over views of
lcosc_core*) moved the SG13G2 extracted errors by up to 0.8 percentage points
after the runs of commit 460e820, with the same rows missing; `signoff/pending`
carries the current figures.

The comparison does not run at sf, fs or the crossings, and the leakage is held
against the standby bench only in pytest, where it is a listed miss
(`howlsize:tests:core/leakage_against_standby`).
