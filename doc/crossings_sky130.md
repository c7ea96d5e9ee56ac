# lcosc_core on SKY130: runs at the crossings

## 1. Runs

The specification's corners tie the process to one temperature and one passive
corner each. The crossings that its ranges also allow were run once outside CI on
the sized core (`designs/lcosc_sky130.toml` of commit 368250e's tree, I_ref
258 uA) with `signoff sim signoff/crossings_sky130.toml smallsignal steady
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

The figures below are at Cs = 5.838 pF; at Cs = 6.206 pF each lies within 1.2% of
these. Margin and f0 are the smallsignal bench's, t90 the startup bench's, the
amplitude and the current the steady bench's, all extracted, and v(tail) with MT's
spare saturation voltage the schematic's `.op`.

| corner | margin | t90 (ns) | amplitude (V) | idd (mA) | f0 (GHz) | v(tail) (V) | MT spare (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold | 2.03 | 13.5 | 0.903 | 1.94 | 4.00 | 0.053 | -73 |
| ff_hot | 2.79 | 8.9 | 0.834 | 2.14 | 3.98 | 0.426 | 249 |
| ss_low_rc | 2.97 | 8.5 | 0.953 | 2.08 | 4.11 | 0.137 | -25 |
| ff_high_rc | 3.01 | 9.0 | 0.861 | 2.11 | 3.84 | 0.312 | 163 |

Every crossing meets every row of the specification that these benches measure:
start margin at least 2, t90 at most 100 ns, amplitude at least 0.6 V and current
at most 4 mA. The disabled leakage is a typical-corner row and was not run here.
The least margin, 2.03 at ss_cold, is the row that bound the sizer (predicted
2.40 with its design margin of 1.2; the note *Sizing lcosc_core on SKY130*).

MT is in triode at ss_cold and at ss_low_rc, as the sizer allows: the slow devices
need more VGS_n + VSG_p than 1.8 V leaves at the full tail current, so the tail
carries 0.81 mA at the DC point at ss_cold. In oscillation the swing lifts the
tail node, and the core draws 1.94 mA.

The first, hand-sized core missed at ss_cold with an extracted margin of 1.90 and
drew 2.06 mA there; its figures are in the earlier versions of this note.
