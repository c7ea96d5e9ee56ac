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
| f0 | the tank's upper mode with Cfix and the core's capacitance across the port | smallsignal `f0_ghz` |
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
on the kick that is drawn (0.035 and 0.017 mV for two seeds at tt on SKY130), so
it is printed by `howlsize predict` but not judged here.

The figures come from `signoff sim signoff/lcosc_KIT.toml smallsignal steady
startup opinfo --corner tt,ss_hot,ff_cold --schematic --samples 0`, which `make
compare-sim` runs and keeps in `build/compare/KIT/figures.json` with a sha256 of
the design file, the cell netlist and the four decks. `make compare` refuses
figures whose hash differs from the current build.

## 2. Results on SKY130

The table below is written by `howlsize compare --kit sky130` into
`build/compare/sky130/compare.md`. It comes from `make signoff KIT=sky130`
followed by `make compare KIT=sky130` on the build of commit 460e820. Against the
run of commit cddd3ae, which an earlier issue of this note showed, the schematic
columns are the same and the extracted ones differ by 0.4% at most. Each row is
the worse of the two sensor ends, and 'lost' is the change from the schematic figure to the
extracted one, in the runs and in the equations.

| figure | corner | Cs | predicted | ngspice | error | extracted predicted | sign-off | error | lost in the runs | lost predicted |
|---|---|---|---|---|---|---|---|---|---|---|
| gm_n mS | tt | 5.838p | 11.99 | 11.98 | +0.0% | | | | | |
| gm_n mS | ss_hot | 5.838p | 11.68 | 11.68 | +0.0% | | | | | |
| gm_n mS | ff_cold | 5.838p | 15.36 | 15.34 | +0.1% | | | | | |
| gm_p mS | tt | 5.838p | 8.135 | 8.133 | +0.0% | | | | | |
| gm_p mS | ss_hot | 5.838p | 7.509 | 7.507 | +0.0% | | | | | |
| gm_p mS | ff_cold | 5.838p | 9.116 | 9.096 | +0.2% | | | | | |
| gneg mS | tt | 5.838p | 9.182 | 9.069 | +1.2% | 8.209 | 7.193 | +14.1% | -20.7% | -10.6% |
| gneg mS | ss_hot | 5.838p | 9 | 8.898 | +1.1% | 8.085 | 7.173 | +12.7% | -19.4% | -10.2% |
| gneg mS | ff_cold | 5.838p | 10.92 | 10.76 | +1.6% | 9.811 | 8.53 | +15.0% | -20.7% | -10.2% |
| margin | tt | 5.838p | 4.532 | 4.383 | +3.4% | 3.472 | 3.051 | +13.8% | -30.4% | -23.4% |
| margin | ss_hot | 5.838p | 4.441 | 4.077 | +8.9% | 3.419 | 2.898 | +18.0% | -28.9% | -23.0% |
| margin | ff_cold | 5.838p | 5.396 | 5.473 | -1.4% | 4.153 | 3.764 | +10.3% | -31.2% | -23.0% |
| f0 GHz | tt | 6.206p | 4.429 | 4.356 | +1.7% | 3.961 | 3.968 | -0.2% | -9.1% | -10.8% |
| f0 GHz | ss_hot | 6.206p | 4.429 | 4.181 | +5.9% | 3.949 | 3.83 | +3.1% | -8.4% | -10.8% |
| f0 GHz | ff_cold | 6.206p | 4.433 | 4.543 | -2.4% | 3.952 | 4.068 | -2.9% | -10.4% | -10.8% |
| amplitude V | tt | 5.838p | 1.009 | 1.278 | -21.0% | 0.8649 | 0.9155 | -5.5% | -28.3% | -14.3% |
| amplitude V | ss_hot | 5.838p | 1.048 | 1.24 | -15.5% | 0.9023 | 0.9084 | -0.7% | -26.9% | -14.2% |
| amplitude V | ff_cold | 5.838p | 0.9734 | 1.338 | -27.2% | 0.8341 | 0.9373 | -11.0% | -29.9% | -14.3% |
| idd mA | tt | 5.838p | 1.864 | 2.176 | -14.3% | 1.864 | 2.099 | -11.2% | -3.5% | +0.0% |
| idd mA | ss_hot | 5.838p | 1.926 | 2.235 | -13.8% | 1.926 | 2.164 | -11.0% | -3.2% | +0.0% |
| idd mA | ff_cold | 5.838p | 1.806 | 2.147 | -15.9% | 1.806 | 2.064 | -12.5% | -3.8% | +0.0% |
| tau ns | tt | 6.206p | 0.3183 | 0.44 | -27.7% | 0.5103 | 0.7153 | -28.7% | +62.6% | +60.3% |
| tau ns | ss_hot | 6.206p | 0.3268 | 0.483 | -32.3% | 0.5263 | 0.782 | -32.7% | +61.1% | +60.2% |
| tau ns | ff_cold | 6.206p | 0.2556 | 0.3521 | -27.4% | 0.4001 | 0.5649 | -29.2% | +60.4% | +56.5% |
| t90 ns | tt | 5.838p | 3.278 | 5.898 | -44.4% | 5.153 | 8.674 | -40.6% | +47.1% | +57.2% |
| t90 ns | ss_hot | 5.838p | 3.361 | 6.403 | -47.5% | 5.346 | 9.391 | -43.1% | +46.7% | +59.1% |
| t90 ns | ff_cold | 5.838p | 2.517 | 4.918 | -48.8% | 3.606 | 6.807 | -47.0% | +41.3% | +44.9% |

