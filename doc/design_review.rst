Design review
=============

This page lists what the reviews of the first release found and where each finding
stands today. Only ``inv_1``, ``tap_1`` and ``fill_1`` are drawn so far, so most tests
do not exist yet, and the row on the pending list (``signoff/pending``) that stands for
each one is named instead.

Findings of the first review
----------------------------

These are the eleven findings of "Design review of the first release". The fixes are
now part of "the birow architecture".

.. list-table::
   :header-rows: 1
   :widths: 3 22 9 24 18 24

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - State now
   * - 1
     - The first stick model kept only diffusion, gates, li1 and contacts, so the
       retargeted shifter lost its met2 strap, via1, second nwell and LEF boundary.
     - blocks the release
     - The stick model carries li1, met1 and met2 wires with contacts and vias, well
       regions with their ties, the cell boundary and its LEF properties. The target
       template fixes the strap's y and width.
     - The reader round trip keeps met2 and via1 of the source shifter,
       ``signoff extract`` writes ``lsbuf_lh_1``, and its lvs, lef and abutment pass.
     - Partly. The stick model keeps all of these, and ``inv_1``, ``tap_1`` and
       ``fill_1`` pass signoff's drc, lvs, lef and abutment. The shifter is not drawn,
       so its own test does not exist yet (``release1:cell:lsbuf_lh_1``).
   * - 2
     - The slice needs no constant and may use ``inv_1`` for every inverter, so the
       routed check fails ``uses`` for ``conb_1``, ``inv_2`` and ``buf_2``.
     - blocks the release
     - The top module instantiates one ``conb_1`` (a 2-bit constant output), one
       ``inv_2`` and one ``buf_2``, kept in Yosys and dont_touch in OpenROAD.
     - Routed check, with ``uses`` passing for every row cell.
     - Does not exist yet (``release1:block``, ``birow:routed``).
   * - 3
     - Every spec run starts an ngspice that spends 8.9 s loading the models, so a
       1,600-run mismatch study in CI takes about 4 core-hours.
     - breaks the CI budget
     - CI runs 20 samples per corner and temperature (160 runs), all of which must
       convert. ``make mc`` runs the 200-sample study outside CI.
     - CI prints signoff's time per check, and ``make mc`` writes its report.
     - Does not exist yet (``birow:spec:shifter_mismatch``, ``release1:mc``).
   * - 4
     - A ``.meas`` that fails in one sample voids that run, and a single void run fails
       the whole row without naming the sample that missed.
     - wrong result
     - ``converts`` is read from output levels at the ends of fixed windows, and the
       bench's edge measures are in ``may_fail``.
     - A case with VDDL at 0.15 V prints ``converts = 0`` and no run fault.
     - Does not exist yet (``birow:spec:shifter_converts``).
   * - 5
     - The logic check runs every cell at every corner with a short default step, so the
       shifter ran with VDDL unset and the pass cells had too little time.
     - blocks the release
     - The logic check at the two 0.6 V corners carries the 0.6 V function requirement.
       The shifter sets ``bias`` and ``levels`` and must work with VDDL equal to VPWR.
     - Logic check at all eight corners.
     - Partly. The locked specification sets ``step_ns = 1000``, and signoff's logic check
       passes ``inv_1`` at all eight corners. The shifter is not drawn yet
       (``release1:cell:lsbuf_lh_1``).
   * - 6
     - At fs (slow nfet, fast pfet) and 0.6 V, minimum pass devices leave the pass node
       at 0.36 V against a 0.39 V switching point, so the pass cells never flip.
     - blocks the release
     - Size at the 0.6 V corners first, skew the restoring inverter low, widen pass
       devices in the tuning pass, and allow a weak long-channel keeper only if it holds
       at both skewed corners.
     - Logic at ``fs_025C_0v60`` and ``sf_025C_0v60``, and the restore rows.
     - Does not exist yet (``birow:spec:restore_margin``,
       ``birow:spec:restore_settle``, ``release1:cell:pmux2i_1``,
       ``release1:cell:cplxor2_1``, ``release1:cell:cpland2_1``).
   * - 7
     - The clamp and ISO ran on the domain that the clamp isolates, so with that domain
       off the shifters' inputs float.
     - wrong result
     - The clamps, ISO and the shifters' strap run on ``VDDL_AON`` and the slice on
       ``VDDL_SW``. An isolation bench ramps ``VDDL_SW`` with ISO asserted.
     - Isolation rows.
     - Does not exist yet (``birow:spec:isolation_output``, ``release1:cell:clamp0_1``).
       The crowbar row is a stretch row, which is printed but gates nothing.
   * - 8
     - met2 is vertical in the kit's technology LEF and pdngen draws no horizontal met2
       stripe, so no power shape reaches the shifters' straps.
     - blocks the release
     - The shifters are abutted in one run at fixed spots, the floorplan script joins
       their strap to a ``VDDL_AON`` stripe, and the flow runs ``check_power_grid`` on
       every supply net.
     - ``check_power_grid -net VDDL_AON`` and the routed LVS.
     - Does not exist yet (``release1:block``, ``birow:routed``).
   * - 9
     - The shifter's well was to be chosen at ss and -40 C alone. At sf, 125 C and 0.4 V
       an hvt pull-up with its body at VPWR reaches only 0.224 V, so conversion fails.
     - wrong result
     - The topology is judged at all four spread corners and both temperatures with
       ``gmin`` of 1e-15 or lower. A pull-up from VDDL is a pfet_01v8 in a VDDL-tied
       nwell, 1.27 um from every other nwell.
     - Shifter rows at ``sf_1v80``, 125 C and 0.4 V.
     - Does not exist yet (``birow:spec:shifter_converts``,
       ``release1:cell:lsbuf_lh_1``).
   * - 10
     - The three n-diffusion islands of ``cpland2_1`` take 4.08 um, more than the
       3.84 um of 8 sites.
     - blocks the release
     - The goal for ``cpland2_1`` is 9 sites. The shifter's goal is the kit's x1 cell,
       not its x4.
     - Goals check.
     - Partly. Both goals are in the locked specification and are checked once the cells
       exist (``birow:goals:birow_r333__cpland2_1.area_um2``,
       ``birow:goals:birow_r333__lsbuf_lh_1.area_um2``).
   * - 11
     - The planted faults patched files upstream of the committed ``.mag``, so signoff
       either never saw them or counted them as a failed build.
     - blocks the release
     - Each ``[[fault]]`` build regenerates and retargets only its own cell's ``.mag``,
       and ``fails`` names the item (for example ``lvs:birow_r333__pmux2i_1``).
     - Faults check.
     - Does not exist yet (``release1:fault:clamp_iso_data_swap``,
       ``release1:fault:mux_select_data_swap``,
       ``release1:fault:restore_contact_dropped``).

