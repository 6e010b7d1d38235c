Design review
=============

This is the project's copy of the findings of the review of the plan and
of the later rounds, numbered as in the architecture's design review. Each
row gives the failing case, its severity, the fix that the design carries,
and the test, bench or run that covers it. A finding whose part is not
built yet names the row of ``signoff/pending`` that keeps it open, or says
plainly that no row does.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - IREF sunk from the pin into an nfet diode leaves the mirror off and the
       array without current.
     - high
     - The chip's reference sources 4 uA into IREF.
     - ``benches/bias_wake.sp`` and ``benches/bias_states.sp`` drive IREF as
       a current into the pin of the extracted ``bias`` cell, and the row
       ``bias_unit_current`` holds the current that the master sets at five
       corners (``doc/bias.md``). The array's own wake and power-down
       benches (``benches/wake.sp``, ``benches/powerdown.sp``) feed IREF the
       same way and hold the rows ``wake`` and ``pd_current``
       (``doc/dynamics.md``).
   * - O2
     - Absolute element currents carry the master and mirror errors, so the
       stage-1 sigma row reads 0.45 to 1.7 %.
     - high
     - Element current referred to the sample's mean unit current, common
       error printed apart.
     - Rows ``s1_sigma_e0`` to ``e7`` of the ``mismatch`` bench
       (``benches/matching.py``) on the extracted ``dac_array``, each
       element referred to the sample's mean unit current, and the stretch
       row ``s1_abs_sigma_e0`` with the absolute current
       (``doc/matching.md``). ``tests/test_matching.py`` holds the tt
       samples against sigma_u / 8 from the unit sizing sweep.
   * - O3
     - Weak-inversion loads leave a good element 15 to 20 mV above the
       threshold of the wake-up check.
     - high
     - Loads in strong inversion, at least 60 mV and six sigma.
     - Not built yet: ``clinch:block:element_check``.
   * - O4
     - The loop filter with a gain of 2 clips stages 2 to 4.
     - medium
     - H(z) = (z - 0.5)/(z - 1)^2, clipped fraction reported.
     - ``tests/test_model.py::test_every_stage_clips_under_one_percent_at_the_tone``
       holds every stage under 1 % at the specified tone, and ``make model``
       prints each stage's clipped fraction beside the SNR
       (``doc/model.md``).
   * - O5
     - The wake budget left out VBC, which falls 1.1 to 1.35 V into 6 pF.
     - medium
     - VBC branch of at least 16 uA during wake.
     - The VBC diode of ``bias`` runs at 40 uA, and ``benches/bias_wake.sp``
       puts VBC's fall in the wake at five corners, 0.41 to 0.45 us to
       within 10 mV, inside the row ``bias_wake`` (``doc/bias.md``). On the
       extracted array ``benches/wake.sp`` puts VBC's fall at 667 to 736 ns
       and the wake at 1.56 to 1.97 us at five corners, with 0.35 pF on the
       IREF pin, inside the row ``wake`` (``doc/dynamics.md``).

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - As O2, 0.44 to 1.68 % absolute, 0.51 % at -40 C.
     - high
     - As O2.
     - The unit is sized from a 30-sample sweep at tt, ss -40 C and
       ff -40 C (``benches/unit_sizing.py``, ``doc/unit_sizing.md``). The
       stage-1 rows read 0.047 to 0.088 % on the extracted array
       (``doc/matching.md``).
   * - B2
     - 32 drivers with short pfets leak 1.3 uA at ff 85 C.
     - high
     - Driver and logic pfets at least 0.35 um long, keep-alive sized at
       ff 85 C.
     - Every driver pfet of ``switch_pair_s1`` to ``s4`` is 0.35 um long,
       held by ``tests/test_cells.py::test_logic_pfets_are_long``, and rows
       ``driver_leak_s1`` to ``s4`` of ``benches/driver_leakage.sp`` hold
       each driver under 3 nA at five corners, 0.12 nA at ff_hot
       (``doc/switch_pair.md``). The bias cell's logic pfets are 0.35 um
       long (``tests/test_bias.py::test_logic_pfets_are_long``), and its
       keep-alive is sized at ff 85 C with the low resistor corner, where
       the row ``bias_pd_current`` holds the cell at 0.21 uA. Closed with
       the array's drivers in the count: ``benches/powerdown.sp`` holds the
       extracted array, its 32 drivers and test switches included, at 0.13
       to 0.22 uA at five corners with every bit low, every bit high and
       every test select high, inside the row ``pd_current``
       (``doc/dynamics.md``).
   * - B3
     - As O5, wake 1.85 to 1.95 us with a 4 uA VBC branch.
     - medium
     - As O5.
     - As O5.
   * - B4
     - With 50 mV of source margin the full-scale change reaches 0.15 % at
       ff 85 C.
     - medium
     - Source biased 100 mV above saturation.
     - Unit level: rows ``slice_change_p`` and ``slice_change_n`` of
       ``benches/slice_compliance.sp`` on the extracted ``element_slice`` at
       five corners, 0.057 % at ff_hot with the unit of W = 9 um and
       L = 12 um (``doc/element_slice.md``). Array level: row ``fs_change``
       of ``benches/compliance.sp`` on the extracted array, 0.026 to 0.044 %
       at five corners (``doc/dynamics.md``).
   * - B5
     - CI does not close with margin on two cores.
     - medium
     - Fault builds use ``make layout``, each bench states its CPU budget,
       the first whole array is timed on two cores.
     - The CI timing table of ``README.md``, measured on two cores with
       ``dac_array`` in the sign-off. Its extraction is the largest single
       cost (``doc/dac_array.md``). No bench of the array is in CI yet.

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - PD high at ff 85 C, 32 drivers with short pfets and the keep-alive
       draw 2.2 uA.
     - high
     - As B2.
     - As B2, closed with the array's drivers in the count.
   * - L2
     - Stage-1 sigma at ff -40 C reads 0.53 %, and a row at tt alone would
       never see it.
     - high
     - Stage-1 rows at tt, ss -40 C and ff -40 C.
     - The unit sizing sweep runs tt, ss_cold and ff_cold, and so do the
       30 samples of the ``mismatch`` bench on the extracted array
       (``doc/matching.md``).
   * - L3
     - Wake at ss -40 C with a 4 uA VBC branch takes 2.2 us.
     - medium
     - As O5.
     - As O5, with ss_cold among the five corners of ``bias_wake`` and of
       the array's ``wake`` row, 1.50 us at ss_cold.
   * - L4
     - Wildcard pending rows hide a second failure behind a first.
     - medium
     - One locked row for each specification row and each fault.
     - ``signoff run`` compares the lock on every run. Only locked rows and
       their narrowings stand in ``signoff/pending``.
   * - L5
     - As O3, 14 to 17 mV of gap with nfet diode loads.
     - medium
     - As O3.
     - Not built yet: ``clinch:block:element_check``.
   * - L6
     - Placement membership taken from the placer's tags passes two swapped
       buses.
     - medium
     - Membership traced from each unit's drain through the layout.
     - Not built yet: ``clinch:check:placement``. The array it will read
       is built (``dac_array``), and each unit's drain reaches its switch
       pair only through its own jog, spine, channel track and drop
       (``doc/dac_array.md``).

