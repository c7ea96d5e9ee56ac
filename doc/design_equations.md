# Design equations of lcosc_core

## 1. Design

The tool turns the tank, the design file and the gm/ID tables into the figures a
designer sizes from. `tank.py` evaluates the lumped tank of
`tank/reference_tank.toml`, and `core.py` solves the core at every corner of the
specification and at the two crossings (ss at -40 C, ff at 85 C) from the tables
in `build/gmid/KIT`. No tank or device value is typed twice. The commands are
listed below.

| command | prints |
|---|---|
| `howlsize tank --kit KIT [--gate-us T]` | both modes at both ends of the sensor range, span, counter resolution, the reference paper's tank, the inductor Q, and two plots in `build/KIT/tank/` |
| `howlsize predict --kit KIT` | the DC point per corner, the figures per corner and sensor value with the limits above them, both modes' growth, and the binding rows at their worst corner |
| `make demo` | the design report, then the predictions |

A figure past its limit is marked `!`, and a binding row that misses is marked
`MISS`.

## 2. Tank

The differential admittance between tankp and tankn is the sum of four branches:
the coil Rs + jwLs, the sensor Cs behind both bond wires (2 Lw and 2 Rw in
series), half of one port's substrate shunt (Cox in series with Rsub parallel to
Csub), because the two port shunts are in series across the port, and the
capacitance Cp across the port. Cp is Cfix plus the core's differential
capacitance. Cfix is taken at the corner's passive corner where the kit file lists
one (`[capacitor.corners]`, cap_mim_m3_1 at cap_high and cap_low on SKY130), so
ss_hot and ss_cold_high_rc take the high MIM and ff_cold the low one. The SG13G2
kit file lists none, and its equations take the typical MIM at every corner.

The modes are the zeros of Im Y with a rising slope, bracketed on a logarithmic
grid from 50 MHz to 50 GHz and found with brentq. At a mode f0 the tool reports
G_tank = Re Y, Rp = 1/G_tank, C_eff = (dB/dw)/2 and Q = w0 C_eff / G_tank. The
derivatives are analytic. df/dC is the derivative of the root,
-(dB/dCs)/(dB/dw)/(2 pi), and it is negative in both modes.

For a gate time Tg one count is 1/Tg in frequency, so the counter resolves
dC = P/(Tg |df/dC|), with P the least power-of-two prescaler that keeps
f0 Tg within a 21-bit count. The pressure per count follows from the linear map
of 5.838 to 6.206 pF onto 0.3 to 1.3 bar. The default gate is 0.5 ms, half the
period of the 1 kS/s reference.

The current SKY130 design places 0.992 pF of Cfix and 0.191 pF of core
capacitance (tt) across the port. `howlsize tank --kit sky130` then gives the
figures below.

| mode | Cs (pF) | f0 (GHz) | Rp (ohm) | C_eff (pF) | Q | df/dC (kHz/fF) |
|---|---|---|---|---|---|---|
| lower | 5.838 | 0.8227 | 84.2 | 13.13 | 5.71 | -64.66 |
| lower | 6.206 | 0.7999 | 79.6 | 13.92 | 5.57 | -59.50 |
| upper | 5.838 | 4.1769 | 456.0 | 1.323 | 15.84 | -31.64 |
| upper | 6.206 | 4.1660 | 457.6 | 1.316 | 15.76 | -27.95 |

In the upper mode the span over the sensor range is 10.9 MHz. At a 0.5 ms gate
the largest count is 2,088,470, inside the 21-bit range of 2,097,151 without a
prescaler, and one count resolves 0.072 fF or 19.5 Pa. The reference paper's
figures (1.67 GHz, 8.06 kHz/fF, a 2.97 MHz span and 33.7 Pa at 1 kS/s) are
printed beside these for comparison only. Its own tank, with 5 pF of Cfix and no
core, lands at 0.716 GHz and 2.335 GHz in our reading of its model, so neither
mode reproduces its 1.67 GHz. The pi model's Q at 1.67 GHz is 6.61 with one port
grounded and 9.07 differential, against the paper's 6.1.

## 3. Core