The median error of each figure over the three corners and both sensor ends is
listed below (the same run).

| figure | schematic | extracted |
|---|---|---|
| gm_n | +0.0% | |
| gm_p | +0.0% | |
| G_neg | +1.2% | +14.1% |
| margin | +3.4% | +13.6% |
| f0 | +1.7% | -0.2% |
| amplitude | -20.9% | -5.7% |
| current | -14.3% | -11.2% |
| tau | -27.5% | -29.0% |
| t90 | -47.1% | -43.1% |

The small-signal figures hold at the DC point: gm within 0.2%, G_neg within 1.6%
and the schematic margin within 9%. The f0 of the equations holds no corner of
the MIM capacitor (review finding 25), which is why it is 5.9% high at ss_hot and
2.4% low at ff_cold. The large-signal figures miss, and section 3 gives why.

## 3. Misses on SKY130

Fourteen predictions are more than 20% off, each listed in `signoff/pending`.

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
| howlsize:predict:sky130/t90_extracted/tt | -40.6% |
| howlsize:predict:sky130/t90_extracted/ss_hot | -43.1% |
| howlsize:predict:sky130/t90_extracted/ff_cold | -47.0% |

The causes were measured on the schematic at Cs = 5.838 pF with copies of the
compare-sim decks that carry zero-volt probes in the drains of MT and the pair
devices and at the tank port, run at the bench's step and at 1 ps. The figures
of this section come from `doc/prediction_study/run_all.py --kit sky130 --jobs 4`
(98 ngspice runs, 59 s with four at once) on the compare-sim folders of the run
named in section 2. The time constant of 1.87 ns is Cox (Rsub + 1/gm_p), from the
tank file and the opinfo gm_p. The extracted netlist was not studied, so the
extracted rows are explained by the schematic's causes, which give the same ratio
to the equations there.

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

## 4. Results on SG13G2

