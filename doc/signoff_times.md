# lcosc_core on SKY130: sign-off results and stage times

## 1. Results

The SKY130 core was signed off from a clean build with
`signoff run signoff/lcosc_sky130.toml` on the extracted layout of this release (Magic, parasitics
"rc"). DRC, LVS and extraction passed, and every binding row of the specification
was met at the five corners and over 30 mismatch samples at tt. The worst figures
of that run are listed below.

| row | limit | worst | where |
|---|---|---|---|
| start_margin | at least 2 | 2.79 | ss_hot, Cs = 5.838 pF |
| start_margin_mc | at least 2 | 2.95 | tt, Cs = 5.838 pF, sample 3 |
| startup_time | at most 100 ns | 21.1 ns | fs, Cs = 5.838 pF |
| core_current | at most 4 mA | 2.23 mA | ss_hot, Cs = 6.206 pF |
| tank_amplitude | at least 0.6 V | 0.902 V | ss_hot, Cs = 5.838 pF |
| tank_amplitude_mc | at least 0.6 V | 0.908 V | tt, Cs = 5.838 pF, sample 3 |
| disabled_leakage | at most 1 uA | 0.15 nA | tt |

The phase-noise and supply-pushing rows are stretch rows with no bench yet. The
extracted margin is about two thirds of the schematic's (4.25 at tt), mostly
because of the pair's gate resistance. The cell measures 49.0 um by 90.2 um.

## 2. Stage times

The times below come from the same run, on the 8-core development machine with
eight ngspice runs side by side, one thread each. The budget column is the plan's
figure for a 2-core machine.

| stage | runs | wall time | processor time | budget on 2 cores |
|---|---|---|---|---|
| drc | KLayout deck and Magic | 5 s | | 4 min with lvs and pex |
| lvs | Magic and Netgen | 2 s | | |
| pex | Magic, rc | 5 s | | |
| spec | 70 startup, 70 smallsignal, 1 standby | 1,193 s | 8,889 s startup, 258 s smallsignal | 9 min |
| whole run | | 19 min 54 s | 152 min | |

One extracted startup run took 126 s (median of 70, from 110 to 154 s) for
15,581 time points. The extracted netlist holds 95 devices, 3,927 resistors and
120 capacitors. That is about 8 ms per time point, or 85 us per point per
device, ten times the plan's figure of 8 us, because the rc netlist carries some
4,000 resistors beside the devices. The runs shared the machine eight at a time,
so a run alone may be somewhat faster. On a 2-core machine the spec stage would take
about 75 minutes, eight times its budget, and the whole SKY130 run would exceed
the 60-minute limit for both kits on its own. This is an open miss of the budget,
not of the specification. The count of resistors follows the layout's wiring,
and the time points follow the noise step, so both are where a later issue can
cut the time.
