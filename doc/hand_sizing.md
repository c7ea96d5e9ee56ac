# lcosc_core on SKY130: hand sizing of the first pass

## 1. Design

The first SKY130 core is a complementary cross-coupled pair on an NMOS tail
mirror, sized from a hand calculation for the upper mode of the reference tank.
`howlsize size` has since replaced it in `designs/lcosc_sky130.toml` (the note
*Sizing lcosc_core on SKY130*); the hand-sized design file is kept as the test
case `tests/cases/hand_sized_sky130.toml`. The sizes are listed below.

| device | role | W per finger (um) | fingers | L (um) |
|---|---|---|---|---|
| MP1, MP2 | PMOS pair, each | 9.0 | 16 | 0.15 |
| MN1, MN2 | NMOS pair, each | 8.0 | 12 | 0.15 |
| MT | tail | 12.0 | 24 | 0.30 |
| MD | reference diode | 12.0 | 2 | 0.30 |
| MPASSN, MPASSP | pass gate | 4.0 | 1 | 0.15 |
| MOFF | tail hold-off | 1.0 | 1 | 0.15 |
| MINVN, MINVP | enable inverter | 1.0, 2.0 | 1 | 0.15 |
| C1, C2 | Cfix, each MIM | 15.6 x 15.6 | | |

The mirror ratio is 12 and the reference is 190 uA. Cfix is two 0.5 pF MIMs in
anti-parallel, 1.0 pF in all. The design has 87 drawn fingers before dummies,
under the cap of 96.

## 2. Tank

The lumped tank of the reference paper was evaluated by
`doc/hand_sizing_tank.py` with a parallel capacitance Cp of Cfix plus 0.25 pF of
differential device capacitance. With Cp = 1.25 pF the upper mode lies at
4.08 GHz with Rp = 441 ohm and C_eff = 1.40 pF (Cs = 5.838 pF), and the lower mode
at 0.82 GHz with Rp = 84 ohm. A larger Cfix lowers Rp quickly (290 ohm at
Cp = 2.2 pF), and Rp is what the amplitude and the margin rest on, so Cfix was
kept at 1.0 pF. The schematic smallsignal run at tt (section 4) gives 4.12 GHz and
Re Y_tank = 2.23 mS (448 ohm), within 2% of this calculation.

## 3. Core

The calculation runs from the amplitude down to the devices.

1. Amplitude. The current-limited swing is (4/pi) I_tail Rp, so 0.6 V needs
   I_tail of at least 1.07 mA with Rp = 441 ohm.
2. Start margin. The margin is (gm_n + gm_p - gds_n - gds_p) / (2 G_tank) with
   G_tank = 2.27 mS. At 0.8 mA per side and a gm/ID near 12 for the NMOS and 9
   for the PMOS, gm_n + gm_p is about 16.8 mS and the output conductance about
   1.5 mS, for a margin near 3.4. The lower mode sees G_tank = 11.9 mS and a ratio
   below 1, so it can't start.
3. Headroom. At 1.8 V the pair's VGS_n + VSG_p leaves only 0.15 to 0.25 V for the
   tail, because the PMOS threshold is high. The pair was widened until about
   0.2 V was left at 1.4 mA, and MT was given L = 0.3 um with a width that keeps
   its saturation voltage near 0.12 V.
4. Start-up time. With G_neg = 7.5 mS the growth time constant is
   tau = 2 C_eff / (G_neg - G_tank), about 0.5 ns. From a start level near 1 mV,
   ln(0.9 A / v0) is about 7, so the envelope reaches 90% some 3.5 ns after the
   tail is biased, far inside 100 ns.
5. Current. The supply carries the tail and the reference, against the 4 mA
   limit.

This first pass aimed the tail at 1.6 mA (ratio 8, 200 uA). It met every row on
the schematic with a margin of 3.1, but after RC extraction the margin fell to
1.49 and the amplitude to 0.28 V. The pair's gate resistance was the cause.
Magic charges a finger for half its poly length, about 1.9 kOhm for a 9 um finger
contacted at one end, and at 4 GHz that adds enough loss to halve the negative
conductance. Contacting every pair finger at both ends, with two rows of licons,
halved the gate resistance to about 800 ohm and brought the margin back to 2.37.
The tail was then raised to 24 fingers and the reference lowered to 190 uA, for a
tail of about 1.85 mA at the DC point. Narrower fingers would cut the gate
resistance further, but they raise the finger count and the extracted run time.

The pass gate was first drawn 1 um wide. In the steady bench the tail's swing
at twice f0 couples through MT's gate-drain capacitance into vg, and vg then
relaxes through the pass gate and MD with a time constant near 4 ns. The
amplitude kept falling through the 12 to 20 ns window, and on the extracted
layout at tt its two halves differed by 1.44%, more than the bench's 1%. At
4 um the pass gate's resistance is a quarter as large, and on the schematic at
tt the two halves then agree within 0.03% (0.63% at 1 um).

## 4. Checks

The schematic was run with `signoff sim signoff/lcosc_sky130.toml BENCH
--schematic --samples 0 --corner tt,ss_hot,ff_cold` for the smallsignal, startup,
steady and opinfo benches, with the 4 um pass gate and the drawn kick. The figures
below are from those runs at Cs = 5.838 pF. The amplitude and the current are the
steady bench's, and t90 is the startup bench's.

| corner | margin | t90 (ns) | amplitude (V) | idd (mA) | f (GHz) | v(tail) (V) | MT current (mA) |
|---|---|---|---|---|---|---|---|
| tt | 4.25 | 8.23 | 1.32 | 2.31 | 4.09 | 0.167 | 1.85 |
| ss_hot | 3.83 | 9.87 | 1.26 | 2.33 | 3.92 | 0.182 | 1.88 |
| ff_cold | 5.45 | 7.02 | 1.38 | 2.28 | 4.28 | 0.146 | 1.78 |

The opinfo bench is an ngspice `.op` of the schematic, and it also prints MT's
saturation voltage (BSIM's vdsat). Run alone at the five corners
(`signoff sim signoff/lcosc_sky130.toml opinfo --schematic --samples 0`), it gives
v(tail) of 0.182 V at ss_hot and 0.146 V at ff_cold against a vdsat of 0.140 V and
0.089 V, so MT is in saturation with 42 mV and 57 mV to spare. The least spare
voltage of the five corners is 29 mV, at sf. The extracted figures over every
corner and mismatch sample are in the note *lcosc_core: sign-off results and stage times*.