The table below is written by `howlsize compare --kit sg13g2` into
`build/compare/sg13g2/compare.md`. It comes from `make signoff KIT=sg13g2`
followed by `make compare KIT=sg13g2` on the build of commit 460e820. The columns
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
| amplitude V | tt | 5.838p | 0.7098 | 0.7897 | -10.1% | 0.6977 | 0.7026 | -0.7% | -11.0% | -1.7% |
| amplitude V | ss_hot | 5.838p | 0.7144 | 0.7552 | -5.4% | 0.7052 | 0.6628 | +6.4% | -12.5% | -1.7% |
| amplitude V | ff_cold | 5.838p | 0.7142 | 0.8198 | -12.9% | 0.702 | 0.7393 | -5.0% | -9.8% | -1.7% |
| idd mA | tt | 5.838p | 1.358 | 1.456 | -6.7% | 1.358 | 1.385 | -1.9% | -4.8% | +0.0% |
| idd mA | ss_hot | 5.838p | 1.36 | 1.403 | -3.0% | 1.36 | 1.336 | +1.8% | -4.8% | +0.0% |
| idd mA | ff_cold | 6.206p | 1.375 | 1.505 | -8.6% | 1.375 | 1.43 | -3.8% | -5.0% | +0.0% |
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
| G_neg | +0.5% | +5.3% | +1.2% | +14.1% |
| margin | +1.6% | +5.4% | +3.4% | +13.6% |
| f0 | +0.7% | -0.0% | +1.7% | -0.2% |
| amplitude | -10.0% | -0.6% | -20.9% | -5.7% |
| current | -6.7% | -1.9% | -14.3% | -11.2% |
| tau | -14.3% | -19.0% | -27.5% | -29.0% |
| t90 | -25.7% | -27.9% | -47.1% | -43.1% |

The small-signal figures hold as on SKY130: gm within 0.1%, G_neg within 0.6%
and the schematic margin within 6.2%. The f0 of the equations holds no corner of
the MIM capacitor here either. One MIM of the tank measures 0.508 pF at ss_hot
and 0.416 pF at ff_cold against 0.462 pF at tt, so f0 is 3.8% high at ss_hot and
2.4% low at ff_cold. The amplitude is 5% to 13% low and the current 3% to 9% low,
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
`doc/prediction_study/run_all.py --kit sg13g2 --jobs 4` (98 ngspice runs, 117 s
with four at once) on the compare-sim folders of the run named in section 4. The
extracted netlist was not studied, so the extracted rows are explained by the
schematic's causes and by the extracted G_neg of section 6.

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
against 58 to 64 mV on SKY130, and G_neg held at those levels falls by 4.0%, 1.6%
and 5.9%. The window opens 4.9 ns after en at tt, against 2.7 ns on SKY130,
because the envelope starts lower (0.0085 mV against 0.032 mV) and grows more
slowly (0.71 ns against 0.44 ns). The common mode, which starts 477 mV above its
DC point with en low, has then settled further. Its excess decays with 1.76 ns at
tt, near Cox (Rsub + 1/gm_p) of 2.05 ns.

The MIM corner moves C_eff by about as much as on SKY130 (+10% for one MIM at
ss_hot, against +13%). With the common-mode term small it carries a third of the
ss_hot ratio, and that is why tau at ss_hot is the one schematic tau that misses.
At ff_cold the smaller MIM works the other way and the error is -8.6%.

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
1.22 ns and weighs less against SG13G2's longer t90. t90 is 7.5 to 13.1 ns against the
limit of 100 ns, so these misses do not bind.

### 5.3 Amplitude and current

The amplitude and the current are within the bound, but their errors are half of
SKY130's. At the DC point MT is in triode at tt and ss_hot (V_tail of 0.168 and
0.142 V against saturation voltages of 0.212 and 0.242 V), because the 1.2 V
supply leaves the stack of a PMOS, an NMOS and MT short of headroom. The
equations then take MT's current at its saturation voltage (review finding 26),
1.29 mA against 1.21 mA at the DC point at tt, and so they hold a part of the tail
lift in oscillation. The factors are listed below.

| factor | tt | ss_hot | ff_cold |
|---|---|---|---|
| ngspice over the equations | 1.112 | 1.056 | 1.148 |
| the equations' current at MT's saturation voltage over the DC current, inverted | 0.942 | 0.838 | 1.000 |
| MT's current in oscillation over DC | 1.142 | 1.231 | 1.099 |
| in-phase fundamental over 4/pi times the mean | 1.062 | 1.089 | 1.033 |
| Rp at the oscillation frequency over Rp at the tool's f0 | 0.989 | 0.949 | 1.032 |
| mean half-cycle peak over the fundamental | 0.987 | 0.991 | 0.983 |

