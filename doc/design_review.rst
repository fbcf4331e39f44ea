Design review
=============

This page lists what the reviews of the first release found and where each finding
stands today. The seven central cells (``inv_1``, ``tap_1``, ``fill_1``, ``pmux2i_1``,
``cplxor2_1``, ``lsbuf_lh_1`` and ``clamp0_1``) are drawn and the first block is routed.
Where a fix is not built yet, the row on the pending list (``signoff/pending``) that
stands for it is named instead of its test.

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
     - Done for the shifter as drawn. ``lsbuf_lh_1`` ties VDDL to the template's met2
       strap through via1, and signoff's drc, lvs, lef and abutment pass on both
       libraries. Its topology needs no second nwell, so no cell carries one yet.
   * - 2
     - The slice needs no constant and may use ``inv_1`` for every inverter, so the
       routed check fails ``uses`` for ``conb_1``, ``inv_2`` and ``buf_2``.
     - blocks the release
     - The top module instantiates one ``conb_1`` (a 2-bit constant output), one
       ``inv_2`` and one ``buf_2``, kept in Yosys and dont_touch in OpenROAD.
     - Routed check, with ``uses`` passing for every row cell.
     - Partly. The first block, the slice without its enable and constant outputs, uses
       all seven drawn row cells, and signoff's routed check passes on it. ``conb_1``,
       ``inv_2`` and ``buf_2`` are not drawn yet (``release1:block``).
   * - 3
     - Every spec run starts an ngspice that spends 8.9 s loading the models, so a
       1,600-run mismatch study in CI takes about 4 core-hours.
     - breaks the CI budget
     - CI runs 20 samples per corner and temperature (160 runs), all of which must
       convert. ``make mc`` runs the 200-sample study outside CI.
     - CI prints signoff's time per check, and ``make mc`` writes its report.
     - Done. CI runs the 20 samples within signoff's spec check, which took 275 s on
       2 cores with every other spec row (CI on commit 0d94f3a), and
       ``make mc`` ran the 200-sample study in 4.5 minutes (the report "Mismatch study:
       shifter_mismatch").
       Samples miss in both (``birow:spec:shifter_mismatch``).
   * - 4
     - A ``.meas`` that fails in one sample voids that run, and a single void run fails
       the whole row without naming the sample that missed.
     - wrong result
     - ``converts`` is read from output levels at the ends of fixed windows, and the
       bench's edge measures are in ``may_fail``.
     - A case with VDDL at 0.15 V prints ``converts = 0`` and no run fault.
     - Done. The test ``test_cross_coupled_cannot_convert_from_0v15`` prints
       ``converts = 0`` and no run fault; signoff's mismatch row names each sample that
       missed.
   * - 5
     - The logic check runs every cell at every corner with a short default step, so the
       shifter ran with VDDL unset and the pass cells had too little time.
     - blocks the release
     - The logic check at the two 0.6 V corners carries the 0.6 V function requirement.
       The shifter sets ``bias`` and ``levels`` and must work with VDDL equal to VPWR.
     - Logic check at all eight corners.
     - Done. The locked specification sets ``step_ns = 1000``, and signoff's logic check
       passes every drawn cell at all eight corners, ``lsbuf_lh_1`` with its ``bias``
       and ``levels``.
   * - 6
     - At fs (slow nfet, fast pfet) and 0.6 V, minimum pass devices leave the pass node
       at 0.36 V against a 0.39 V switching point, so the pass cells never flip.
     - blocks the release
     - Size at the 0.6 V corners first, skew the restoring inverter low, widen pass
       devices in the tuning pass, and allow a weak long-channel keeper only if it holds
       at both skewed corners.
     - Logic at ``fs_025C_0v60`` and ``sf_025C_0v60``, and the restore rows.
     - Sizing alone did not hold at fs, 0.6 V (see "Found while building the pass mux").
       The mux now has transmission gates and the XOR cross-coupled keepers, and both
       pass logic at every corner and the restore rows. ``cpland2_1`` is not drawn yet
       (``release1:cell:cpland2_1``).
   * - 7
     - The clamp and ISO ran on the domain that the clamp isolates, so with that domain
       off the shifters' inputs float.
     - wrong result
     - The clamps, ISO and the shifters' strap run on ``VDDL_AON`` and the slice on
       ``VDDL_SW``. An isolation bench ramps ``VDDL_SW`` with ISO asserted.
     - Isolation rows.
     - Done for the cells. ``benches/isolation.spice`` runs the clamp, ISO and the
       shifter's strap on ``VDDL_AON``, and ``isolation_output`` passes at every corner.
       A test with the clamp and ISO on ``VDDL_SW`` fails it. The crowbar row is a
       stretch row, which is printed but gates nothing. The block is not built yet.
   * - 8
     - met2 is vertical in the kit's technology LEF and pdngen draws no horizontal met2
       stripe, so no power shape reaches the shifters' straps.
     - blocks the release
     - The shifters are abutted in one run at fixed spots, the floorplan script joins
       their strap to a ``VDDL_AON`` stripe, and the flow runs ``check_power_grid`` on
       every supply net.
     - ``check_power_grid -net VDDL_AON`` and the routed LVS.
     - Done. The floorplan abuts the five shifters in one run on row 4 and draws a met2
       line from the strap over the run's left tap down to the ``VDDL_AON`` rail. The
       route script runs ``check_power_grid`` on all four supply nets, and the routed LVS
       passes (the slice document, "Floorplan").
   * - 9
     - The shifter's well was to be chosen at ss and -40 C alone. At sf, 125 C and 0.4 V
       an hvt pull-up with its body at VPWR reaches only 0.224 V, so conversion fails.
     - wrong result
     - The topology is judged at all four spread corners and both temperatures with
       ``gmin`` of 1e-15 or lower. A pull-up from VDDL is a pfet_01v8 in a VDDL-tied
       nwell, 1.27 um from every other nwell.
     - Shifter rows at ``sf_1v80``, 125 C and 0.4 V.
     - Done. ``lsbuf_lh_1`` is a current-mode stage with no pull-up from VDDL, chosen
       at all 16 points, and converts at all of them (its notes). 4 of the 160
       mismatch samples miss at -40 C (``birow:spec:shifter_mismatch``).
   * - 10
     - The three n-diffusion islands of ``cpland2_1`` take 4.08 um, more than the
       3.84 um of 8 sites.
     - blocks the release
     - The goal for ``cpland2_1`` is 9 sites. The shifter's goal is the kit's x1 cell,
       not its x4.
     - Goals check.
     - Partly. Both goals are in the locked specification. ``lsbuf_lh_1`` meets its goal
       at 21 sites, and ``cpland2_1`` is not drawn yet
       (``birow:goals:birow_r333__cpland2_1.area_um2``).
   * - 11
     - The planted faults patched files upstream of the committed ``.mag``, so signoff
       either never saw them or counted them as a failed build.
     - blocks the release
     - Each ``[[fault]]`` build regenerates and retargets only its own cell's ``.mag``,
       and ``fails`` names the item (for example ``lvs:birow_r333__pmux2i_1``).
     - Faults check.
     - Done. signoff's faults check catches all three (``clamp_iso_data_swap``,
       ``mux_select_data_swap`` and ``restore_contact_dropped``), each in the ``lvs``
       item of its own cell.

