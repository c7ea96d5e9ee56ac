# Prediction study of lcosc_core on SKY130

## 1. The study

These scripts are a study of the comparison's misses. They show why the tool's steady
amplitude, start-up growth time constant and supply current differ from ngspice on the
SKY130 schematic of lcosc_core at tt, ss_hot and ff_cold, for both sensor ends. They are
not part of CI and judge nothing. Every figure they print is a measurement or a ratio of
measurements.

The study starts from the schematic run folders that `make compare-sim KIT=sky130` writes
in `build/compare/sky130/runs/spec`. Each bench deck is copied, with zero-volt sources in
the drains of MP1, MP2, MN1, MN2 and MT and in series with the tank ports, and run again
at the bench's own step and at a 1 ps step. The copies, their waveforms and the JSON
figures are written in `build/prediction_study`. Each run folder holds a `.spiceinit` that
sets one thread per ngspice and nothing else, so the copies run without the compatibility
mode that sign-off selects; the probed copies still give the bench's figures within 1e-4.

## 2. Running it

The study is run from the repository root after `make compare-sim KIT=sky130`:

    .venv/bin/python -B doc/prediction_study/run_all.py --jobs 4

`--jobs` sets how many ngspice runs go at once (2 by default). The scripts pin no cores,
so `taskset` can be put in front of the command to keep the runs on chosen cores. The
whole output, with the time of each step, is also written to
`build/prediction_study/output.txt`. On four cores the study takes well under a minute.

A missing run folder, a failed ngspice run, a missing waveform column, an envelope fit
with fewer than three peaks or an unsettled amplitude stops the script with a message.

## 3. Steps

`run_all.py` runs the scripts below in this order. Each can also be run on its own once
the steps before it have run, and each takes the same `--jobs` option.

| Script | Runs | Prints |
|---|---|---|
| predict.py | none | The tool's DC point and figures per corner and sensor end |
| steady.py | 12 probed steady runs, 2 at I_ref = 200 and 320 uA, 3 DC sweeps of MT | Fourier terms over whole cycles from 12 to 20 ns, the tail lift k, the static MT current at the mean tail voltage |
| startup.py | 12 probed start-up runs, 12 runs with the bias held | Windowed fits on the saved start-up waveforms and on the new runs, bias means per window, the common-mode excess and its settling after en |
| small_signal.py | 3 MIM runs, 12 AC runs with the common mode held | C_eff, G_neg, G_tank and τ from the saved AC data, one MIM per corner, G_neg at the common mode of each fit window |
| driven.py | 3 × 14 runs of the core driven by sines | The balanced common mode, tail voltage, MT current and in-phase fundamental against the oscillating core |
| shares.py | none | The factors and shares of the amplitude, τ and supply-current misses |

## 4. Conventions

A multiplicative miss is split into factors whose product is the ratio of the ngspice
figure to the tool's. The share of a factor is ln(factor)/ln(ratio), and a negative share
works against the miss. The supply current is split into terms that add up to the
difference.

The held runs keep en high from t = 0, so the bias sits at its DC point when a 2 uA kick
of 80 ps at 1 ns starts the growth. Times after en are counted from the en edge at
5.025 ns. The envelope is fitted over 0.1% to 1%, 1% to 5%, 1% to 30% and 10% to 30% of the
final amplitude. The 5% to 10% window is left out because it holds fewer than three
half-cycle peaks at tt and ff_cold.

The gate voltage of the MT sweep is the DC value of v(xdut.vg) from the initial transient
solution of the 1 ps steady run at the same corner.