Second round: the first cells
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A driver of two inverters keeps an output switch on while the
       element is under test. A good element loses current to its output,
       and a dead one is fed back from OUTP into the test bus and passes.
     - high
     - The driver takes the test select and holds both output switches off
       while the test switch is on.
     - Rows ``tbus_share`` and ``tbus_dead`` of ``benches/test_release.sp``
       on the extracted ``element_slice`` at five corners
       (``doc/element_slice.md``).
   * - P2
     - Settling and wake bands taken from v(OUTP) over the 0.5 V
       termination are 1.67 times too wide.
     - medium
     - Both bands are taken from the full-scale swing above the 0.5 V
       termination, 0.37 mV for settling and 0.75 mV for wake.
     - ``benches/settling.sp`` and ``benches/wake.sp`` take each band as
       0.05 % or 0.1 % of the full-scale current of their operating points
       across the 1.1 kOhm termination, as the locked rows say
       (``doc/dynamics.md``).
   * - R1
     - On the falling edge of T the test switch turns off before an output
       gate has fallen, and the element current has nowhere to go for
       about 1 ns.
     - medium
     - The test switch turns off only after one output gate has fallen,
       and the output gates rise only after the test switch is on.
     - Rows ``t_glitch_s1`` to ``t_glitch_s4`` of
       ``benches/switch_pair.sp`` on the extracted switch pairs, and
       ``slice_t_glitch`` and ``slice_t_margin`` of
       ``benches/slice_edges.sp`` on the extracted ``element_slice``, at
       five corners, with T rising and falling with D low, high and
       changing on the same edge (``doc/switch_pair.md``,
       ``doc/element_slice.md``). ``tests/test_edges.py`` runs both
       benches on a copy whose test switch takes gt again, which fails
       their glitch rows, and on the repaired driver, which holds them.
   * - R2
     - The 680-unit array at schematic level takes about 80 CPU-minutes of
       Monte Carlo with the default solver.
     - medium
     - ``[spice] options = "klu"``, and fewer operating points per sample
       where the extracted array does not fit.
     - ``signoff/dac.toml`` sets ``[spice] options = "klu"`` for every
       run. A hazard of that fix was seen on the bias cell: with KLU the
       operating point of the extracted ``bias`` and 680 units at ff_hot
       came out at VBP = 0.23 V, and a test stand-in read a supply current
       of 9 A for 0.2 uA. ``bias_wake`` therefore chooses the default
       solver again for its operating points and checks the start of its
       KLU transient against them (``doc/bias.md``). The extracted array's
       run time against the schematic's is in ``README.md``. The
       matching benches take one operating point a sample, with a
       zero-volt source on every switch's bus terminal, where steering
       took five and sixteen (``benches/matching.py``,
       ``doc/matching.md``). The two-core time of the whole ``.ci/run``
       with them was not measured.