Cases from the second review
----------------------------

A second review of the plan (issue 6) raised four cases. Each rule became a requirement
on its part, and the last column gives the test that now covers it.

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
     - Fixed in the shifter bench, which drives A low, high, low, high and takes
       ``converts`` from the three windows that follow an input edge: high, low, high.
     - ``tests/test_shifter_bench.py``: the shifter schematic with its sink taken out
       latches high and prints ``converts = 0``.
   * - 2
     - Inserted buffers in the wrong supply region
     - A buffer that the flow puts on ``iso`` in the ``VDDL_SW`` rows loses its supply
       when that domain goes down, and the clamps release. LVS and the isolation bench
       would not see it.
     - Fixed. The block's flow inserts no buffer, and marks ``iso`` and every net into or
       out of the clamps and shifters dont_touch. The region check refuses a buffer on
       ``iso`` in the slice or isolation rows and a buffer between a clamp and a shifter.
     - ``tests/test_regions.py``
   * - 3
     - A keeper hides a short restore margin
     - With a keeper on, a pass network that reaches 0.40 V against a 0.39 V switching
       point at fs and 0.6 V prints a margin of 0.35 instead of 0.017.
     - Fixed. The restore bench holds each cell's output at VPWR with a source while it
       measures ``pass_high_v``, so that a keeper is off, for the mux and both inverters
       of the XOR.
     - ``tests/test_restore_bench.py``: a weak pass device with a keeper prints a
       margin below 0.1
   * - 4
     - Nothing checks the block's function
     - A techmap that swaps the mux data inputs, or A and A_N on ``cplxor2_1``, gives a
       wrong block that LVS and the single-cell logic check both pass.
     - Fixed. ``make`` proves the routed netlist equal to the RTL with the library's
       Verilog views, and an undecided proof fails.
     - ``tests/test_block.py``: both techmap faults, carried through placement and
       routing, fail the proof

