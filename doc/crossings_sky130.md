# lcosc_core on SKY130: runs at the crossings

## 1. Runs

The specification's corners tie the process to one temperature and one passive
corner each. The crossings that its ranges also allow were run once outside CI on
the sized core (`designs/lcosc_sky130.toml` of commit ab2767c's tree, I_ref
303 uA) with `signoff sim signoff/crossings_sky130.toml smallsignal steady
startup --samples 0 --corner ss_cold,ff_hot,ss_low_rc,ff_high_rc` on its
extracted layout, and with `signoff sim signoff/crossings_sky130.toml opinfo
--schematic --samples 0` at the same corners. The crossing corners are listed
below, all at 1.8 V.

| corner | process | temperature | R and C |
|---|---|---|---|
| ss_cold | ss | -40 C | typical |
| ff_hot | ff | 85 C | typical |
| ss_low_rc | ss | 27 C | low |
| ff_high_rc | ff | 27 C | high |

## 2. Results

The figures below are at Cs = 5.838 pF; at Cs = 6.206 pF each lies within 1.5% of
these (t90 at ff_high_rc moves most, from 7.47 to 7.36 ns). Margin and f0 are the
smallsignal bench's, t90 the startup bench's, the amplitude and the current the
steady bench's, all extracted, and v(tail) with MT's spare saturation voltage the
schematic's `.op`.

| corner | margin | t90 (ns) | amplitude (V) | idd (mA) | f0 (GHz) | v(tail) (V) | MT spare (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold | 2.12 | 12.8 | 1.038 | 2.28 | 4.00 | 0.049 | -85 |
| ff_hot | 3.14 | 7.3 | 0.933 | 2.49 | 3.97 | 0.401 | 213 |
| ss_low_rc | 3.18 | 7.5 | 1.060 | 2.41 | 4.11 | 0.126 | -45 |
| ff_high_rc | 3.39 | 7.5 | 0.969 | 2.46 | 3.82 | 0.291 | 133 |

Every crossing meets every row of the specification that these benches measure:
start margin at least 2, t90 at most 100 ns, amplitude at least 0.6 V and current
at most 4 mA. The least margin is 2.12 at ss_cold, the longest t90 12.8 ns at
ss_cold, the least amplitude 0.933 V at ff_hot and the largest current 2.49 mA at
ff_hot. The mismatch rows were left out by `--samples 0`, and the disabled leakage
is a typical-corner row that was not run here.

No crossing binds the sizer. Its binding row is the start margin at the
specification's corner ss_cold_high_rc (ss, -40 C, R and C high), predicted 2.402
against the 2.4 that its design margin of 1.2 asks (the note *Sizing lcosc_core on
SKY130*, section 3). The sign-off of the same tree measures 2.039 there at
Cs = 5.838 pF, below every crossing. Its high R and C put f0 at 3.86 GHz against
4.00 GHz at ss_cold and raise the tank's loss by 5%, while the core's negative
conductance rises by 1.2%. The equations put the ss_cold crossing at 2.502 and
ff_hot at 3.573, 18% and 14% above these runs.

MT is in triode at ss_cold and at ss_low_rc, as the sizer allows: the slow devices
need more VGS_n + VSG_p than 1.8 V leaves at the full tail current, so the tail
carries 0.848 mA at the DC point at ss_cold. In oscillation the swing lifts the
tail node, and the core draws 2.28 mA.

The first, hand-sized core missed at ss_cold with an extracted margin of 1.90 and
drew 2.06 mA there; its figures are in the earlier versions of this note.
