Design review
=============

Before any design work, the plan in *agora-tiles and the SG13G2 reference
driver* went through one review. The reviewers had no part in the plan and
were given only the requirements and the plan, with the locked limits, the
pending list and the sign-off documentation that these refer to. Every finding
came with a failing case. We worked findings DR-1 to DR-12 into the plan, and
no requirement was eased. Where a covering test belongs to a later part of the
work, it is given with its row key in the locked pending list.

The simulated figures of DR-1 to DR-3 (the loop crossings and overshoot, the
settling error at 40 ns, the gm/ID and the currents) come from the behavioural
ngspice models of that review. They have not been re-run in this project, and
they stand only until the loop, MSB and DC benches measure the drawn driver.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - With Cd alone between the outputs, the common mode sees only about
       1 pF. Probed at the VREFT sense pin, the loop crosses 0 dB three times
       (10 MHz at 126 degrees, 27 MHz, and 88 MHz at 25 degrees), and a 1 mV
       common-mode step overshoots by 70 %. A margin read at the first
       crossing alone would still pass pm_vreft.
     - A grounded Cg is placed from each output to VSS, and each buffer must
       be stable from its common-mode load to its differential load. The loop
       bench probes both modes and reads the margin at every 0 dB crossing.
     - Loop bench (``bench:refdrv:loop``) at the three corners, rows
       ``refdrv:spec:pm_cm``, ``refdrv:spec:pm_dm``,
       ``refdrv:spec:pm_all_vreft`` and ``refdrv:spec:pm_all_vrefb``.
   * - DR-2
     - high
     - The MSB kick is differential, so each output sees 2Cd and not Cd. At
       Cd = 40 pF and a 10 MHz loop the time constant is 32 ns, which leaves
       1.26 mV at 40 ns (1.47 mV with second-order ringing) against the
       0.88 mV limit.
     - The load on each output is taken as 2Cd + Cg, with a time constant of
       about 1.7 (2Cd + Cg) / gm_out. Cd starts at 10 pF and is chosen by a
       sweep of the 40 ns error at fixed current. The CDAC unit is 1.6 um
       square, which gives 0.24 pC through the MSB group's coupling to TOP.
       The bottom-plate parasitic of the drawn cdac_side adds to the charge
       that the reference delivers; the MSB bench on the extracted CDAC, not
       built yet, is to measure it.
     - Sweep table of the sizing script (``views:refdrv:sizing_script``) and
       the MSB bench (``bench:refdrv:msb``) at ss_hot, rows
       ``refdrv:spec:settle_vreft`` and ``refdrv:spec:settle_vrefb``.
   * - DR-3
     - high
     - 140 uA per buffer cannot buy the output transconductance. At ss and
       135 C the gm/ID is about 17.5 /V for the NMOS and 11.2 /V for the PMOS,
       so the original 40 pF load needed 181 uA to 279 uA in each output stage
       alone.
     - The current is split anew as 120 uA in each output stage, 35 uA in each
       first stage with its class-AB control and 20 uA of bias, 330 uA in all
       at tt. The budget carries a gm_out line, and the sizing script must
       show a point that fits before any schematic is drawn.
     - Sizing script against the schematic simulation at tt
       (``agree:refdrv:sizing_vs_sim``), and the quiescent row
       ``refdrv:spec:quiescent``.
   * - DR-4
     - high
     - A constant-gm bias with rppd rises 1.45 to 1.8 times at 135 C with bcs
       rppd. A design drawing 300 uA at tt then draws 435 uA to 545 uA at a
       crossing that the locked corners never visit.
     - The bias is set by the 0.9 V between REF_TOP and REF_BOT across an rppd
       resistor, which spreads 10 % and drifts 170 ppm/K. If the crossing run
       finds a miss, that case becomes a project corner (ss_hot_bcs).
     - Crossing run ``crossing:refdrv:passives_vs_mos`` with the DC bench at
       ss, 135 C, 3.1 V and bcs passives, against ``refdrv:spec:quiescent``.
   * - DR-5
     - high
     - The tool documentation gives 2 to 3 minutes of extraction per 256 MIM
       units, so one CDAC extraction takes 9 to 13 minutes, and every fault
       that touches the CDAC repeats it. The original CI came to 44 to 57
       minutes on 8 cores and 82 to 117 minutes on 2.
     - CI is planned for 45 minutes on 2 cores. The CDAC extraction is
       measured on 2 cores in the CDAC work, before the driver depends on it.
       A remedy may cut repeated extractions or shrink the dummy ring, but it
       never drops a corner, row or fault.
     - The CI time record, measured at every landing on 8 cores and on 2
       cores (taskset). The CDAC extraction time belongs to row
       ``cell:refdrv:cdac``.
   * - DR-6
     - medium
     - With a 10 MHz loop the loop gain at 100 kHz is 40 dB, so psrr_100k
       (46 dB) needs an open-loop supply gain below -6 dB with no margin. The
       NMOS-input and PMOS-input buffers differ, and their supply gains need
       not cancel in the difference.
     - The budget asks for 42 dB of loop gain at 100 kHz and an open-loop
       supply gain of -12 dB or lower for each buffer. The gate of the output
       PMOS is driven from a node referenced to VDD. Each output has a PSRR
       row of its own.
     - PSRR bench (``bench:refdrv:psrr``), rows
       ``refdrv:spec:psrr_vreft_100k`` and ``refdrv:spec:psrr_vrefb_100k``.
   * - DR-7
     - medium
     - With ideal PWL gate controls and an ideal VCM, the MSB bench never
       moves the common mode. In the real circuit the feedthrough of a large
       switch gate, about 20 fC to 35 fC per edge, lands on about 1 pF.
     - The switch drivers (inverter chains) are placed inside cdac on the
       shared VDD. The bench drives logic inputs with 100 ps edges and feeds
       VDD through a package model.
     - MSB bench (``bench:refdrv:msb``) with ``cell:refdrv:cdac``, settle rows
       ``refdrv:spec:settle_vreft`` and ``refdrv:spec:settle_vrefb`` and
       ripple rows ``stretch:refdrv:ripple_vreft`` and
       ``stretch:refdrv:ripple_vrefb`` on both outputs.
   * - DR-8
     - medium
     - The locked pending list broke CI in two ways with signoff 1.6c. A
       pending faults row with no [[fault]] entry fails the run because
       nothing fails under it. A driver with only a schematic is judged under
       ROW/schematic rows, which the lock did not list.
     - The project's copy of the pending list drops every row under which
       nothing fails. The lock now lists ROW/schematic for every binding row
       and own row.
     - CI itself. The first landing runs ``signoff run signoff/refdrv.toml``,
       which ends SIGNOFF OPEN with the project's pending list.
   * - DR-9
     - medium
     - With exponential recovery a halved output stage leaves an error of
       about sqrt(K E), where K is the kick and E the design error at 40 ns.
       The fault is caught only while E exceeds 0.78 mV² / K. At Cd = 120 pF
       a design at 0.45 mV passes with the fault planted.
     - The sizing script prints the halved-output error at each corner. With
       Cd at 10 pF the catch window runs from 0.08 mV to 0.88 mV. The design
       is not weakened to catch the fault, and a fault that cannot be caught
       stays a listed miss.
     - Faults ``fault:refdrv:halve_output_vreft`` and
       ``fault:refdrv:halve_output_vrefb`` in CI, and the printout of
       ``views:refdrv:sizing_script``.
   * - DR-10
     - medium
     - Phase margin was to be matched with overshoot only between 1 % and
       40 %. A loop above about 71 degrees overshoots by less than 1 %, so the
       check had nothing to compare at tt or ff_cold.
     - The step is compared with the step predicted from the measured loop
       gain (overshoot and peak time). This works at any margin and is done
       for the single loop and for the common and differential modes.
     - Rows ``refdrv:spec:step_overshoot_agree`` and
       ``refdrv:spec:step_peak_agree`` of the agreement check
       ``agree:refdrv:pm_vs_overshoot``.
   * - DR-11
     - medium
     - One 40 pF cap_cmim covers 26,700 um², while MIM.g allows 5,625 um² for
       one MIM device, so the driver would fail DRC.
     - Cd and Cg are mimarray arrays of repeated unit instances, each at most
       75 um x 75 um, with no m=.
     - DRC of refdrv in ``signoff run`` (``cell:refdrv:refdrv``), with the
       arrays drawn by ``tiles:generator:mim_array``.
   * - DR-12
     - low
     - The 2 mV ripple stretch rows need a differential load of about 120 pF.
       That load needs about 2.4 times the output current to settle, which
       the quiescent row does not allow.
     - No circuit fix. The sizing script records the trade between ripple and
       quiescent current, and the ripple rows stay printed as unmet unless a
       point meets both.
     - Trade table of ``views:refdrv:sizing_script`` and the stretch rows
       ``stretch:refdrv:ripple_vreft`` and ``stretch:refdrv:ripple_vrefb`` of
       the MSB bench (``bench:refdrv:msb``).

