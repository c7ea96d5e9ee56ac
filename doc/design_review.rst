=====================================
lcosc_core design-review findings
=====================================

1. Findings
===========

The plan's design review, made before any design work, holds twelve findings,
and a second reading of the plan added one more case. Each finding is listed
below with the case that fails, its severity, the fix taken or the reason for
none, and the test or run that covers it. Where that test or run is not built
yet, the row names the open item in ``signoff/pending`` that holds it.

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
       MT and MD share vss. The SKY130 pair was widened and MT lengthened to
       0.3 um so MT stays in saturation at every corner of the specification.
     - The opinfo bench (an ``.op`` of the schematic) at ss_hot and ff_cold,
       which prints v(tail), MT's current and its saturation voltage, and the
       smallsignal bench, which prints v(tail) on the extracted netlist. The DC-stack solver and its test
       are open under ``howlsize:equations:core``, the crossing runs under
       ``howlsize:crossings:sky130``.
   * - 2
     - Extracted start-up transients exceed the CI budget because a 10 ps noise
       step forces some 67,000 time points.
     - high
     - The noise step is a fifth of the period, with its roll-off corrected, and
       the time step is bounded from f0. The design keeps its fingers under the
       cap of 96.
     - The note *lcosc_core on SKY130: sign-off results and stage times*,
       section 2, records one timed extracted start-up run and each sign-off
       stage. The spec stage still takes about eight times its budget on a
       2-core machine, so the finding stays open there.
   * - 3
     - The trnoise kick does not repeat under a fixed seed, so t90 scatters by
       about 5% and a comparison near its bound would flake.
     - medium
     - The comparison holds tau and the amplitude, compares t90 with the run's
       own start level, and uses the mean over the mismatch samples.
     - Not built yet: ``howlsize:compare:sky130``.
   * - 4
     - Halving MT's width may leave the start margin above 2, so that fault is
       caught by the amplitude row only.
     - medium
     - The design is never weakened to catch a fault. The sizer reports the
       halved-tail margin and the fault's margin entry stays listed where the
       margin holds.
     - Not built yet: ``howlsize:fault:tail_w_halved/sky130``.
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
     - Not built yet: ``howlsize:fault:tank_loss_factor/sky130``.
   * - 7
     - A fault command that reads the current sign-off run fails on sign-off's
       clean copy.
     - medium
     - ``make compare-sim`` keeps its figures in ``build/compare/KIT`` before
       sign-off runs, and the fault runs only the judge at the corners.
     - Not built yet: ``howlsize:compare:sky130``.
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
     - Sign-off's lvs check of the SKY130 layout in CI. The own dummy check is
       open under ``howlsize:layoutcheck:sky130``.
   * - 10
     - The tool counted gds as tank loss while the bench subtracts it from the
       core, and t90 left out the tank's common-mode settling.
     - medium
     - The smallsignal bench computes Y_core = Y_total - Y_tank, so gds stays on
       the core's side. The tool's margin function and t_bias follow the same
       definitions.
     - The smallsignal bench in CI. The tool's side is open under
       ``howlsize:equations:core``.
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
     - Not built yet: ``howlsize:gmid:sky130``.
   * - 13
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
