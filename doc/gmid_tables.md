# gm/ID tables of SKY130 and SG13G2

## 1. Tables

The sizer reads every device from gm/ID tables of the four core devices, built by
batch ngspice sweeps with `make gmid KIT=sky130` and `make gmid KIT=sg13g2` into
`build/gmid/KIT/`. One ngspice process per kit and process corner loads the
models once and sweeps every length and finger width side by side, each as its
own one-finger instance, under a nested `.dc` over VGS and VDS. The control
script steps VSB and the temperature around it. A thermometer resistor in every
deck confirms that each sweep ran at the temperature its table records. The
binary raw files are deleted once converted.

The grid of each kit is given below. The PMOS source and body sit at vdd in the
core, so its tables hold VSB = 0 only. PMOS tables are written in magnitudes
(VSG, VSD and the current from source to drain).

| | SKY130 | SG13G2 |
|---|---|---|
| devices | sky130_fd_pr__nfet_01v8, pfet_01v8 | sg13_lv_nmos, sg13_lv_pmos |
| models | combined sky130.lib.spice, sections tt, ss, ff, sf, fs | cornerMOSlv.lib, mos_tt to mos_fs, PSP through OSDI |
| VGS | 0 to 1.8 V in 25 mV | 0 to 1.2 V in 25 mV |
| VDS | 0 to 0.6 V in 50 mV, then to 1.8 V in 100 mV | 0 to 1.2 V in 50 mV |
| VSB (NMOS) | 0, 0.15, 0.3, 0.45, 0.6 V | 0, 0.15, 0.3, 0.45, 0.6 V |
| lengths | 0.15, 0.2, 0.3, 0.35, 0.4, 0.6, 0.8, 0.9 um | 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0 um |
| finger widths | 4 and 8 um | 2, 4 and 6 um |
| temperatures | -40, 27, 85 C | -40, 27, 85 C |
| tables | 60 | 90 |
| size | 105.5 MB | 93.1 MB |

Each table is one `.npz` file per device, finger width, corner and temperature
(for example `nmos_w4_ss_t-40.npz`). It holds id, gm, gds, gmb, cgg, cgs, cgd,
cdd, vth and vdsat in float32 over the axes L, VSB (NMOS only), VDS and VGS, and a
record of the device, the kit, the corner and its model section, the temperature,
the finger width, the model file's path and size, the ngspice version and the
length bins.

The SKY130 models are binned in width and in length. Each finger width lies inside
one width bin (3 to 5 um and from 7 um up), and a look-up names one of the swept
widths and scales only by the finger count. In length the models jump and bend at
the bin edges (0.18, 0.25, 0.5 and 1.0 um), so no listed length sits on an edge,
and a look-up interpolates only between lengths of one bin. A point between two
bins, such as L = 0.17 um, is refused, and the sizer must use a listed length
there. The PSP models of SG13G2 are not binned.

The capacitances that ngspice reports at an operating point leave out the overlap
and junction parts on both kits, and BSIM4 gives cgs and cgd as derivatives of
the gate charge, with the opposite sign. Each table quantity is therefore a sum
of operating-point values, listed per kit in `kits/KIT.toml` and given below.

| quantity | SKY130 (BSIM4) | SG13G2 (PSP) |
|---|---|---|
| cgg | cgg + cgso + cgdo + cgbo | cgg + cgsol + cgdol |
| cgs | -cgs + cgso | cgs + cgsol |
| cgd | -cgd + cgdo | cgd + cgdol |
| cdd | cdd + cgdo + capbd | cdd + cgdol + cjd |

Every `make gmid` holds the gate capacitance against an `.ac` of the same device
(section 3.1). The other sums were compared once, while the kit files were
written, with an `.ac` of one finger (4 um by 0.15 um on SKY130 and 2 um by
0.13 um on SG13G2) driven at the gate and at the drain, in saturation and at
VDS = 50 mV. That run was not kept. The gate-drain capacitance agreed within 0.3%,
except for the saturated SKY130 pfet, whose 78 aF came out 4% low, and the drain
capacitance within 1.4%. As in the cell's schematic, the SKY130 instance
carries no drain area, so its cdd holds only the gate-edge sidewall junction. The
SG13G2 subcircuit works out the drain area from the finger width when none is
given, so its cdd holds the area junction as well.