Cases from the second review
----------------------------

A second review of the plan (issue 6) raised four cases. We read each one against the
plan, and nothing has been simulated for them yet, because none of the parts they name
exists. Each rule is a requirement on the part when it is built.

.. list-table::
   :header-rows: 1
   :widths: 3 15 32 32 18

   * - No.
     - Case
     - What goes wrong
     - State for this release
     - Pending row
   * - 1
     - ``converts`` passes without switching back
     - At ss, -40 C and a 0.4 V swing, a bench that holds A low and then high takes its
       low result from the operating point. A weak pull-up from VDDL could then leave
       the output high after A falls again, and no row would fail.
     - Not built yet. The shifter bench must drive A low, high, low, high and take
       ``converts`` only from windows that follow an input edge, with a correct low and
       a correct high among them.
     - ``release1:shifter_bench_sequence``
   * - 2
     - Inserted buffers in the wrong supply region
     - A buffer that the flow puts on ``iso`` in the ``VDDL_SW`` rows loses its supply
       when that domain goes down, and the clamps release. LVS and the isolation bench
       would not see it.
     - Not built yet. The block's flow must turn port buffering off, set dont_touch on
       ``iso`` and on every net that crosses supply regions, and keep any other inserted
       buffer in its driver's supply region. The isolation bench or a block-level check
       must catch a buffer placed in the wrong region.
     - ``release1:block_inserted_buffers``
   * - 3
     - A keeper hides a short restore margin
     - With a keeper on, a pass network that reaches 0.40 V against a 0.39 V switching
       point at fs and 0.6 V prints a margin of 0.35 instead of 0.017.
     - Not built yet. The restore bench must measure ``pass_high_v`` with the cell's
       output forced to VPWR, so that any keeper is off, for all three restoring cells,
       and print the worst margin.
     - ``release1:restore_keeper_off``
   * - 4
     - Nothing checks the block's function
     - A techmap that swaps the mux data inputs, or A and A_N on ``cplxor2_1``, gives a
       wrong block that LVS and the single-cell logic check both pass.
     - Not built yet. CI must prove the final routed netlist equivalent to the RTL with
       Yosys and the library's Verilog views, and an undecided proof must fail.
     - ``release1:block_equivalence``

Leaving the pending list
------------------------

A row is removed in the same change that makes its test or run pass. A part that fails
keeps its row, and the row's reason gives the measured value.
