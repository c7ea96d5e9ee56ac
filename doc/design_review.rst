=====================================
lcosc_core design-review findings
=====================================

1. Findings
===========

The plan's design review holds seventeen findings. Findings 1 to 12 came from
the review made before any design work, and findings 13 to 17 from the review of
the plan as revised after the first SKY130 sign-off. A further case, found on a
second reading of the plan, stands as finding 18, findings 19 to 21 were found
while the gm/ID tables were built, findings 22 to 24 while the design
equations were written, findings 25 and 26 while the sizer was built,
finding 27 while the predictions were held against ngspice, findings 28 and
29 while the SG13G2 core was netlisted and sized, and finding 30 by the first run
of the own layout check. Each finding is listed below
with the case that fails, its severity, the fix taken or the reason for none, and
the test or run that covers it. Where that test or run is not built yet, the row
names the open item in ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Headroom of the tail stack: the pair's VGS_n + VSG_p leaves the tail in
       triode, so the tail current falls well short of N x I_ref.
     - high
     - The tail is switched at its gate with no switch in the current path, and
       MT and MD share vss. The sized SKY130 core keeps MT in saturation at
       five corners of the specification (6 mV to spare at ss_hot, 12 mV at
       sf), and at ss, -40 C, where it is in triode, every row still holds.
     - The opinfo bench (an ``.op`` of the schematic) at ss_hot and ff_cold,
       which prints v(tail), MT's current and its saturation voltage, and the
       smallsignal bench, which prints v(tail) on the extracted netlist. The
       DC-stack solver of ``howlsize predict``, held against an ``.op`` of the
       schematic at sf and at ss, -40 C within 0.5% in the tail current
       (``tests/test_core_runs.py``). The crossing runs of the sized core in the
       note *lcosc_core on SKY130: runs at the crossings*, where MT is in triode
       at ss, -40 C and every row is met.
   * - 2
     - Extracted start-up transients exceed the CI budget because a 10 ps noise
       step forces some 67,000 time points.
     - high
     - Amplitude and current moved to the steady bench (30 ns, one pulse kick),
       the startup bench runs only at the corners and its kick stops 10 ns after
       en, and both transient benches run under KLU after it matched the default
       solver on the extracted deck. The step is bounded from f0 and the design
       keeps its fingers under the cap of 96.
     - The note *lcosc_core: sign-off results and stage times*,
       section 2, gives the spec stage's processor time and one timed run of
       each bench. CI prints the sign-off's wall and processor time.
   * - 3
     - The trnoise kick does not repeat under a fixed seed, so t90 scatters by
       about 5% and a comparison near its bound would flake.
     - medium
     - The startup bench no longer uses trnoise. The tool draws the kick with a
       fixed numpy seed, sized from ``.noise`` at tt, and writes it as a PWL
       source. The comparison holds tau and the amplitude and compares t90
       with the run's own start level, the envelope extrapolated back to en.
     - ``tests/test_bench_runs.py`` runs the startup bench twice on the
       schematic and gets the same figures; ``tests/test_kick.py`` shows that
       trnoise differs between two runs while the drawn kick does not.
       ``tests/test_compare_runs.py`` judges two kick draws of other seeds
       (start levels 0.035 and 0.017 mV) and gets the same misses, with the t90
       error at -44.2% and -43.0%.
   * - 4
     - Halving MT's width may leave the start margin above 2, so that fault is
       caught by the amplitude row only.
     - medium
     - The design is never weakened to catch a fault. On the SKY130 core the
       halved tail lowers the extracted margin to 1.69 at ss_hot and the
       amplitude to 0.40 V, so both rows catch it. The sizer prints the
       halved-tail margin and amplitude and writes them into the design file;
       on the sized core they are predicted 2.02 to 2.39 and 0.44 to 0.49 V, and
       the sign-off reads 1.71 and 0.370 V at worst, so both rows still catch it.
       On SG13G2 the design file predicts 1.76 and 0.352 V at ss_hot with the
       tail halved, and the sign-off reads 1.55 and 0.334 V.
     - The ``tail_w_halved_margin`` and ``tail_w_halved_amplitude`` faults in
       every sign-off of both kits.
   * - 5
     - A rule that the other mode's ratio stays below 1 rejects good designs.
     - medium
     - The intended mode must grow faster, and one start-up run kicked in the
       other mode at ff_cold must end in the intended mode. The smallsignal bench
       prints the other mode's ratio beside the intended one.
     - Not built yet: ``howlsize:modekick:sky130``.
   * - 6
     - The planted tank-loss fault can hide among predictions that are already
       listed misses.
     - medium
     - The judge feeds ngspice's own gm, gds and Re Y_tank into the tool's margin
       function and holds it to the bench within 5%.
     - ``make compare`` and ``make compare-corners`` make the check on every
       run (4.436 against 4.384 at tt on the sized core, +1.2%), and
       ``tests/test_core_runs.py`` makes it on its own schematic run. The
       ``tank_loss_factor`` fault in every SKY130 sign-off fails it with a
       factor of 2.024, and ``tests/test_compare.py`` applies the patch to a copy
       and sees the factor. On SG13G2 the exact check reads 3.029 against 3.016
       (+0.45%), and the fault fails it with a factor of 2.009, in every SG13G2
       sign-off and in ``tests/test_faults.py``, which judges both kits' built
       figures with the patched tool in a copy.
   * - 7
     - A fault command that reads the current sign-off run fails on sign-off's
       clean copy.
     - medium
     - ``make compare-sim`` keeps its figures in ``build/compare/KIT`` before
       sign-off runs, and the fault runs only the judge at the corners.
     - The ``tank_loss_factor`` fault of every sign-off of both kits passes on
       the clean copy and fails on the patched one. ``tests/test_faults.py``
       runs each fault's command on the clean tree, after both sign-offs of
       ``make test``.
   * - 8
     - A locked wildcard row lets a met row be listed again.
     - medium
     - The project's open-items list names every key explicitly, and a bare
       ``NAME:*`` covers nothing.
     - The lock check of every ``signoff run`` in CI.
   * - 9
     - End dummies of single interleaved fingers sit on a tank drain and are
       counted by LVS.
     - high
     - Fingers are drawn in source-drain-source pairs so each row ends on a
       source, and every dummy has gate, source, drain and body on the rail.
     - Sign-off's lvs check of the SKY130 layout in CI, and the dummy items of
       ``make check-layout KIT=sky130``, which find each group's end dummies'
       gate and both diffusions on the rail in the GDS, and the same items of
       ``make check-layout KIT=sg13g2`` with the SG13G2 lvs.
   * - 10
     - The tool counted gds as tank loss while the bench subtracts it from the
       core, and t90 left out the tank's common-mode settling.
     - medium
     - The smallsignal bench computes Y_core = Y_total - Y_tank, so gds stays on
       the core's side. The tool's margin function and t_bias follow the same
       definitions.
     - The smallsignal bench in CI, and the tool's margin function held against
       ngspice's own gm, gds and Re Y_tank at tt within 5% (1.5% found) in
       ``tests/test_core_runs.py``.
   * - 11
     - A disabled current of a few tenths of a nanoampere reads as a figure with
       a missing unit prefix.
     - low
     - The standby bench lists ``ileak_ua`` in ``as_printed``.
     - The disabled_leakage row on the SKY130 schematic in CI.
   * - 12
     - A fine gm/ID grid makes tables larger than sign-off's copy rule allows.
     - low
     - A 25 mV grid, five VSB values and float32, with the sweep text deleted.
     - ``make gmid`` prints the size of each kit's tables (106 MB on SKY130 and
       93 MB on SG13G2), and CI prints the size of ``build/gmid``.
   * - 13
     - Sign-off renumbers extracted devices, so an ``@m...[gm]`` probe voids
       every run of a sign-off deck, and under a layout fault only nets
       labelled in the top cell can be probed.
     - high
     - Sign-off decks read only ports and labelled nets (``tail`` is labelled).
       Device gm and gds come from the opinfo bench, run on the schematic only.
     - Every sign-off run, and the tail faults, whose smallsignal runs print
       v(tail) on the faulted layout.
   * - 14
     - The SKY130 models are binned in width, so a table at one finger width
       misjudges another by up to 13% in current per micron.
     - high
     - Each device is swept at every finger width the sizer may choose, each
       inside one bin, and the sizer never interpolates across widths.
     - The off-grid ``.op`` check of ``make gmid`` at a listed width, one finger
       and four, on both kits. The sizer steps finger widths only through the
       listed ones (``tests/test_size.py``).
   * - 15
     - The distributed gate-resistance formula gives a third of what Magic's
       extraction carries, so a predicted margin would be some 15% optimistic.
     - medium
     - The margin function takes R_g as an input, 0 against the schematic and
       calibrated once per kit from the extracted netlist.
     - The SKY130 calibration in the kit file, made by ``python -m
       howlsize.gate`` from the extracted netlist (factors 3.65 and 3.60 on the
       first core, 3.665 and 3.68 on the sized one), with
       networks solved in closed form in ``tests/test_gate.py``, and the
       extracted columns of ``make compare``. The SG13G2 factors, 1.261 and
       1.010, come the same way from its built cell (the note *lcosc_core on
       SG13G2: layout and sign-off*), and ``make compare KIT=sg13g2`` holds its
       extracted columns too.
   * - 16
     - At ss and -40 C the tail of the first core is in triode, and saturation
       would need more pair fingers than the cap allows.
     - high
     - The tables cover the crossings' temperatures, the stack is solved with MT
       in saturation or triode, and every binding row must hold at the
       crossings instead of a saturation rule.
     - The crossing runs in the note *lcosc_core on SKY130: runs at the
       crossings*. On the sized core the extracted margin at ss_cold is 2.12,
       and every crossing meets every row. On SG13G2 MT is in triode at four
       of the five corners and at ss, -40 C, and every crossing meets every
       row on the schematic (the note *lcosc_core on SG13G2: runs at the
       crossings*).
   * - 17
     - ngspice 45 refuses ``.noise`` under KLU, and ``[spice] options`` reach
       every deck, so a noise deck would void. The spec stage's own run counts
       exceed its budget.
     - medium
     - KLU is written into the startup and steady decks only, the steady run is
       30 ns with its window from 22 to 30 ns, and the kick's ``.noise`` deck
       never selects KLU.
     - The kick's ``.noise`` run in every ``make netlist``; the spec stage's
       processor time in the stage-time note and in every CI log. KLU was held
       against the default solver on each kit before it stayed in that kit's
       transient decks (the stage-time note, sections 3 and 3.1).
   * - 18
     - The phase-noise bench is undefined. A trnoise source sized from the
       differential noise at f0 leaves out the tail's and the reference's noise,
       which are common mode at the balanced point but reach the frequency
       through its current sensitivity, and it has no flicker noise. A core can
       then miss -120 dBc/Hz while the row passes.
     - high, for a stretch row
     - The phase-noise bench must carry white and flicker noise of every device,
       MT and MD included, with its conversion to phase, and be checked once with
       a known tail-noise source against a hand calculation.
     - Not built yet: ``howlsize:stretch:pnoise/sky130``.
   * - 19
     - The SKY130 models are binned in length too, and the current jumps or bends
       at the bin edges. At VGS = 0.8 V and VDS = 0.9 V a spline through the
       first listed lengths gives 13% more current than an nfet of L = 0.17 um
       carries, and 22% more at VGS = 0.6 V.
     - high
     - The kit lists its length bins. A look-up interpolates only between
       lengths of one bin, no listed length sits on an edge, and a point between
       two bins is refused.
     - The short tests of the look-up, and the off-grid check at L = 0.375 um,
       between three lengths of the bin from 0.25 to 0.5 um.
   * - 20
     - Linear interpolation of the tables, as a RegularGridInterpolator gives
       it, is poor at the knee between triode and saturation. At VDS = 0.125 V
       gds was off by up to 37%, and the current by up to 12% across lengths.
     - medium
     - Look-ups use local cubic interpolation on the four nearest nodes of each
       axis, on a log scale for the currents and conductances, in 1/L across
       lengths. The worst error over a spread of 40 off-grid points per device
       fell to 4.3% in gds and 3.1% in the current.
     - The off-grid check in every ``make gmid``, and the spread in the note
       *gm/ID tables of SKY130 and SG13G2*.
   * - 21
     - The capacitances that ngspice reports at an operating point leave out the
       overlap and junction parts, on both kits, so a gate capacitance read
       straight from them is 40% low on SKY130 and 77% low on SG13G2.
     - high
     - Each kit lists the operating-point values that make up each table
       quantity, and the gate capacitance is held against an ``.ac`` of the
       same device.
     - The ``cgg (ac)`` rows of the off-grid check in every ``make gmid``.
   * - 22
     - The hand-sized SKY130 design uses 9 um and 12 um fingers, which the tables
       do not hold, so its predictions can't be read at a listed width.
     - medium
     - ``howlsize predict`` reads an unlisted finger width from the widest listed
       width below it, inside the same width bin, scaled by the width ratio, and
       prints each scaled device. The sizer chooses listed widths only.
     - The DC check at sf and at ss, -40 C, where MT and MD are read from the
       8 um table at 1.5 times its width (tail current within 0.5%).
   * - 23
     - The equations hold no layout capacitance across the tank, so the
       extracted margin is predicted 25% to 34% high on the first SKY130 core
       (3.88 against 3.04 at tt).
     - medium
     - The extracted view holds 0.30 pF across the port from the kit file,
       fitted to the first core's extracted f0; it puts the sized core's tt f0 at
       3.961 GHz against 3.969 GHz extracted. The margin is still predicted 10%
       to 18% high (0.85 to 0.91 of the view), which the sizer's design margin of
       1.2 covers. The comparison holds it within 20% at tt, ss_hot and ff_cold
       (+10% to +18%) and over the mismatch samples (+13.5% on their mean).
     - ``make compare`` in CI, and the note *Predictions of howlsize against
       ngspice*.
   * - 24
     - The disabled leakage from the tables' off-currents (32.9 pA at tt) is 4.6
       times below the standby bench (149.9 pA), where the junction leakage of
       the pair's and MT's diffusions at the raised tail node sets the current.
     - low
     - None. Both figures lie more than 6,000 times below the 1 uA limit, and the
       tables hold no junction currents.
     - The failing case in ``tests/test_core_runs.py``, listed as
       ``howlsize:tests:core/leakage_against_standby``.
   * - 25
     - The equations hold no corner of the passives, so the extracted f0 spreads
       from 3.84 GHz (ss_hot) to 4.08 GHz (ff_cold) on the sized core while the
       equations put it at 3.96 GHz at both; the sizer's band of 2.5 to 4 GHz
       from the plan holds in the equations' view only.
     - low
     - None. No row of the specification reads the frequency; the band serves
       the next release's counter and prescaler, and the overshoot is 2.9% at
       most (4.11 GHz at the ss, low R and C crossing).
     - The note *Sizing lcosc_core on SKY130*, section 5, from the sign-off and
       crossing runs.
   * - 26
     - With MT in triode at the DC point (ss, -40 C) the equations gave the
       amplitude from the DC tail current, 0.48 V against 0.953 V extracted on
       the first core, so the sizer would have chased a miss that is not there.
     - medium
     - The amplitude and the supply current read the tail current in
       oscillation: at least MT's current at its saturation voltage. At ss,
       -40 C the sized core's amplitude is predicted 0.761 V against 0.903 V
       extracted; elsewhere the current is the DC point's, 11% to 15% below the
       oscillating core's, inside the current's design margin.
     - The sign-off and crossing figures in the note *Sizing lcosc_core on
       SKY130*, and ``make compare``, whose misses in the schematic amplitude
       are listed (section 3 of the note *Predictions of howlsize against
       ngspice*).
   * - 27
     - The equations' growth time constant is 27% to 33% short of the startup
       bench's, and their amplitude 15% to 27% low on the schematic, because
       they read the core at its DC point: the envelope grows while the tank's
       common mode still settles, and in oscillation MT carries about 20% more
       as the tail node lifts. The equations' own t90 lands within 16% of the
       extracted runs only because the missing growth time and the bias delay
       offset each other.
     - low
     - None yet. The sized core's t90 is under 10 ns against 100 ns and its
       amplitude 0.90 V against 0.6 V, so neither row binds; the start margin,
       which binds, holds within 9% on the schematic. The terms that would close
       the misses (a stack on cycle-averaged currents, G_neg at the settling
       common mode) are set out in the note *Predictions of howlsize against
       ngspice*, section 3. On SG13G2 the same causes give half the error
       (amplitude -10%, tau -14%, t90 -26% as medians), because MT sits in
       triode at tt and the equations take its current at its saturation
       voltage, and because the common mode has settled further when the
       envelope grows; tau misses only at ss_hot, where the MIM corner carries a
       third of it (section 5 of the same note).
     - ``make compare`` on both kits in CI, with the misses listed as
       ``howlsize:predict:KIT/...`` rows.
   * - 28
     - The cell netlist wrote W and L as bare numbers, which SKY130's library
       reads as micrometres and SG13G2's models as metres, so the SG13G2 steady
       deck converged to a meaningless point with 46.9 A in the en source; and
       the capacitor library was not included, so the kick's ``.noise`` run
       stopped at an unknown cap_cmim.
     - high
     - Each kit file states its unit rule, instance templates and other model
       libraries. Every rendered cell is read back, and each device's W and L
       in metres must equal the design file's, or the netlist is refused. A
       missing library fails with its path.
     - The unit, library and kit-name cases of ``tests/test_netlist.py`` and
       ``tests/test_kits.py``, and the SG13G2 sign-off on its schematic in CI.
   * - 29
     - At 1.2 V the amplitude is bound by the supply: the equations' voltage
       limit, the supply less MT's saturation voltage and both overdrives,
       falls as the current grows, so the amplitude no longer rises with I_ref
       and the bisection for the least current found no SG13G2 design.
     - medium
     - The bisection reads the amplitude's current limit alone, which rises with
       I_ref, and the full amplitude is judged with every row at the current
       found. The SKY130 design file came out byte-identical.
     - ``tests/test_size.py``, and the sized SG13G2 core in the note *Sizing
       lcosc_core on SG13G2*, whose amplitude row binds at 0.693 V against
       0.69 V.
   * - 30
     - MT and MD were split round a common centre along the tail row, but MD's
       narrower fingers (4 um against MT's 8 um) sat on the row's bottom edge,
       so the two centroids lay 2.0 um apart across the row, and a gradient
       across the row reached the mirror ratio.
     - medium
     - A narrower island of a row is placed on the row's centre line. DRC,
       LVS and extraction pass on the rebuilt layout, and the centroids now
       coincide within 0.1 nm.
     - The centroid items of ``make check-layout KIT=sky130`` in CI, before
       sign-off (the note *Layout checks of lcosc_core*).
   * - 31
     - The kit's KLayout deck passes an N+ area partly beyond 20 um from a
       substrate tie (its LU.b drops whole shapes that touch the tie's halo,
       and its octagon halo reaches 21.6 um at a tie's corners), and a space
       between two wide Metal2 lines, so a cell clean in sign-off's DRC may
       break LU.b or Mn.e.
     - high
     - The project's own script measures LU.b at every point of the N+ area
       and the wide-metal spaces edge by edge without shielding, on the built
       SG13G2 cell before sign-off. Both kit deck misses are listed finds.
     - ``make check-rules KIT=sg13g2`` in CI and ``tests/test_check_rules.py``
       (the note *Layout checks of lcosc_core*, section 4).
   * - 32
     - The own layout check passed nwell pulled back over half the n+ ring's
       tap, nwell notched under a PMOS row, and every single ring cut removed
       along a side, on both kits.
     - medium
     - An item holds nwell's enclosure of the n+ ring's tap to the kit's rule
       (difftap.10, NW.e), every PMOS gate must lie wholly in nwell and every
       NMOS gate wholly outside it, and a ring's cuts are judged along each
       side against one pitch and at each corner against a bound from the
       drawing. The damage draws of both kits now catch every such damage.
     - ``tests/test_layoutcheck.py`` with the damaged cases and their clean
       twins on both kits, ``make check-layout`` of both kits in CI, and the
       damage draws in the note *Layout checks of lcosc_core*, section 3.
   * - 33
     - A design sized off the nominal supply was simulated at nominal.
       ``howlsize size --kit sg13g2 --vdd 1.1`` would record 1.1 V while the
       locked corners carry 1.2 V and the benches take {vdd} from the corner,
       so compare-sim would run at 1.2 V against predictions at 1.1 V. The
       committed SG13G2 sizes predict a start margin of 2.135 at ss_hot at
       1.1 V against 2.536 at 1.2 V, 16% from the supply alone (the
       *Design review of the howlsize architecture*, section 21).
     - medium
     - The design file records its supply, tank, corners and rows, and every
       command reads them from it. compare-sim passes the supply to signoff
       sim with ``--at vdd=`` and refuses runs printed at another. compare,
       which reads the sign-off run at the configuration's corners, refuses a
       design whose supply differs from theirs and names both. Under the
       locked rows neither kit sizes off its nominal supply (SG13G2 at 1.1 V
       misses start_margin at tt, SKY130 at 1.62 V at ss_cold).
     - ``tests/test_inputs.py`` (compare-sim's command and figures at 1.1 V,
       the refusal of compare, the sizer at 1.1 V) and the README's worked
       example.
   * - 34
     - Start margin 1.958 at ss, -40 C with R and C high: the equations took the
       typical MIM.
     - low
     - The equations take each corner's MIM, and the sizer judges
       ss_cold_high_rc, which sets I_ref at 303 uA.
     - Sign-off's start_margin at ss_cold_high_rc; ``tests/test_mim_runs.py``.
   * - 35
     - The documents gave no tolerance for the supply or the reference current,
       on which every figure depends.
     - low
     - README section 1 states both conditions and their values.
     - README section 1.