**DC point.** MD sets the gate voltage vb at the reference current, and the
pass gate adds no drop. MT's current is read at its own drain voltage, the tail
voltage vtail, so it is the mirror's actual output in saturation or in triode.
The gate voltages of MD and of the PMOS pair at a given current are read back
from each device's diode curve (gate on drain), computed once per length, width
and corner on a 10 mV grid and inverted by cubic interpolation in log(I).
At the symmetric point each pair device carries half of it, the PMOS with
VSG = VSD = vdd - vmid and the NMOS with VGS = VDS = vmid - vtail at
VSB = vtail. vtail is solved with brentq on the log of the NMOS current against
half the tail's, and vmid follows from the PMOS. MT's spare saturation voltage
is vtail - vdsat and may be negative.

**Margin.** The pair's gm, gds and capacitances are read at that point, each
device as its whole finger count. Each gate sits behind a series resistance R_g
with its gate capacitance Cgg, so its transconductance falls to
gm/(1 + (w R_g Cgg)^2) and the gate adds the loss w^2 R_g Cgg^2/(1 + (w R_g Cgg)^2).
The core's negative conductance is half the sum over both device types of
gm - gds - gate loss, and the start margin is

    margin = (gm_n + gm_p - gds_n - gds_p) / (2 G_tank)        (R_g = 0)

R_g is 0 against schematic runs. Against extracted runs it is Magic's figure,
calibrated once per kit from the extracted netlist of the built cell
(`python -m howlsize.gate NETLIST`). Equal currents are fed into every finger's
gate node, sunk at the port, and the network's dissipation gives the lumped
R_g = (1ᵀ R 1)/n². On the first SKY130 core this was 65.2 ohm for MN and
54.2 ohm for MP, 3.65 and 3.60 times the W/(12 L) squares of a finger contacted
at both ends at 48.2 ohm per square; on the sized core (8 um fingers on both) the
factors are 3.665 and 3.68. The kit file holds the two factors, so R_g scales
with the finger width and count of any design. SG13G2 has no extracted cell yet.

**Extracted view.** Against extracted runs the equations also put the layout's
own capacitance across the port beside Cfix: 0.30 pF on SKY130, in the kit file,
fitted to the first core's extracted f0 at tt (`Core.port_capacitance_for`). The
extracted view, with R_g and this capacitance, gives the figures that the
specification's rows are judged by (`margin ext`, `t90 ext` and `A ext` in
`howlsize predict`), and the sizer reads only that view.

**Capacitance and modes.** A cross-coupled device's drain and gate swing in
opposite senses, so each device type adds (Cdd + Cgg)/2 + Cgd across the port.
Both modes are evaluated with that capacitance, and the net growth rate of each
is (G_neg - G_tank)/(2 C_eff). The intended mode must have the larger one.

**Amplitude and current.** The amplitude is the current-limited
(4/pi) I_tail Rp, capped by vdd less MT's saturation voltage less both pair
overdrives. I_tail here is the tail current in oscillation: where MT is in
triode at the DC point, the swing lifts the tail node at least to MT's
saturation voltage, so MT carries the current at its knee; elsewhere it is the
DC point's. The supply current is that tail current plus the reference.

**Start-up.** The envelope grows with tau = 2 C_eff/(G_neg - G_tank) and

    t90 = t_bias + tau ln(0.9 A / v0)