## 2. Look-ups

A look-up takes one device at one listed finger width, corner and temperature:

    tables = gmid.Tables("sky130")
    tables.lookup("nmos", "gm_id", L=0.15, vgs=0.8, vds=0.9, vsb=0.0, w=4.0, fingers=12)
    tables.vgs_for("nmos", gm_id=12, L=0.15, vds=0.9, vsb=0.1, w=4.0)

The quantities are those of the tables and the ratios gm_id, gm_gds, ft
(gm / 2 pi cgg), id_w (current per um of width) and vstar (2 id / gm). The inverse
`vgs_for` finds the VGS that gives a gm/ID or a current per um of width. A point
off the table, an unlisted width, a missing corner or temperature, and a length
between two bins are errors. The same look-up is printed by

    howlsize gmid --kit sky130 --at 'device=nmos L=0.15 vgs=0.8 vds=0.9 vsb=0'

The interpolation is local and cubic, on the four nearest nodes of each axis
(Lagrange), with the length axis in 1/L. The currents and conductances are taken
on a log scale wherever every node used is positive. Linear interpolation, as a
RegularGridInterpolator gives it, was tried first and left gds up to 37% off at
VDS = 0.125 V, on the knee between triode and saturation, so it was replaced.

## 3. Checks

### 3.1 Off-grid point against a direct run

`make gmid` holds one point per device, off the grid in every axis, against a
direct `.op` of the same device at tt and 27 C, and one NMOS of four fingers
against four fingers in ngspice (`m=4`). The gate capacitance is also held against
the `.ac` gate current. The limits are 1% for id and gm and 3% for gds and cgg.
The figures below come from the runs of section 4.

| kit | device | point (L, VGS, VDS, VSB) | id | gm | gds | cgg | cgg (ac) |
|---|---|---|---|---|---|---|---|
| SKY130 | nmos, 4 um | 0.375 um, 0.8125, 0.925, 0.2 V | -0.01% | -0.01% | -0.05% | +0.07% | +0.49% |
| SKY130 | pmos, 4 um | 0.375 um, 1.0125, 0.925 V | +0.02% | +0.02% | -0.18% | +0.06% | +0.29% |
| SKY130 | nmos, 4 x 4 um | as the first row | -0.01% | -0.01% | -0.05% | +0.07% | +0.49% |
| SG13G2 | nmos, 2 um | 0.3 um, 0.5125, 0.625, 0.2 V | -0.05% | -0.07% | -0.13% | +0.56% | +0.56% |
| SG13G2 | pmos, 2 um | 0.3 um, 0.5125, 0.625 V | -0.16% | -0.17% | -0.29% | +0.54% | +0.43% |
| SG13G2 | nmos, 4 x 2 um | as the fourth row | -0.05% | -0.07% | -0.13% | +0.56% | +0.56% |

The same check runs in pytest on a small sweep around each point, with the steps
of the full tables, in about ten seconds.

### 3.2 Spread of the look-up error

`doc/gmid_spread.py` holds 40 off-grid points per device against direct runs at
tt and 27 C. The points take four lengths between listed lengths of one bin, five
gate voltages from 35% to 85% of vdd, and VDS at 0.125 V (on the knee) and near
vdd/2, with VSB = 0.2 V for the NMOS. The table below was printed by that script
at commit 2f8ab10.

| kit | device | id median, worst | gm median, worst | gds median, worst | cgg median, worst |
|---|---|---|---|---|---|
| SKY130 | nmos | 0.39%, 0.78% | 0.21%, 0.97% | 0.06%, 1.44% | 0.10%, 0.61% |
| SKY130 | pmos | 0.29%, 1.04% | 0.28%, 1.13% | 0.22%, 4.30% | 0.09%, 0.59% |
| SG13G2 | nmos | 0.25%, 3.09% | 0.25%, 3.18% | 0.30%, 2.77% | 0.71%, 2.19% |
| SG13G2 | pmos | 0.24%, 0.51% | 0.24%, 0.58% | 0.36%, 3.01% | 0.70%, 2.23% |