Third round: the benches of the binding rows
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3
     - The weight rows ran without mismatch. With the first unit ratio_34
       scatters by 0.82 % at tt and 0.97 % at ff -40 C, so a quarter of
       all dies leave 4.00 +/- 1 %.
     - high
     - Locked rows ``ratio_mc_12``, ``ratio_mc_23`` and ``ratio_mc_34`` at
       three sigma, and the unit sized again for them.
     - The unit sizing study (``benches/unit_sizing.py``,
       ``doc/unit_sizing.md``) chooses the unit of W = 9 um and L = 12 um
       by the predicted spread of ratio_34 at ff_cold, and a group of 32
       stage-3 and 8 stage-4 drawn units (``benches/unit_group.sp``) checks
       the prediction. Rows ``ratio_mc_12``, ``ratio_mc_23`` and
       ``ratio_mc_34`` of the ``mismatch`` bench hold on the extracted
       array at tt, ss_cold and ff_cold, ratio_34 within 3.9637 to 4.0337
       (``doc/matching.md``).
   * - R4
     - A systematic error of one stage-1 element, such as a supply drop
       at its units, does not show in a sigma over samples.
     - medium
     - The weights bench prints the largest deviation of a stage-1
       element from the stage-1 mean, held to 0.25 % by our own row.
     - Row ``s1_dev`` of the ``weights`` bench (``benches/matching.py``)
       on the extracted array at five corners, at most 0.00043 %
       (``doc/matching.md``). No planted case of a dropped element supply
       is run against it yet.
   * - R5
     - A transient bench that takes its final value from its own trace
       hides a slow tail or a start-up boost.
     - medium
     - Each final value is the operating point of the settled state, and
       the wake run lasts past every timer of the bias.
     - ``benches/settling.sp`` takes each final value from the operating
       point with the code held, and ``benches/wake.sp`` from the one with
       PD low, and a run still outside its band at the end gives no figure.
       ``tests/test_dynamics.py`` runs both on stand-ins with a slow tail
       and with a held boost, and neither gives a figure.

The wake with the resized unit
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6
     - As the cascodes turn on at wake-up, VBP is kicked down by 80 to
       110 mV and the master has to recover about 90 % of the current.
       With the resized unit a 180-unit master wakes in 2.4 to 2.6 us.
     - high
     - The bias is sized for the kick, with VBC at about 40 uA during
       wake-up and a replica of the unit's own devices.
     - The bias cell ``bias`` has a master of 400 units and a replica of
       five unit sources in series, chosen over kick-cancelling charge with
       ``benches/bias_choice.sp``. Its wake bench ``benches/bias_wake.sp``
       loads VBP with 680 extracted unit cells, so the kick is in the bench,
       and the row ``bias_wake`` holds at five corners (``doc/bias.md``).
       On the extracted array the kick is 102 to 133 mV and the row
       ``wake`` holds at 1.56 to 1.97 us (``benches/wake.sp``,
       ``doc/dynamics.md``).
   * - I41
     - 0.4 pF on the IREF pin makes the wake 2055 ns at ss -40 C.
     - medium
     - The port tables allow the reference at most 0.35 pF on the pin.
     - ``benches/wake.sp`` with 0.35 pF holds the row ``wake`` at five
       corners.