The first review did not work through the following cases for lack of time.
They are left to the design work.

- Headroom of the HV input pair and its tail on the kit's models at ss and
  -40 C.
- The systematic offset behind dc_error.
- Start-up from EN with the floating capacitor.
- Flicker noise of the HV devices.
- The full mismatch split.
- Run times of the msb and startup benches on the extracted CDAC.

The first three are covered by the slow-cold crossing
(``crossing:refdrv:slow_cold``), the dc_error row at every corner
(``refdrv:spec:dc_error``) and the startup bench (``bench:refdrv:startup``,
row ``refdrv:spec:startup``).

Second review
-------------

A later review of the plan was made by reading it, with nothing simulated. It
has found one case so far. The fix replaces the arrangement of views given
under Generator library in *agora-tiles and the SG13G2 reference driver*,
where the build included each variant's own subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - LVS compares the layout with sizes written by the generator that drew
       it. Each generator writes a SPICE subcircuit with the sizes it drew. If
       the build used that subcircuit as the LVS reference, a sizing or
       finger-count bug would be drawn and netlisted alike, and LVS would
       pass.
     - The LVS reference of every cell is the netlist that xschem writes from
       the schematic, with each agora instance turned into kit device lines
       from its attributes alone by tiles/xschem/expand.tcl, independent of
       the drawing code. The layout script of a
       cell takes its generator parameters from the instance attributes of the
       same schematic. The build fails when a generator's own subcircuit, its
       record of what it drew, differs from the schematic netlist in device
       count, W, L or fingers.
     - LVS of pair_n_in and pair_p_in in ``signoff run``. The fault
       drop_pair_finger in signoff/refdrv.toml draws device B of each input
       pair with two fingers too few, and LVS must fail on pair_n_in. The unit test
       tests/test_views.tcl plants the same kind of bug and expects the build
       comparison to report it.

