# Prediction study of lcosc_core

## 1. The study

These scripts are a study of the comparison's misses. They show why the tool's steady
amplitude, start-up growth time constant, t90 and supply current differ from ngspice on
the schematic of lcosc_core at tt, ss_hot and ff_cold, for both sensor ends, on SKY130
and on SG13G2. They are not part of CI and judge nothing. Every figure they print is a
measurement or a ratio of measurements.

The study starts from the schematic run folders that `make compare-sim KIT=sky130` or
`make compare-sim KIT=sg13g2` writes in `build/compare/KIT/runs/spec`. Each bench deck is
copied, with zero-volt sources in the drains of MP1, MP2, MN1, MN2 and MT and in series
with the tank ports, and run again at the bench's own step and at a 1 ps step. The
copies, their waveforms and the JSON figures are written in `build/prediction_study/KIT`.
The probed copies at the bench's step give the bench's final amplitude within 0.1% on
both kits and its growth fits within 0.06%, but for SKY130's ss_hot at 5.838 pF. There
one more half-cycle peak stays under 30% of the final amplitude and the fit comes out
1.9% longer.

## 2. Running it

The study is run from the repository root after `make compare-sim` for the chosen kit:

    .venv/bin/python -B doc/prediction_study/run_all.py --kit sg13g2 --jobs 4

`--kit` selects sky130 (the default) or sg13g2. `--jobs` sets how many ngspice runs go
at once (2 by default). The scripts pin no cores, so `taskset` can be put in front of the
command to keep the runs on chosen cores. The whole output, with the time of each step,
is also written to `build/prediction_study/KIT/output.txt`. Each kit takes 98 ngspice
runs, which at four at once took 69 s on SKY130 and 109 s on SG13G2.

A missing run folder or `figures.json`, a failed ngspice run, a missing waveform column,
an envelope fit with fewer than three peaks or an unsettled amplitude stops the script
with a message.

## 3. Kits

Every run folder holds a `.spiceinit`. On SKY130 it sets one thread per ngspice and
nothing else, so the copies run without the compatibility mode that sign-off selects.
On SG13G2 it is the kit's own `.spiceinit`, which loads the PSP models through OSDI,
followed by one thread per ngspice, and ngspice runs with `PDK=ihp-sg13g2` as the kit
file states. The run folders are found by the supply that compare-sim records in
`build/compare/KIT/figures.json`. The supply, the reference current and the bench's step
are read from the decks. The MIM and the MT sweep take the corner's `.lib` lines from
the opinfo deck, so the MIM is measured at its own corner (cap_wcs at ss_hot and cap_bcs
at ff_cold on SG13G2). Instance, node and port names are the same on both kits.

The settings below are the study's own choices and differ by kit.

| Setting | SKY130 | SG13G2 |
|---|---|---|
| Nominal reference current (from the decks) | 303 uA | 70 uA |
| Reference currents of the tail-lift runs | 242 and 364 uA, 20% either side of the nominal | 54 and 87 uA |
| Window of the common-mode means, about one period | 0.23 ns | 0.25 ns |
| Bracket of the driven common mode | 0.9 to 1.3 V | 0.45 to 0.85 V |

## 4. Steps

`run_all.py` runs the scripts below in this order. Each can also be run on its own once
the steps before it have run, and each takes the same `--kit` and `--jobs` options.

| Script | Runs | Prints |
|---|---|---|
| predict.py | none | The tool's DC point, Cfix and figures per corner and sensor end, and its typical Cfix |
| steady.py | 12 probed steady runs, 2 at other reference currents, 3 DC sweeps of MT | Fourier terms over whole cycles from 22 to 30 ns, the tail lift k, the static MT current at the mean tail voltage |
| startup.py | 12 probed start-up runs, 12 runs with the bias held | The bench's t90, τ and v0 with the times to 30% and 90%, windowed fits on the saved and new runs, bias means per window, the common-mode excess and its settling time constant |
| small_signal.py | 3 MIM runs, 12 AC runs with the common mode held | C_eff, G_neg, G_tank and τ from the saved AC data, one MIM per corner, G_neg at the common mode of each fit window |
| driven.py | 3 × 14 runs of the core driven by sines | The balanced common mode, tail voltage, MT current and in-phase fundamental against the oscillating core |
| shares.py | none | The MIM factor per corner, the factors and shares of the amplitude, τ and t90 misses and the terms of the supply-current miss |

## 5. Conventions

A multiplicative miss is split into factors whose product is the ratio of the ngspice
figure to the tool's. The share of a factor is ln(factor)/ln(ratio), and a negative share
works against the miss. The supply current is split into terms that add up to the
difference.

When the DC point leaves MT in triode, the tool takes MT's current at its knee for the
amplitude and the supply current. The tail current is therefore split into the DC term,
the tool's knee term and the lift in oscillation. C_eff and G_tank are split at the
tool's own mode with Cfix at the MIM the study measures at the corner, which is the
typical Cfix times the MIM at the corner over the MIM at tt. The factor is taken against
the Cfix the tool uses at that corner, so it comes to 1 where the tool already holds the
corner's MIM (SKY130).

t90 is taken from the run's own start level v0, as in the comparison, so the tool's
figure is τ ln(0.9 A / v0). Its factors are the ratio of the time constants, the final
amplitude inside the logarithm and the growth after the fit window, which is the run's
t90 over τ ln(0.9 A / v0) with the run's own τ, A and v0.

The held runs keep en high from t = 0, so the bias sits at its DC point when a 2 uA kick
of 80 ps at 1 ns starts the growth. Times after en are counted from the en edge at
5.025 ns. The envelope is fitted over 0.1% to 1%, 1% to 5%, 1% to 30% and 10% to 30% of the
final amplitude. The 5% to 10% window is left out because it holds fewer than three
half-cycle peaks at tt and ff_cold on SKY130.

The settling time constant of the common-mode excess is fitted to ln(excess) against time
over the one-period means in which MT's gate is at 95% of its final voltage and the swing
is under 3% of its final amplitude. It is printed beside Cox (Rsub + 1/gm_p), with Cox and
Rsub from the tank file and gm_p from the opinfo run.

The gate voltage of the MT sweep is the DC value of v(xdut.vg) from the initial transient
solution of the 1 ps steady run at the same corner.