In oscillation the tail node lifts from 0.168 V to a mean of 0.308 V at tt,
against 0.213 to 0.490 V on SKY130, and MT carries 1.384 mA. Beyond what the
equations take, the lift adds 7.6% at tt and 3.2% at ss_hot. At ff_cold MT is in
saturation at its DC point (17 mV to spare), the whole lift of 9.9% counts, and
the amplitude error is the largest, -12.9%. Of the 97 uA of current missing at
tt, MT's static current at its mean tail voltage in oscillation gives 170 uA, the
equations' saturation-voltage term takes back 74 uA, and the rest is under 2 uA.

### 5.4 Where the kits differ

The two kits are set side by side below, at tt and Cs = 5.838 pF.

| | SKY130 | SG13G2 |
|---|---|---|
| transistor models | BSIM4 | PSP, loaded through OSDI |
| supply | 1.8 V | 1.2 V |
| MT at the DC point | saturation, V_tail 0.213 V | triode, V_tail 0.168 V against 0.212 V |
| tail node in oscillation | 0.490 V, MT's current 1.195 times DC | 0.308 V, 1.142 times DC |
| common mode above DC in the 1% to 5% window | 58 mV, G_neg 12.9% lower | 27 mV, G_neg 4.0% lower |
| amplitude error | -21.0% | -10.1% |
| tau error | -27.7% (6.206 pF) | -14.4% (6.206 pF) |

The model families do not show in the small-signal figures. The gm/ID tables are
swept from each kit's own models through ngspice, and gm holds within 0.2% and
G_neg within 1.6% on both kits. The 1.2 V headroom is what puts MT in triode at
tt, which brings the equations' saturation-voltage term into play and halves the
amplitude and current errors. The growth misses have the same causes on both
kits. On SG13G2 the common-mode term is smaller, since the envelope starts later,
and the MIM corner is then the largest single share at ss_hot.

## 6. Extraction

On SKY130 the equations' extracted view adds the pair's gate resistance (49.1 and
39.4 ohm for MN and MP) and 0.30 pF across the port. The f0 it loses, 10.8%,
matches the runs' 8.4% to 10.4%, so the port capacitance is right. G_neg loses
10.2% to 10.6% in the equations against 19.4% to 20.7% in the runs, so the
extracted margin is predicted 10% to 18% high although the schematic margin
holds within 9%. The gate resistance accounts for about half of the conductance
the extracted netlist loses. The rest was not studied, and the series resistance
of the sources, the drains and the wiring is not in the view. The sizer's design
margin of 1.2 on the start margin covers this on the sized core (review finding
23).

On SG13G2 the view adds 1.2 and 1.6 ohm of gate resistance to each NMOS and PMOS
pair device and 0.035 pF across the port. G_neg loses 0.4% in the equations
against 4.2% to 5.9% in the runs, so the extracted margin is predicted -0.2% to
+11.4% off, the most at ss_hot. The runs lose 9.8% to 12.5% of the amplitude to
extraction against the view's 1.7%, which offsets most of the missing tail lift
and leaves the extracted amplitude within -5.0% to +6.4%. The kit's Magic
technology gives GatPoly no sheet resistance (`howlsize:finds:sg13g2/magic_gatpoly_resistance`),
so the extracted gate networks hold no poly. What else the extracted cell loses
was not studied on either kit.

## 7. Mismatch

The 30 extracted samples of each kit's sign-off run at tt are set against the
nominal extracted prediction below (the runs of sections 2 and 4).

