Design review
=============

This is the project's copy of the findings of the review of the plan,
with the cases of the second review added as R1 and R2. Each row gives the
failing case, its severity, the fix that the design carries, and the test,
bench or run that covers it. A finding whose part is not built yet names
the row of ``signoff/pending`` that keeps it open.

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
     - Not built yet: ``dac:spec:wake*`` and ``dac:spec:pd_current*`` (the
       bias and power-down circuit).
   * - O2
     - Absolute element currents carry the master and mirror errors, so the
       stage-1 sigma row reads 0.45 to 1.7 %.
     - high
     - Element current referred to the sample's mean unit current, common
       error printed apart.
     - Not built yet: ``dac:spec:s1_sigma_e0*`` to ``e7``. The unit sizing
       sweep (``doc/unit_sizing.md``) already refers each unit to the mean
       of its run.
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
     - Not built yet: ``clinch:model:modulators``.
   * - O5
     - The wake budget left out VBC, which falls 1.1 to 1.35 V into 6 pF.
     - medium
     - VBC branch of at least 16 uA during wake.
     - Not built yet: ``dac:spec:wake*``.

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
     - The unit is sized from a 30-sample sweep at tt and ff -40 C
       (``benches/unit_sizing.py``, ``doc/unit_sizing.md``). The stage-1
       rows are not built yet: ``dac:spec:s1_sigma_e0*`` to ``e7``.
   * - B2
     - 32 drivers with short pfets leak 1.3 uA at ff 85 C.
     - high
     - Driver and logic pfets at least 0.35 um long, keep-alive sized at
       ff 85 C.
     - Every driver pfet of ``switch_pair_s1`` to ``s4`` is 0.35 um long,
       held by ``tests/test_cells.py::test_logic_pfets_are_long``, and rows
       ``driver_leak_s1`` to ``s4`` of ``benches/driver_leakage.sp`` hold
       each driver under 3 nA at five corners, 0.12 nA at ff_hot
       (``doc/switch_pair.md``). The powerdown bench of the array is not
       built yet: ``dac:spec:pd_current*``.
   * - B3
     - As O5, wake 1.85 to 1.95 us with a 4 uA VBC branch.
     - medium
     - As O5.
     - Not built yet: ``dac:spec:wake*``.
   * - B4
     - With 50 mV of source margin the full-scale change reaches 0.15 % at
       ff 85 C.
     - medium
     - Source biased 100 mV above saturation.
     - Unit level: rows ``slice_change_p`` and ``slice_change_n`` of
       ``benches/slice_compliance.sp`` on the extracted ``element_slice`` at
       five corners, 0.067 % at ff_hot (``doc/element_slice.md``). The
       array's compliance bench is not built yet: ``dac:spec:fs_change*``.
   * - B5
     - CI does not close with margin on two cores.
     - medium
     - Fault builds use ``make layout``, each bench states its CPU budget,
       the first whole array is timed on two cores.
     - The CI timing table of ``README.md``, measured for these cells. The
       array is not built yet: ``clinch:block:dac_array``.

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
     - As B2.
   * - L2
     - Stage-1 sigma at ff -40 C reads 0.53 %, and a row at tt alone would
       never see it.
     - high
     - Stage-1 rows at tt, ss -40 C and ff -40 C.
     - The unit sizing sweep runs tt and ff_cold. The rows are not built
       yet: ``dac:spec:s1_sigma_e0*`` to ``e7``.
   * - L3
     - Wake at ss -40 C with a 4 uA VBC branch takes 2.2 us.
     - medium
     - As O5.
     - Not built yet: ``dac:spec:wake*``.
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
     - Not built yet: ``clinch:check:placement``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A driver of two inverters keeps an output switch on while the
       element is under test. A good element loses current to its output,
       and a dead one is fed back from OUTP into the test bus and passes.
     - high
     - The driver takes the test select and holds both output switches off
       while the test switch is on.
     - Rows ``tbus_share`` and ``tbus_dead`` of ``benches/test_release.sp``
       on the extracted ``element_slice`` at five corners
       (``doc/element_slice.md``).
   * - R2
     - Settling and wake bands taken from v(OUTP) over the 0.5 V
       termination are 1.67 times too wide.
     - medium
     - Both bands are taken from the full-scale swing above the 0.5 V
       termination, 0.37 mV for settling and 0.75 mV for wake.
     - Not built yet: ``dac:spec:settling*`` and ``dac:spec:wake*``, whose
       pending rows carry the rule.
