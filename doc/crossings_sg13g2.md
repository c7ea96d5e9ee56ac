# lcosc_core on SG13G2: runs at the crossings

## 1. Runs

The specification ties each SG13G2 process corner to one temperature and one
passive corner, so ss_hot has res and cap at wcs and ff_cold at bcs. The crossings
that its ranges also allow were run once outside CI on the sized core
(`designs/lcosc_sg13g2.toml` of commit a12dde8's tree, I_ref 111 uA), whose cell
netlist and benches were written by `howlsize netlist --kit sg13g2`. The runs
were made with the commands below, one ngspice thread each.

```
taskset -c 6,7 signoff sim signoff/crossings_sg13g2.toml smallsignal steady opinfo --corner ss_cold,ff_hot,ss_cold_bcs,ff_hot_wcs --schematic --samples 0 --out build/crossings -j 2
taskset -c 6,7 signoff sim signoff/crossings_sg13g2.toml startup --corner ss_cold,ff_hot,ss_cold_bcs,ff_hot_wcs --schematic --samples 0 --out build/crossings_startup -j 2
```

Every figure in this note is of the schematic, because no SG13G2 layout exists
yet. The runs therefore hold neither the port capacitance nor the gate resistance
that a layout will add. The crossing corners are listed below, all at 1.2 V.

| corner | process | temperature | res and cap |
|---|---|---|---|
| ss_cold | ss | -40 C | typical |
| ff_hot | ff | 85 C | typical |
| ss_cold_bcs | ss | -40 C | bcs |
| ff_hot_wcs | ff | 85 C | wcs |

The core holds no kit resistor, so on the schematic the passive corner reaches the
circuit only through the MIM capacitors of Cfix. The DC point at ss_cold_bcs is
that of ss_cold, and the DC point at ff_hot_wcs is that of ff_hot.

## 2. Results

The figures below are at Cs = 5.838 pF. At Cs = 6.206 pF each lies within 1.0% of
these, and 5.838 pF is the worse sensor end of every judged row at every corner.
Margin and f0 are the smallsignal bench's, t90 the startup bench's, the amplitude
and the current the steady bench's, and v(tail) with MT's spare saturation voltage
(`vsat_margin_v`) the `.op` of the opinfo bench.

| corner | margin | t90 (ns) | amplitude (V) | idd (mA) | f0 (GHz) | v(tail) (V) | MT spare (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold | 3.12 | 9.6 | 0.902 | 1.472 | 4.39 | 0.070 | -121 |
| ff_hot | 3.39 | 6.5 | 0.811 | 1.567 | 4.37 | 0.296 | 60 |
| ss_cold_bcs | 3.23 | 9.6 | 0.918 | 1.467 | 4.52 | 0.070 | -121 |
| ff_hot_wcs | 3.27 | 6.9 | 0.797 | 1.571 | 4.25 | 0.296 | 60 |

Every crossing meets every row of the specification that these benches measure,
on the schematic: start margin at least 2, t90 at most 100 ns, amplitude at least
0.6 V and supply current at most 4 mA. The least margin is 3.12 at ss_cold, the
longest t90 9.6 ns at ss_cold, the least amplitude 0.797 V at ff_hot_wcs and the
largest current 1.571 mA at ff_hot_wcs. The mismatch rows were left out by
`--samples 0`. The disabled leakage is a typical-corner row and was not run here.

MT is in triode at ss_cold, 121 mV short of saturation, as the sizer allows. The
slow, cold devices need more VGS_n + VSG_p than 1.2 V leaves at the full tail
current, so the tail carries 0.848 mA at the DC point. In oscillation the core
draws 1.472 mA, the reference's 0.111 mA included, so the tail carries about
1.36 mA there. At ff_hot MT is saturated with 60 mV to spare.

The bcs MIM raises f0 by 3.0% from ss_cold and lowers the tank's loss by 3.6%,
so the margin and the amplitude rise. The wcs MIM lowers f0 by 2.7% from ff_hot
and raises the loss by 3.6%, which gives the least amplitude of the four corners.

## 3. Predictions

The equations' figures at the two crossings that the tool knows, ss_cold and
ff_hot, are set beside the runs in the table below, at Cs = 5.838 pF. The
schematic view has only Cfix and the devices across the port, as the runs do.
`howlsize predict --kit sg13g2` prints its margin, f0 and DC point, and its
amplitude and t90 were read from the same model (`howlsize.core.Core.predict`),
because the command prints those two in the extracted view only. The extracted
view adds 0.30 pF of layout capacitance across the port with no gate resistance,
and is the view that the design file lists. The error is the schematic
prediction over the ngspice figure, less one.

| figure | corner | schematic view | extracted view | ngspice | error |
|---|---|---|---|---|---|
| margin | ss_cold | 3.17 | 2.71 | 3.12 | +1.5% |
| margin | ff_hot | 3.44 | 2.95 | 3.39 | +1.6% |
| t90 (ns) | ss_cold | 10.5 | 12.4 | 9.6 | +9.3% |
| t90 (ns) | ff_hot | 7.1 | 8.7 | 6.5 | +9.3% |
| amplitude (V) | ss_cold | 0.817 | 0.701 | 0.902 | -9.4% |
| amplitude (V) | ff_hot | 0.693 | 0.693 | 0.811 | -14.6% |
| idd (mA) | ss_cold | 1.415 | 1.415 | 1.472 | -3.9% |
| idd (mA) | ff_hot | 1.500 | 1.500 | 1.567 | -4.3% |
| f0 (GHz) | ss_cold | 4.429 | 3.954 | 4.391 | +0.9% |
| f0 (GHz) | ff_hot | 4.413 | 3.943 | 4.374 | +0.9% |
| v(tail) (V) | ss_cold | 0.070 | | 0.070 | +0.1% |
| v(tail) (V) | ff_hot | 0.296 | | 0.296 | 0.0% |
| MT spare (mV) | ss_cold | -121 | | -121 | 0.0% |
| MT spare (mV) | ff_hot | 60 | | 60 | -0.1% |

The DC point holds to the millivolt, and the margin and f0 within 1.6%. The
amplitude and the current are predicted low, in the same direction as on SKY130.
The note *Predictions of howlsize against ngspice* measures the causes on both
kits, on SG13G2 in section 5.

The t90 agreement is not a test of the equations. Their t90 is the bias delay
(5.8 ns at ss_cold, 3.1 ns at ff_hot) plus the growth from their own start level
(0.106 and 0.128 mV), with a time constant predicted 23.4% short at ss_cold
(0.524 ns against 0.684 ns) and 14.6% short at ff_hot (0.467 ns against 0.546 ns).
The runs hold the bias delay inside their start level, the envelope extrapolated
back to en (`v0_mv`, 0.0023 and 0.042 mV). Separate errors partly cancel in the
t90 figure, which is why the equations' own t90 is not judged (the same note,
section 1). The time constant at ss_cold is the one prediction here that is more
than 20% off.

The extracted view puts the margin at ss_cold at 2.71, against 3.17 on the
schematic, so a layout is expected to take a part of the room seen in these runs.

## 4. On the extracted layout

The calibration on the first SG13G2 layout re-sized the core (MIMs of 17.5 um,
MT of 12 fingers at 0.35 um, I_ref 70 uA; the note *lcosc_core on SG13G2: layout
and sign-off*, section 3), so sections 1 to 3 describe a design that is no longer
committed. The crossings were run again on the extracted netlist of the committed
cell (the tree of commit 58c4e65), with the commands below; the opinfo bench
probes the schematic's devices, so its DC point was taken on the schematic.

```
taskset -c 4,5,6,7 signoff sim signoff/crossings_sg13g2.toml smallsignal steady opinfo --corner ss_cold,ff_hot,ss_cold_bcs,ff_hot_wcs --samples 0 --out build/crossings -j 4
taskset -c 4,5,6,7 signoff sim signoff/crossings_sg13g2.toml startup --corner ss_cold,ff_hot,ss_cold_bcs,ff_hot_wcs --samples 0 --out build/crossings_startup -j 4
taskset -c 7 signoff sim signoff/crossings_sg13g2.toml opinfo --corner ss_cold,ff_hot --schematic --samples 0 --out build/crossings_op -j 1
```

The opinfo runs of the first command failed on the extracted netlist, which has
no device of the probed names; the third command stands in for them. The amplitude
and the current in the table below are of the steady bench alone, run on the
extracted cell of the tree of commit ab2767c, whose sizes are those of 58c4e65,
with the command below.

```
taskset -c 4,5,6,7 signoff sim signoff/crossings_sg13g2.toml steady --corner ss_cold,ff_hot,ss_cold_bcs,ff_hot_wcs --samples 0 --out build/crossings -j 4
```

The figures below are at Cs = 5.838 pF; at 6.206 pF each lies within 1.1% of
these (t90 at ff_hot moves most, from 9.53 to 9.43 ns).

| corner | margin | t90 (ns) | amplitude (V) | idd (mA) | f0 (GHz) | v(tail) (V), schematic | MT spare (mV), schematic |
|---|---|---|---|---|---|---|---|
| ss_cold | 2.59 | 12.0 | 0.704 | 1.263 | 3.98 | 0.069 | -114 |
| ff_hot | 2.77 | 9.5 | 0.673 | 1.450 | 3.97 | 0.300 | 59 |
| ss_cold_bcs | 2.72 | 11.4 | 0.726 | 1.251 | 4.11 | | |
| ff_hot_wcs | 2.64 | 10.4 | 0.651 | 1.455 | 3.86 | | |

Every crossing meets every row that these benches measure on the extracted
layout: the least margin is 2.59 at ss_cold, the longest t90 12.0 ns at ss_cold
(12.04 ns at 6.206 pF), the least amplitude 0.651 V at ff_hot_wcs and the largest
current 1.455 mA at ff_hot_wcs. The amplitude has 8.5% of room at ff_hot_wcs,
against 10% at the specification's own ss_hot corner. The bcs MIM at ss_cold puts
f0 at 4.11 GHz, above the plan's 4 GHz band, as at ff_cold (the note *lcosc_core
on SG13G2: layout and sign-off*, section 4). The design file's extracted view
gives, at ss_cold and ff_hot, a margin of 2.74 and 2.91 (+6% and +5% on the
runs), an amplitude of 0.704 and 0.693 V (+0.1% and +3%), a current of 1.368 and
1.422 mA (+8% and -2%) and f0 3.969 and 3.959 GHz (-0.3%).