where t_bias is MT's gate charging from 0 to vb on the reference current
(Cgg_MT vb / I_ref) plus the tank's common mode falling from vdd to vmid on the
tail current (2 (Cox + the pair's node capacitance) (vdd - vmid) / I_tail). The
start level v0 = sqrt(S_i tau)/(2 C_eff) is the envelope that white noise of
density S_i leaves in a tank whose net conductance is negative. S_i is the
tank's and the pair's channel noise, 4kT (G_tank + (gm_n + gm_p)/2), with a
channel noise factor of 1. At tt this gives 2.11e-22 A²/Hz, 18% below the
2.57e-22 A²/Hz that ngspice's `.noise` gives for the startup bench's kick, which
moves t90 by about 0.1 tau.

**Leakage.** With en low, MT and the inverter's NMOS hold the supply off, so the
disabled leakage is their off-currents at VGS = 0 with the whole supply across
each.

## 4. One-point checks

Each kind of figure was held once against a second simulation or a hand
calculation. The tank checks run with 1.242 pF across the port (the SKY130 Cfix
plus 0.25 pF), and all of them run in pytest (`tests/test_tank.py`,
`tests/test_mim_runs.py`, `tests/test_tank_runs.py`, `tests/test_core_runs.py`;
`pytest -s` prints the figures).

| figure | held against | tool | reference | error | tolerance |
|---|---|---|---|---|---|
| f0, upper mode | ngspice `.ac` of the tank alone, Cs 5.838 pF | 4.087885 GHz | 4.087885 GHz | 7e-16 | 0.5% |
| G_tank, upper mode | the same run | 2.259448 mS | 2.259448 mS | -1.1e-7 | 0.5% |
| f0, G_tank, lower mode | the same run | 0.8208778 GHz, 11.88192 mS | 0.8208778 GHz, 11.88192 mS | below 1e-7 | 0.5% |
| Y at 4 GHz | series-to-parallel conversion of each branch, written out in the test | 2.33068 - j1.56363 mS | the same | below 1e-9 | 1e-9 |
| df/dC, upper mode | two ngspice resonances at 5.838 and 5.839 pF | -32.441 kHz/fF | -32.436 kHz/fF | 1.8e-4 | 2%, same sign |
| df/dC, lower mode | the same runs | -64.223 kHz/fF | -64.216 kHz/fF | 1.2e-4 | 2%, same sign |
| counter | hand calculation, 4 GHz, -30 kHz/fF, 0.5 ms | 1/15 fF a count | 1/15 fF a count | exact | 1e-12 |
| one Cfix MIM, 14 um a side, typical, high and low | ngspice `.ac` of the kit's cap_mim_m3_1 in its tt, hh and ll sections (`tests/test_mim_runs.py`) | 400.445, 452.512, 351.627 fF | the same | below 1e-6 | 0.1% |
| tail current, sf | ngspice `.op` of the SKY130 schematic | 1.8040 mA | 1.8011 mA | +0.16% | 5% |
| v(tail), sf | the same run | 0.1452 V | 0.1452 V | 0 mV | 10 mV |
| tail current, ss at -40 C | the same, MT in triode | 0.8333 mA | 0.8294 mA | +0.47% | 5% |
| v(tail), ss at -40 C | the same run | 0.0323 V | 0.0324 V | -0.1 mV | 10 mV |
| tail current, SG13G2 trial stack, tt and ss at -40 C | ngspice `.op`, MT in triode | 0.9063, 0.5117 mA | 0.9061, 0.5118 mA | below 0.05% | 5% |
| margin formula, tt | ngspice's gm and gds (opinfo bench) and the smallsignal bench's Re Y_tank at 4.113 GHz, schematic | 4.329 | 4.267 | +1.5% | 5% |
| lumped R_g | networks of two fingers (shared, unequal and bridged branches) solved in closed form in the test | 100, 75, 83.3 ohm | the same | exact | 1e-9 |

The margin check uses gm_n 12.52, gm_p 8.563, gds_n 0.7386 and gds_p 1.090 mS
per device and Re Y_tank 2.223 mS. Dropping the 2 in 2 G_tank doubles the
formula's figure, far outside the 5%. The SG13G2 stack is the hand-written trial
design `tests/cases/sg13g2_trial_design.toml`, because that kit has no sized
design yet.

The disabled leakage misses its comparison. At tt the equations give 32.9 pA
and the standby bench 149.9 pA. In the bench the tail node rises to 1.47 V and
the tank nodes to 1.77 V with en low, and the current is the PMOS pair's
subthreshold current feeding the junction leakage of the pair's and MT's
diffusions, which the tables do not hold. The case stays in
`tests/test_core_runs.py` and is listed as
`howlsize:tests:core/leakage_against_standby`. Both figures are more than 6,000
times below the 1 uA limit.

## 5. Predictions beside the sign-off

The first, hand-sized SKY130 core (now `tests/cases/hand_sized_sky130.toml`) was
signed off with `make signoff KIT=sky130` on 24 December 2026, from the netlist,
layout and benches of commit 9d27c95 (SIGNOFF PASS, extracted with parasitics
"rc"). The table below sets the equations of that time (margin with the
calibrated R_g, and no port capacitance; t90 and amplitude of the schematic's
tank) beside that run's figures. It was printed by the version of
`doc/design_equations_table.py` in commit c0d0219 from the run's `values.csv`.
The sized core that replaced it is held against its own sign-off in the note
*Sizing lcosc_core on SKY130*, section 3.

| corner | Cs (pF) | margin, tool | margin, sign-off | t90 (ns), tool | t90 (ns), sign-off | amplitude (V), tool | amplitude (V), sign-off | idd (mA), tool | idd (mA), sign-off |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.838 | 3.88 | 3.04 | 9.4 | 12.1 | 1.074 | 0.968 | 2.04 | 2.25 |
| tt | 6.206 | 3.89 | 3.06 | 9.4 | 12.0 | 1.078 | 0.972 | 2.04 | 2.25 |
| ss_hot | 5.838 | 3.73 | 2.79 | 9.4 | 14.4 | 1.091 | 0.926 | 2.07 | 2.27 |
| ss_hot | 6.206 | 3.75 | 2.81 | 9.3 | 14.7 | 1.095 | 0.931 | 2.07 | 2.27 |
| ff_cold | 5.838 | 4.73 | 3.85 | 8.9 | 9.3 | 1.040 | 1.005 | 1.98 | 2.22 |
| ff_cold | 6.206 | 4.75 | 3.88 | 8.9 | 9.3 | 1.044 | 1.009 | 1.98 | 2.22 |
| sf | 5.838 | 3.83 | 3.00 | 9.7 | 12.0 | 1.048 | 0.968 | 1.99 | 2.26 |
| sf | 6.206 | 3.84 | 3.02 | 9.7 | 11.7 | 1.052 | 0.973 | 1.99 | 2.26 |
| fs | 5.838 | 3.89 | 3.06 | 9.2 | 12.4 | 1.091 | 0.953 | 2.07 | 2.23 |
| fs | 6.206 | 3.91 | 3.07 | 9.2 | 12.3 | 1.095 | 0.957 | 2.07 | 2.23 |

Every binding row is predicted met at every corner, as the sign-off found, and
the upper mode dominates everywhere with the lower mode's ratio between 0.73 and
0.98 (0.72 to 0.92 in the sign-off). At the ss, -40 C crossing the equations put
MT in triode with 59 mV short of saturation, a tail of 0.83 mA and an amplitude
of 0.48 V, below the 0.6 V limit, in line with the open crossing row.

The extracted margin is predicted 25% to 34% high. Most of it is the layout's
own capacitance across the tank, which the equations do not hold yet. The
sign-off's f0 is 3.79 GHz at tt against the predicted 4.18 GHz, and 0.30 pF more
across the port moves the prediction to 3.78 GHz, raises G_tank from 2.19 to
2.54 mS (the sign-off reads 2.53 mS) and lowers the margin to 3.43. The rest is a
negative conductance 13% above the extracted 7.68 mS. The amplitude is 4% to 18%
high, the current 8% to 12% low, because the tail carries more in oscillation
than at its DC point, and t90 is up to 35% short where the margin is
overestimated. Each figure of the sized core is now held to ngspice within 20% by
the comparison, set out in the note *Predictions of howlsize against
ngspice*.

Since then the extracted view holds the 0.30 pF (section 3), and the amplitude
and current read the tail current in oscillation. For the first core at tt, with
the gate factors of the sized core, this gives an extracted margin of 3.42
(sign-off 3.04), t90 10.6 ns (12.1 ns) and an amplitude of 0.927 V (0.968 V); at
the ss, -40 C crossing the amplitude rises to 0.792 V from the knee current of
MT, against 0.953 V extracted (`howlsize predict --kit sky130 --design
tests/cases/hand_sized_sky130.toml`).