Every worst case lies at VDS = 0.125 V. The SG13G2 NMOS is worst at L = 0.15 um,
between 0.13 and 0.18 um, in weak inversion (VGS = 0.4375 V), where the threshold
rolls off fastest with length. The check of section 3.1 lies in moderate inversion
near vdd/2 and is not the worst case, so the spread is the figure to use away
from it.

### 3.3 Physics check

`make gmid` checks every table. The current must rise with VGS, gm and gds must
be positive, and gm/ID must stay below 1/U_T at the table's temperature. At
VDS = 0 the channel carries no current, so the rules on the current and on gm
start at the first VDS step. A point that breaks a rule is listed with its
coordinates and kept as the model gives it. A table that breaks one stands on a
row `howlsize:gmid:physics/KIT/DEVICE/CORNER/TEMP` of `signoff/pending`, and
`make gmid` fails when the rows differ from the findings in either direction.

No SKY130 table breaks a rule. The SG13G2 findings are listed below, summed over
the three finger widths. Every one is a negative gm at VGS or VSG of at most
50 mV and -40 C, where the current is below 0.1 pA per um of width, while the
current itself still rises with VGS. The sizer must keep the gate drive above
0.1 V there.

| device | corner | points | region |
|---|---|---|---|
| nmos | tt | 1 | VGS 0 V, L 0.13 um, VSB 0.6 V, VDS 1.2 V |
| nmos | ss | 303 | VGS 0 to 0.05 V, L 0.13 to 0.35 um, VSB 0 to 0.6 V, VDS 0.2 to 1.2 V |
| nmos | sf | 54 | VGS 0 to 0.025 V, L 0.13 to 0.18 um, VSB 0.3 to 0.6 V, VDS 0.7 to 1.2 V |
| pmos | tt | 34 | VSG 0 V, L 0.5 to 1 um, VSD 0.9 to 1.2 V |
| pmos | ss | 151 | VSG 0 to 0.025 V, L 0.18 to 1 um, VSD 0.55 to 1.2 V |
| pmos | sf | 9 | VSG 0 V, L 0.7 to 1 um, VSD 1.1 to 1.2 V |
| pmos | fs | 75 | VSG 0 to 0.025 V, L 0.25 to 1 um, VSD 0.7 to 1.2 V |

## 4. Build time and size

The times below are a benchmark, not a test. They were taken at commit 2f8ab10
with `taskset -c 0,1 make gmid KIT=sky130` and then `KIT=sg13g2` on two cores of
the development machine, as in CI, with two corners side by side. The processor
time is that of each ngspice process, and the kit's total under bash's `time`
adds the conversion, the direct check and the plots. The budget is two
processor-minutes per kit.

| corner | SKY130 wall | SKY130 processor | SG13G2 wall | SG13G2 processor |
|---|---|---|---|---|
| tt | 16.7 s | 16.4 s | 16.2 s | 15.6 s |
| ss | 17.7 s | 17.3 s | 16.3 s | 15.8 s |
| ff | 16.8 s | 16.5 s | 17.4 s | 17.3 s |
| sf | 16.9 s | 16.6 s | 15.9 s | 15.6 s |
| fs | 18.6 s | 18.4 s | 15.2 s | 14.9 s |
| `make gmid` | 59.6 s | 94.0 s (1.57 min) | 50.6 s | 84.1 s (1.40 min) |

The clean-clone CI of commit 327c54f, on two cores with an empty HOME, built the
tables in 58.1 s wall and 92.7 processor-seconds (1.55 min) on SKY130 and in
49.6 s wall and 83.0 processor-seconds (1.38 min) on SG13G2, and `du` gave 102 MB
and 90 MB.

Loading the SKY130 library takes about 4.7 s of each corner's time, and SG13G2's
0.1 s. Every PMOS is evaluated at all fifteen steps of temperature and VSB, though only
the three at VSB = 0 are kept, because a second load of the SKY130 library would
cost as much. A third finger width or a denser VDS grid would take SKY130 past its
budget. The plots `nmos_tt_27C.png` and `pmos_tt_27C.png` beside the tables show
gm/ID against ID/W, and gm/gds and fT against gm/ID, for each length at the first
listed width, tt and 27 C.