Repairs after the first cells
-----------------------------

The flow was run as a new user would, on descriptions the project had not drawn, on
source cells saved again by Magic and on bad inputs to every command (issue 8). Each
failure below is fixed at its cause, and the test named with it fails on the old code.

.. list-table::
   :header-rows: 1
   :widths: 3 27 30 22 18

   * - No.
     - Failing case
     - Fix
     - Test or run
     - State now
   * - 1
     - No mcon-sized square fitted inside either pin of ``inv_1`` on a track crossing,
       and the pin check looked only at the label point.
     - The placer puts each label at a crossing whose 0.17 um square lies on the pin's
       li1, adding li1 where the rules leave room. ``pin_problems`` checks the square.
     - ``tests/test_invariants.py`` (a square one unit short on each side fails),
       ``tests/test_access.py``, ``tests/test_cells.py`` on both libraries.
     - Fixed. Every committed cell of both libraries holds its squares.
   * - 2
     - An hvt cell failed hvtp.2 against its own flipped copy.
     - Hvt cells carry an hvtp band over their width, from the nwell edge to 0.19 um
       below the VPWR edge, and the generator keeps hvt pfets 0.37 um from that edge.
     - ``tests/test_access.py`` (band and its limits), ``tests/test_generate.py``; a
       probe of an hvt ``inv_1`` with signoff's drc, abutment, lvs and lef, with a
       diagonal array of two hvt cells, which a band up to the rail failed.
     - Fixed for the placer. signoff's abutment judges it once the mux's restoring
       inverter is in the library (``release1:cell:pmux2i_1``).
   * - 3
     - A second pin on a band moved the band and left the first pin off its track.
     - Every pin of a band is checked at the band's final place; where none suits all of
       them, the placer names both pins.
     - ``tests/test_compaction.py``
     - Fixed.
   * - 4
     - The generator drew a NAND2 whose Y was two pieces, clipped an input's poly
       silently, and took devices under 0.42 um wide.
     - It stops on a net on two columns, on an input li1 too near another net, and on a
       W under 0.42 um, naming the net, columns or field.
     - ``tests/test_generate.py``
     - Fixed. Routes between columns come with the mux (``release1:cell:pmux2i_1``).
   * - 5
     - Commands took bad input, Magic's complaints stayed in its log, and a failing run
       left the old output in place.
     - Every command removes its outputs first and writes them only on success;
       ``abstract`` reads the ``.mag`` and Magic's output; templates, models and Magic's
       layer names are checked.
     - ``tests/test_cli.py``, ``tests/test_magic.py``, ``tests/test_template.py``
     - Fixed. Magic's aliases that name several types and its unique prefixes are still
       refused (``release1:reader_aliases``).
   * - 6
     - The source cells failed nsdm.1, psdm.1, licon.9 and psdm.5a.
     - One contact in each tap, grown to the minimum tap area; poly contacts placed
       between the strips; the rows272 implant edge at half the row.
     - ``signoff run signoff/birow_r272.toml --only drc,abutment,lvs,lef,pex,rebuilt``
       in ``make check``; ``tests/test_generate.py`` for a two-contact tap.
     - Fixed.
   * - 7
     - An unknown layer let through by ``magfile.read`` passed every test.
     - The reader's own test names the line of the unknown layer.
     - ``tests/test_magfile.py``
     - Fixed. With that ``raise`` replaced by ``pass`` in a scratch copy of the tree,
       the new test fails.

Review of the plan for the central cells and the block
------------------------------------------------------

These are findings 5 to 9 of "Design review of the first release", section "Review of
the plan for the central cells and the block". Each stands on the pending list until its
test or run passes.

