# lcosc_core on SKY130: runs at the crossings

## 1. Runs

The specification's corners tie the process to one temperature and one passive
corner each. The crossings that its ranges also allow were run once outside CI
with `signoff sim signoff/crossings_sky130.toml BENCH --samples 0 --corner
ss_cold,ff_hot,ss_low_rc,ff_high_rc` for the smallsignal, startup and steady
benches on the extracted layout of this release, and for the opinfo bench with
`--schematic`. The crossing corners are listed
below, all at 1.8 V.

| corner | process | temperature | R and C |
|---|---|---|---|
| ss_cold | ss | -40 C | typical |
| ff_hot | ff | 85 C | typical |
| ss_low_rc | ss | 27 C | low |
| ff_high_rc | ff | 27 C | high |

## 2. Results

The figures below are at Cs = 5.838 pF. At Cs = 6.206 pF each figure lies within
3% of these. Margin, t90, amplitude and current are from the extracted netlist,
the amplitude and current from the steady bench, and v(tail) with MT's spare
saturation voltage from the schematic.

| corner | margin | t90 (ns) | amplitude (V) | idd (mA) | v(tail) (V) | MT spare (mV) |
|---|---|---|---|---|---|---|
| ss_cold | 1.90 | 18.6 | 0.953 | 2.06 | 0.032 | -59 |
| ff_hot | 2.80 | 12.1 | 0.905 | 2.35 | 0.370 | 234 |
| ss_low_rc | 2.94 | 11.6 | 0.999 | 2.19 | 0.098 | -20 |
| ff_high_rc | 3.02 | 12.6 | 0.922 | 2.30 | 0.264 | 150 |

The core starts and settles at every crossing, but at ss_cold the start margin
misses its limit of 2. The slow devices at low temperature need more
VGS_n + VSG_p than 1.8 V leaves, so the tail is pushed into triode and carries
0.83 mA at the DC point instead of 1.85 mA. MT is also in triode at ss_low_rc.
Both cases stay open until the pair is sized for the slow, cold stack. The
oscillating core draws more tail current than its DC point, because the tail node
rises with the swing, which is why the amplitude holds.