Fourth round: the drawn array
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - The extracted array cannot be simulated. Its supply networks come
       out dense and badly conditioned, and every point of its bench needs
       gmin stepping.
     - high
     - Supply wiring redrawn so that its extraction is a sparse chain of
       low-value resistors, and benches that converge from a known state.
     - Partly answered. The supply is redrawn as a tree and every unit has
       its own well, a single tap contact and an uncontacted middle node,
       which takes VDD from 132,698 resistors with a node of degree 692 to
       15,740 with at most 25. With Sparse 1.3 the first bench converges
       from its first guesses without gmin stepping at every corner but
       ff_cold, while KLU fell into gmin stepping at tt. An operating
       point took about 3 minutes after the netlist is read, not 5 s, and
       about 7 minutes on the round-robin placement of R8
       (``doc/dac_array.md``, Supply and First bench; ``README.md``), and
       no pending row holds the target. R14 takes this up.
   * - R8
     - Stage 1 is dealt to its elements in wedges, so second-order
       gradients become element error of 0.33 to 0.41 % per millivolt.
     - medium
     - Pairs dealt round-robin by angle, stages sharing their radii, and a
       table of each stage's sensitivity to second-order gradients.
     - Answered by the placement of ``clinch/placement.py``. The stages
       share their radii, stages 3 and 4 on one ring at the grid's rms
       radius, and each stage deals its pairs round-robin in angle.
       ``clinch/gradients.py`` tables every stage's sensitivity to linear,
       squared, saddle and radial gradients for both placements, and
       ``tests/test_gradients.py`` holds the linear entries of the common
       centroid at zero and every second-order entry within 0.05 % per mV
       for the stage-1 element and 0.1 % for the ratios. The largest are
       0.011 % and 0.012 %. A stage-4 element alone now sees a linear gradient, 0.77 %
       per mV (``doc/dac_array.md``, Gradient sensitivity), and the
       stage-4 units no longer stand next to the centre, as the
       architecture's placement check asks. That check and the simulated
       gradient study, pending as ``clinch:check:placement`` and
       ``clinch:study:gradient``, are still to be built.
   * - R9
     - The extracted wiring takes about 10 mV of a stage-1 stack's 16 mV
       of room at ss 85 C, and the bias master sits 1.3 mV below the array.
     - medium
     - The straps stand, since the full-scale change on the extracted
       array is 0.033 % against 0.034 % on the schematic. The pins go to
       the stage-1 end where a redraw allows, and the master and the array
       are fed from one point or the gain error is said plainly.
     - Answered for the feed and the pins. The OUTP, OUTN and TBUS pins
       sit at the stage-1 end of their straps, and the VDD pin divides the
       top strap between the trunks of the array and of the bias cell in
       the inverse ratio of their currents. ``benches/wiring_drops.py``
       reads the extracted array with every element on OUTP at 1.3 V. At
       ss 85 C the master sits 0.021 mV above the array, about 0.02 % of
       gain, a stage-1 bus drops at most 5.01 mV, a stage-1 switch output
       stands 3.43 mV above the pin, and the least stage-1 stack is
       0.451 V against the 0.434 V it needs (``doc/dac_array.md``, Wiring
       drops, on the drawing with the bias ground strap of R10). The
       compliance row ``fs_change`` holds at 0.026 to 0.044 % at five
       corners (``benches/compliance.sp``, ``doc/dynamics.md``).