Review of the first tiles
-------------------------

The third review took the landed tiles at commit de7da68. It ran the build,
the unit tests and probes on a clone, and every point came with the case that
showed it. The repairs landed together, each with the test named below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - A mutant of pair.tcl that draws ``DUM DUM A A A A B B B B`` passed
       every test, compare_views, and drc, lvs and pex of both input pairs.
       Nothing checked how A and B are placed.
     - The manifest records the finger order and the net of every strip.
       ``agora::matching`` checks that A and B have the same number of
       fingers at each distance from the row ends, the same number of S-D
       and D-S fingers, and as many dummies at both ends.
     - tests/test_matching.tcl over nf 2, 4 and 6 and dummies 0, 1 and 2 for
       both types, and the fault ``split_pair_blocks``
       (tests/faults/split_pair_blocks.patch), which signoff plants and which
       the matching tests must fail on.
   * - 2
     - high
     - compare_views stopped the build on a kit resistor line with ``m=1``
       and on a subcell line, and reported a kit device in w/l/ng form as
       drawn by no variant.
     - Only the lines that expand.tcl wrote for agora instances are
       compared. Every other line is left to lvs.
     - ``compare-mixed-equal``, ``compare-mixed-width-differs``,
       ``compare-files-mixed`` and ``compare-command-mixed`` in
       tests/test_compare.tcl.
   * - 3
     - medium
     - expand.tcl wrote ``ng=0 w=infu`` for nf=0, a dummy of w=5.3333u for
       nf=3 with pattern=xyz, and w=-8 l=0.1 as it stood. A missing
       attribute gave a bare dictionary error and a missing file a stack
       trace.
     - Unknown keys, missing attributes and pins, nf under 1 (odd for a
       pair), non-positive or off-grid w and l, l under the kit minimum and
       unknown patterns are refused with the instance and attribute named.
     - One test per case in tests/test_expand.tcl (``expand-*-key-unknown``,
       ``expand-*-attribute-missing``, ``expand-fingers-zero``,
       ``expand-pair-fingers-odd``, ``expand-width-negative``,
       ``expand-length-nmos-short``, ``expand-pattern-unknown``,
       ``expand-command-input-missing`` and others).
   * - 4
     - medium
     - The consistency checks of collect, of the row painter, of the
       schematic reader and of read_manifest had no failing case.
     - No change to the checks.
     - ``collect-*``, ``row-*``, ``rect-empty`` and ``manifest-*`` in
       tests/test_generators.tcl, and the bad .sch cases
       (``schematic-*``) in tests/test_schematic.tcl.
   * - 5
     - low
     - tests/test_generators.tcl ran Magic DRC on the pairs, which signoff's
       drc already judges.
     - The group is removed. The edge variants (nf 1, the least finger
       width, L at the kit minimum, pairs with 0 and 2 dummies, each ring
       kind and each ring around its least hole) are drawn in the cells
       edge_n and edge_p.
     - drc, lvs and pex of edge_n and edge_p in ``signoff run``.
   * - 6
     - high
     - The schematic reader skipped an attribute block that spans lines,
       lost every instance of a file when a quoted value held a space, and
       passed ``spice_ignore=true`` to the generator. A pair without nf drew
       2 fingers and netlisted 4.
     - tiles/agora/schematic.tcl reads xschem's record and property syntax.
       The layout path requires every attribute of the symbol's format,
       refuses unknown attributes other than xschem's own, and refuses
       spice_ignore and lvs_ignore. Optional generator parameters take their
       defaults from the symbol templates.
     - tests/test_schematic.tcl (``schematic-attributes-multiline``,
       ``schematic-value-quoted``, ``instance-params-*``, ``properties-*``
       and the ``defaults-*`` tests, which read each template a second way).
   * - 7
     - medium
     - A ring around a 5 nm x 5 nm box was drawn, and Magic DRC found 8
       errors in it.
     - A box under the Act.b width, the Act.e hole area or, for a
       substrate ring, the pSD.l hole area is refused with an error naming
       ``box``.
     - ``ring-hole-*`` and ``ring-psd-*`` in tests/test_generators.tcl, just
       under and at each limit for both kinds. The rings around the least
       accepted holes are judged in edge_n and edge_p, and
       runs/ring-hole.md records the kit's verdict on the refused sizes.
   * - 8
     - medium
     - ``nf 010`` drew 8 fingers under a name with nf010, and expand.tcl
       wrote ng=8. An odd nf on a pair was reported as a W problem.
     - Counts are read only as ``0`` or a number without a leading zero, in
       params.tcl and in expand.tcl. The pair checks for an even nf before
       the width.
     - ``check-value-count-zero-leading``, ``check-value-count-octal`` and
       ``check-value-count-minus-zero`` in tests/test_params.tcl,
       ``expand-fingers-octal`` and ``expand-dummies-octal`` in
       tests/test_expand.tcl, and ``pair-fingers-odd-width-uneven`` in
       tests/test_generators.tcl.
   * - 9
     - low
     - signoff/pending had no rows for the dc, line, step and model benches,
       the MIM uniformity check and the datasheet.
     - The rows are copied from the locked list.
     - ``signoff lock`` in every run, which fails a row that is not on the
       locked list. No test checks that a row exists.
   * - 10
     - low
     - .ci/run kept the caller's HOME and fell back to a fixed PDK_ROOT, and
       DR-1 to DR-3 gave simulated figures without naming their source.
     - .ci/run makes an empty HOME of its own and stops with a message when
       PDK_ROOT is unset. The source of the DR-1 to DR-3 figures is stated
       above.
     - The clean-clone run recorded in runs/ci-time.md. No test covers the
       message for an unset PDK_ROOT.
   * - 11
     - low
     - compare_views.tcl, expand.tcl and run_layout.tcl opened with a summary
       of the file, and paint.tcl used abbreviations for rule values.
     - The headers are dropped and the rule values have whole names.
     - None. Style is not checked in CI.