.. list-table::
   :header-rows: 1
   :widths: 3 30 30 20 17

   * - No.
     - Failing case
     - Fix in the plan
     - Test or run
     - Pending row
   * - 5
     - The shifter's VDDL island tops out at 1.87 um (1.26 um on rows272), so its p
       diffusion lies below the implant edge and the placer stops.
     - An implant exception for a well island, and a met2 strap on rows272 too.
     - An island pfet below the implant edge on both templates; lvs and abutment of
       ``lsbuf_lh_1``.
     - ``release1:well_island_implant``. The strap on rows272 is built. The drawn
       shifter needs no island, so the implant exception is not built.
   * - 6
     - The pass-cell issue, taken in its filed order, could not reach its own done
       condition.
     - The repairs above come first, and the mux and the XOR follow as issues of their
       own, with routes between columns in the mux's.
     - Every check of ``pmux2i_1`` and ``cplxor2_1``.
     - ``cplxor2_1`` passes every check. ``pmux2i_1`` passes all but its area goal
       (``release1:cell:pmux2i_1``).
   * - 7
     - A region check that let a net cross only from a clamp to a shifter or from
       ``iso`` to a clamp fails a correct block.
     - Three legal crossings: a slice output to a clamp's A, a clamp's X to a shifter's
       A, and ``iso`` to a clamp's ISO. A slice net that reaches a shifter directly fails.
     - The region check on the routed block, with that wrong net as its failing case.
     - Fixed (``tests/test_regions.py``, and ``make`` runs the check on the routed
       block).
   * - 8
     - Constraining the dual-rail pairs in the equivalence proof lets a block whose A_N
       is joined to A pass.
     - No internal net is constrained; the dual-rail Verilog views give x on an illegal
       pair, and x is a mismatch.
     - The equivalence proof, with A_N joined to A as its failing case.
     - Fixed (``tests/test_equiv.py`` and ``tests/test_block.py``).
   * - 9
     - With ``VDDL_SW`` at 0 V every node collapses to ground, so the isolation bench
       passes even a clamp powered from ``VDDL_SW``.
     - While ``VDDL_SW`` is off, the clamp's A is held at half of ``VDDL_AON`` and 1 nA is
       injected at its output.
     - Isolation rows, with the clamp on ``VDDL_SW`` as the case that must fail.
     - ``birow:spec:isolation_output``

Review after the second landing review
--------------------------------------

These are findings 11 to 15 of "Design review of the first release", section "Review
after the second landing review".

.. list-table::
   :header-rows: 1
   :widths: 3 30 30 20 17

   * - No.
     - Failing case
     - Fix in the plan
     - Test or run
     - State now
   * - 11
     - The remaining cells waited for every central cell to meet every check, area goals
       included, so three missed goals would have held back four cells for good.
     - An area goal is our own. A missed one stands on the pending list with its figure,
       keeps the release from being cut and holds back no cell.
     - The goals rows on the pending list.
     - Done. ``pmux2i_1`` and ``clamp0_1`` miss their goals, each with its row
       (``birow:goals:*``), and the remaining cells wait only for the shifter's rows.
   * - 12
     - A strap joined to ``VDDL_SW``, or the shifters' VDDL pins connected to it, passes a
       region check of rails and crossings, and the routed LVS alike.
     - The region check holds every supply pin of every instance to a named net, each
       shifter's VDDL to ``VDDL_AON`` only.
     - ``tests/test_regions.py``: a strap joined to ``VDDL_SW`` fails.
     - Done.
   * - 13
     - A latching shifter that drifts or cycles can read on the right rail at the end of
       any window, so the bench passes it.
     - Each held state is judged by the extreme of X over the settled part of its
       window, with a weak fall input and a cycling netlist as failing cases; the
       isolation bench asserts ISO with X high and releases it.
     - Shifter bench cases, isolation rows.
     - Benches built. The shifter bench takes the least X over the last 25 us of the
       first high window and over the last 275 us of a 300 us high window, and the
       greatest X over the last 25 us of the low window. The slowest drift found on a
       latching schematic took X down 125 us after A rose. The edges are read after the
       first high window. The weak fall input, the cycling netlist and a latching
       schematic that converts are cases in ``tests/test_shifter_bench.py``. The
       isolation bench asserts ISO with X high and releases it, and our own row
       ``isolation_release`` bounds the output before ISO and after its release. The
       drawn shifter does not latch: it compares its input
       against a reference copy and holds no state.
   * - 14
     - The budget table gave 30 s a cell for retarget and LEF and a stale time for the
       spec rows.
     - Measured lines in the budget, and each closing note gives the CI time on 2 cores.
     - CI's time per step and signoff's time per check.
     - Done for the landed work; each closing note gives the measured times.
   * - 15
     - The enable ``en`` with its own clamp and shifter needs an output port the block
       does not have.
     - ``en`` is an input on ``VDDL_SW``; the gated parity keeps the clamp and shifter of
       ``parity``.
     - The equivalence proof and region check on the routed block.
     - Not built. The enable comes with ``cpland2_1`` (``release1:block``).