| kit | figure | Cs | predicted | mean of the samples | error | worst sample |
|---|---|---|---|---|---|---|
| SKY130 | margin | 5.838 pF | 3.472 | 3.060 | +13.5% | 2.940 |
| SKY130 | margin | 6.206 pF | 3.490 | 3.077 | +13.4% | 2.956 |
| SKY130 | amplitude | 5.838 pF | 0.8649 V | 0.9187 V | -5.9% | 0.8754 V |
| SKY130 | amplitude | 6.206 pF | 0.8687 V | 0.9225 V | -5.8% | 0.8795 V |
| SG13G2 | margin | 5.838 pF | 2.999 | 2.844 | +5.5% | 2.718 |
| SG13G2 | margin | 6.206 pF | 3.012 | 2.857 | +5.4% | 2.730 |
| SG13G2 | amplitude | 5.838 pF | 0.6977 V | 0.7022 V | -0.6% | 0.6646 V |
| SG13G2 | amplitude | 6.206 pF | 0.7007 V | 0.7043 V | -0.5% | 0.6666 V |

The mean is judged against the bound. On SKY130 the worst sample lies 3.9% below
the mean for the margin and 4.7% for the amplitude, and on SG13G2 4.4% and 5.4%.
The equations hold no mismatch, so that spread is not predicted.

## 8. Exact check and the planted fault

The exact check feeds ngspice's own gm and gds of the pair (opinfo) and the
smallsignal bench's Re Y_tank at tt into the tool's margin function and holds the
result to the bench's margin within 5%, whatever the other misses are. Its
figures are listed below.

| kit | Cs | from ngspice's own gm, gds and Re Y_tank | bench margin | error |
|---|---|---|---|---|
| SKY130 | 5.838 pF | 4.4362 | 4.3835 | +1.20% |
| SKY130 | 6.206 pF | 4.4502 | 4.3974 | +1.20% |
| SG13G2 | 5.838 pF | 3.0292 | 3.0158 | +0.45% |
| SG13G2 | 6.206 pF | 3.0421 | 3.0287 | +0.44% |

The fault `tank_loss_factor` (a patch to a copy that drops the 2 in the tool's
2 G_tank) is entered in each kit's `signoff/lcosc_KIT.toml` with the command `make
compare-corners KIT=...`, which judges from `build/compare/KIT/` alone. On the
patched copy of the SKY130 run the exact check read 8.8725 against 4.3835, a
factor of 2.024, and the schematic margin became a miss at all three corners
(+97% to +118%). On SG13G2 it read 6.0585 against 3.0158, a factor of 2.009, and
the margin missed by +94.0% to +112.5%. On the clean copies the command passed.
`tests/test_faults.py` repeats the patched copy on each kit and holds the factor
between 1.9 and 2.1.

## 9. What was run

| run | what it gives |
|---|---|
| `make signoff KIT=sky130` and `make compare KIT=sky130` on the build of commit cddd3ae, and `howlsize compare --kit sky130 --corners-only` on a patched copy of it | the SKY130 fault figures of section 8 |
| `make signoff KIT=sky130` (compare-sim, then sign-off with its six faults), commit 460e820 | the SKY130 schematic figures, extracted figures and samples |
| `make compare KIT=sky130` on that build | the SKY130 tables of sections 2, 7 and 8 |
| `make signoff KIT=sg13g2` (compare-sim, then sign-off with its six faults), commit 460e820 | the SG13G2 schematic figures, extracted figures and samples, SIGNOFF PASS with six of six faults |
| `make compare KIT=sg13g2` on that build | the SG13G2 tables of sections 4, 7 and 8 |
| `howlsize compare --kit sg13g2 --corners-only` on a copy of that build with `tank_loss_factor.patch` applied | the SG13G2 fault figures of section 8 |
| `tests/test_compare_runs.py` | two SKY130 kick draws (seeds 4150 and 4151, start levels 0.035 and 0.017 mV) judged alike, t90 errors -44.2% and -43.0% |
| `doc/prediction_study/run_all.py --kit sky130 --jobs 4` and `--kit sg13g2 --jobs 4` | the factors of sections 3 and 5 |

The pins run to the cell's edge for the LEF (the note *Hand-over views of
lcosc_core*) moved the extracted errors by up to 0.8 percentage points after these
runs, with the same rows missing; `signoff/pending` carries the current figures.

The comparison does not run at sf, fs or the crossings, and the leakage is held
against the standby bench only in pytest, where it is a listed miss
(`howlsize:tests:core/leakage_against_standby`).