Fifth round: the redrawn array
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The bias cell's ground reaches the VSS pin only round the outer
       p-tap ring, whose met1 is 0.29 um wide, and its mirror sits about
       81 mV above the pin.
     - medium
     - The bias cell's ground on its own strap, as wide as the VDD strap,
       to a VSS pin beside the bias cell, and the ring a guard that carries
       no current.
     - Answered for the strap. The bias cell's ground leaves on a 20 um
       met1 strap under the mirror rail to the VSS pin at the block's right
       edge, and the ring meets the strap only at the pin; drc and lvs
       pass, and ``tests/test_dac_array.py`` holds the pin's place.
       ``benches/wiring_drops.py`` prints the mirror's rail 0.37 to
       0.39 mV above the pin at the five corners, against 0.40 mV from the
       strap's resistance and the bias cell's 428 uA, and the mirror's
       sources 2.0 mV above it: 1.6 mV of that lies in each unit's own
       source contact, alike for the IREF diode and the feeds. The full
       scale at tt rose from 648.48 uA to 654.91 uA (``doc/dac_array.md``,
       Supply, Wiring drops and First bench). The remaining 0.53 % of
       shortfall is traced to 0.03 %: 0.31 % in the mirror, whose feeds'
       sources stand 0.65 mV above the IREF diode's, 0.23 % in the unit
       cell's own extraction and 0.02 % in the VDD feed (``doc/dac_array.md``,
       The shortfall). The mirror's sources at 2.0 mV are not within 1 mV
       of the pin.
   * - R11
     - At OUTP = 1.3 V and ss 85 C the least stage-1 cascode sits about
       29 mV above saturation, not 50 mV.
     - medium
     - The wiring-drop bench prints each cascode's margin over its vdsat,
       and VBC is set for 50 mV at the worst corner or the ceiling of
       ``bias_vbc_margin`` comes down.
     - Answered. ``benches/wiring_drops.py`` prints each stage's least
       cascode source-drain voltage on the extracted array less the largest
       vdsat of its cascodes on the schematic at the same corner. With the
       VBC diode at 4 um the least stage-1 margin was 36.1 mV at ss 85 C.
       The diode is now 4.5 um, and every cascode keeps 54.5 mV or more at
       OUTP = 1.3 V at the five corners (``doc/dac_array.md``, Wiring
       drops), while ``bias_vbc_margin`` reads 89.9 to 118.0 mV, inside
       its 80 to 150 mV (``doc/bias.md``). ``tests/test_wiring_drops.py``
       holds the margin's reading. The compliance row ``fs_change`` holds
       at 0.026 to 0.044 % at five corners (``doc/dynamics.md``).
   * - R12
     - The wake allowance rests on a table from an earlier drawing, and
       the bias bench carries none of the array's VBC and VBP wiring.
     - low
     - The bias wake bench is run again on this drawing, and the wake row
       is measured on the extracted array before the allowance is counted.
     - Partly answered. ``bias_wake`` was run again at five corners on
       the drawing with the 4.5 um VBC diode: the wake takes 1.27 to
       1.41 us, the unit 0.959 uA at tt, and every bias row holds
       (``doc/bias.md``, Wake-up). The array's VBC and VBP wiring, about
       3 pF and 14 pF, would add about 115 ns by an estimate, not a run,
       so that about 0.47 us of the 2 us would be left at ss 85 C. The
       wake row, measured on the extracted array with ``benches/wake.sp``
       and 0.35 pF on the IREF pin, holds at 1.56 to 1.97 us and leaves
       34 ns at ss_cold (``doc/dynamics.md``).
   * - R13
     - The settling budget no longer follows from the drawing, and the
       locked bands were fixed at 0.37 and 0.75 mV of the designed 680 uA.
     - low for the margin, high for the bands
     - The locked rows take each band from the full scale of the settled
       operating points, and settling runs at ss_hot and ss_cold on the
       extracted array.
     - The lock takes the settling and wake bands from the settled
       operating points of the same corner and sample.
       ``benches/settling.sp`` runs on the extracted array at five corners,
       ss_hot and ss_cold among them, and settles in 62 to 79 ns against
       the budget of about 70 ns and the row's 100 ns
       (``doc/dynamics.md``).
   * - R14
     - KLU cannot start on the extracted array, and the start that ngspice
       offers costs minutes.
     - high
     - A start that costs seconds, Newton options measured with KLU, a
       smaller and better conditioned extraction where the drawing decides
       it, and the bench's reltol chosen against a second solution.
     - Partly answered. The benches use KLU at reltol 1e-4, which met
       Sparse 1.3 at reltol 1e-5 to the seventh digit at tt, from 35
       guesses on plain sources: a first point takes 4.1 to 5.0 s after
       the read at tt, ss_cold, ss_hot, ff_hot and in a tt Monte Carlo
       sample, and about 50 s at ff_cold with and without mismatch, where
       Newton gives way to gmin stepping. Each further op in a run costs
       about 11 s more, outside the solver, and a sample of six points
       about 100 s. On a second extraction of the same drawing one point
       at tt fell into gmin stepping. The target is missed. Three recorded attempts, fewer or
       other guesses, continuation and homotopy, are tabled with their
       figures in ``doc/dac_array.md`` (Operating point), and the times in
       ``README.md``, made by ``benches/op_time.py``.