Found while building the pass mux
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failing case
     - What was run
     - State now
   * - The two-nMOS mux with an hvt restoring inverter misses its levels at both
       0.6 V corners with 1 us a vector. At fs the lvt pass devices bring the pass node
       to about 0.26 V in 1 us against a 0.37 V switching point, so Y never falls. At sf
       the hvt pull-up carries about 1 nA, so Y rises only part of the way.
     - Sizes swept on the schematic (wider pass devices, longer channels, an lvt
       restoring nfet, a 0.42/1.0 um keeper), then signoff's logic check and restore
       bench on the extracted layout. None of the variants switched at fs. A
       transmission-gate variant, with a pfet_01v8 beside each pass device and a standard
       pull-up, kept every vector within 0.1% of its rail at both corners in a
       schematic probe, but it changes the devices that the plan gives the cell.
     - Fixed by a change of topology. ``pmux2i_1`` is now a transmission-gate mux, with a
       pfet_01v8 beside each lvt pass device and a plain restoring inverter, and its
       logic passes at all eight corners. It costs a column, and the cell is 10 sites
       against the 8 of its area goal (``birow:goals:birow_r333__pmux2i_1.area_um2``).
       The cell's notes give the candidates and what each printed.
   * - The same limit holds for the CPL cells, whose restoring inverters see a pass node
       a threshold below VPWR. A side-by-side probe of ``cplxor2_1`` with four 0.625 um
       lvt pass devices and two restoring inverters missed 10 of 22 output levels at fs,
       0.6 V, and 8 of 22 at sf.
     - Plain ngspice decks of the schematic with the kit's models, 2 fF on each output
       and 1 us a vector. Cross-coupled pfet_01v8_hvt devices of 0.42/0.15 um from VPWR
       onto the two pass nodes, each gated by the other node, and 1.5 um hvt pull-ups
       in the restoring inverters kept every level within 0.03 V of its rail at sf and
       fs, 0.6 V, and at 25 C with tt, ff, sf and fs at 1.8 V and ss at 1.6 V. With
       1.0 um channels the cross-coupled pair no longer held at fs.
     - Fixed for ``cplxor2_1``, which carries the cross-coupled pair as pfet_01v8 keepers of
       0.42/0.25 um. With 0.15 um channels they held the pass node against the lvt nfet for more than
       0.9 us at fs, 0.6 V on the extracted layout, and signoff's logic check failed 24 of
       48 steps there. ``cpland2_1`` is not drawn yet.
   * - ``cplxor2_1`` driven by ``inv_1`` is wrong 1 us after an input edge at
       ``fs_025C_0v60``; the restore bench's ideal sources hide it.
     - A deck, not in the repository, with ``inv_1`` drivers.
     - Stated in the cell's notes and in "The select-and-parity slice".

Found while building the clamp
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failing case
     - What was run
     - State now
   * - ``clamp0_1`` with the plan's pfet_01v8_hvt devices fails signoff's logic check at
       ``sf_025C_0v60``: with A rising and ISO low, X stood at 0.018 V after 900 ns on
       13 of 48 steps, since two hvt pfets in series barely conduct at 0.6 V with slow
       pfets.
     - signoff's logic check on the extracted layout, then on the same layout with
       pfet_01v8 devices in a probe of the clamp alone.
     - Fixed by a change of device: the clamp's pfets are pfet_01v8, and its logic passes
       at all eight corners. Both pull-ups are cut while ISO is high, so its current in
       that state stays at pA (the cell's notes).

Leaving the pending list
------------------------

A row is removed in the same change that makes its test or run pass. A part that fails
keeps its row, and the row's reason gives the measured value.