Review of the matched tiles
---------------------------

A review with probes of what landed after the first tiles, with 525 random
in-range variants of every generator built and judged by signoff, found that
several rows judged the tiles in a way that the layout could not move and that
no row sampled mismatch. The repairs landed together on the tree of commit
f552786 and its successors, each with the test or row named below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - No row sampled the kit's mismatch, although signoff samples it with
       fixed seeds for a row with ``samples``. The input pairs and the bias
       mirrors carry the driver's offset budget.
     - Offset bench ``benches/pair_offset.py`` (tail 20 uA, equal loads,
       the offset found by a loop that nulls DP - DN) at 1.35 V and 0.45 V
       of common mode, and the signed error of the worse mirror output in
       the mirror bench. Rows match_pair_n_offset and match_pair_p_offset
       (-3 mV to 3 mV) and match_mirror_n and match_mirror_p (-3 % to 3 %),
       30 samples at tt, three sigma about the mean. All four miss on the
       landed sizes (9.63 mV, 6.79 mV, -7.99 %, 3.05 %) and are listed until
       the sizing script resizes the cells. runs/mismatch.md compares the
       sampled sigma with a Pelgrom figure from the kit's parameters
       (``runs/pelgrom.py``), within 9 % at 300 samples.
     - Rows ``match_*`` in signoff/refdrv.toml, their pending rows,
       tests/test_pair_offset.py, tests/test_pelgrom.py and the new cases
       of tests/test_mirror.py.
   * - 2
     - high
     - Both bias mirrors were extracted with parasitics "c", so their DC
       currents depended on device sizes alone. A patch that draws each
       branch in one block (centroids at -8, -3 and +5 finger pitches) gave
       exactly the signed-off figures (0.0833, 0.0811 and 0.1036 %).
     - Both mirrors are extracted with "rc", so the bus resistance reaches
       the ratio rows. The patched blocks now read up to 0.160 % (NMOS) and
       0.249 % (PMOS) against 0.142 % and 0.038 % for the drawn mirrors
       (runs/mirror.md).
     - Rows mirror_n_ratio and mirror_p_ratio on the "rc" extraction.
   * - 3
     - medium
     - ``agora::matching`` ran only in the unit tests, on variants of their
       own, and nothing checked where a mirror's branches sit.
     - ``make matching`` (tiles/check_matching.tcl) runs the pair check and
       the new ``agora::mirror_matching`` on every pair and mirror variant
       of every cell. Each mirror branch must sit at the least centroid
       offset that its unit count allows, 0 for an even count. The check
       runs in ``make test`` and stays out of ``make all``, so that a fault
       build never fails on it.
     - The fault ``block_mirror_units`` (tests/faults/block_mirror_units.patch),
       which signoff plants and ``make matching`` catches, and the mirror
       cases in tests/test_matching.tcl.
   * - 4
     - medium
     - In both bias mirrors the OUT2 drain bus was 38.38 um of Metal2
       against 28.86 um for OUT1 and crossed the inner nodes of OUT1 and the
       reference, so OUT2 carried 10.65 fF against 7.75 fF (NMOS) and
       11.57 fF against 8.64 fF (PMOS).
     - Branches of equal count are drawn as mirror images (order
       1 2 2 1 0 2 1 1 2), so both buses are 33.62 um and cross the same
       columns. 0.7 fF remain, from the different neighbours of the two bus
       levels.
     - Equal bus lengths, cuts and crossings of twin branches in
       tests/test_structures.tcl.
   * - 5
     - low
     - runs/pair-balance.md gave the half turn with A and B exchanged as the
       reason that the centroid pair balances. With two units per row the
       turn maps A's units onto each other while the straps and buses go
       over to B. The least centroid pair of edge_n read 0.69 % on its gates
       without a reason.
     - The reason is corrected. The 0.69 % is traced to the placement of
       the pair in edge_n's ring, 1.02 um above its bottom side, and not to
       the generator (the variant alone reads 0.000 %, in a ring of its own
       0.017 %).
     - Half-turn tests in tests/test_structures.tcl for two and four units
       per row, on the generator's shapes, crossings and finger rows.
   * - 6
     - medium
     - mimarray-binary-centred let every group sit up to half a pitch from
       the centre, so a map with both units of B2 in one column passed.
     - Even groups are held to the centre, odd groups of three or more to
       half a pitch and groups of one unit to one pitch. The placement is
       shared by the generator and expand.tcl, and both refuse a list that
       it cannot hold to this (371 of 20,000 random lists, mostly single
       rows, of which 335 were drawn before; runs/mim-shield.md).
     - ``mimarray-binary-b2-moved`` and the centroid cases in
       tests/test_generators.tcl, the ``*-odd-*`` refusals in
       tests/test_generators.tcl and tests/test_expand.tcl.
   * - 7
     - low
     - The locked list held fault:refdrv:halve_output and the own rows
       shutdown_floor and step_shape_agree, which signoff/pending and
       signoff/refdrv.toml lacked.
     - Rows shutdown_floor (startup.v_min_mv, at least -100 mV) and
       step_shape_agree (step.shape_delta_pct, at most 2 %) are written, and
       all three items stand in signoff/pending until their benches and the
       output stages exist.
     - ``signoff lock`` and the spec check of every run.
   * - 8
     - high
     - agora::mimarray with rings=0 left a Metal4 sliver under the 0.2 um of
       M4.a beside a track hole of an outer column (w=1.52 l=1.435 groups
       13,11,9,6,6,6,3,1, w=1.6 with the same list, w=1.2 groups 12,6,3,3,
       w=1.14 l=1.145 groups 9,7,5,3). The driver's decoupling arrays have
       no dummies.
     - A hole that would leave less than M4.a of shield at the side is
       opened through the side. cdac_side and edge_mim are unchanged.
     - Cell edge_mim_bare (the four cases and two more) through drc, lvs
       and pex, and ``mimarray-bare-shield`` in tests/test_generators.tcl.
   * - 9
     - low
     - The generator refused some in-range lists for lack of Metal3 tracks
       in a column (w=1.395 l=7.37 groups 15,15,7,5,5,5,3,1), which
       expand.tcl accepted and the README did not name.
     - The README states the limit, (w + 0.83 um) / 0.41 um tracks a column,
       and expand.tcl refuses the same lists with the same reason.
     - ``mimarray-tracks-*`` in tests/test_generators.tcl and
       ``expand-mimarray-tracks-*`` in tests/test_expand.tcl.
   * - 10
     - low
     - Found during the repairs: paint.tcl and mimarray.tcl both set
       ``agora::rule::bus_pitch``, and the MIM array's 600 nm overwrote the
       510 nm of paint.tcl, so every pair and mirror was drawn at 600 nm.
     - The MIM array's bus sizes have names of their own, and paint.tcl
       states the 600 nm that every layout was drawn with. No layout
       changed.
     - ``rule-names-*`` in tests/test_params.tcl.

Extraction time of the CDAC side (DR-5)
---------------------------------------

DR-5 is covered so far by the CI runs of commit 9e8ca8f recorded in
runs/ci-time.md, which hold cdac_side, one side of the CDAC with its 512 units
and 100 dummies. signoff's Magic extraction of cdac_side, with parasitics
"c", took 0.37 s on 8 cores and 0.46 s under ``taskset -c 0,1``, and the
whole ``.ci/run`` took 18 s and 27 s. The second side, the switches, their
drivers and the fault short_vreft_bottom_plate are not drawn yet, so the rest
of DR-5 stays with row ``cell:refdrv:cdac``. Scaled from these figures, the
whole CDAC is projected at under a minute of the 12 planned on 2 cores.
