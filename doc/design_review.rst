Design review findings
======================

Each finding of the plan's design review (R1 to R13), of its reviews after the first landing
(R14 to R23) and after the butted-tie landing (R24 and R25), and six later cases (S1 to S6) are
followed here to the fix and to the test or run that covers them. Where the cover is not built
yet, the row names the step of the plan's order of work (Corvane architecture, Order of work) that
will build it. R26 to R33 belong to work not started yet (the flip-flop, the line driver and the
path measure) and are entered with it. The block rows (R3, R4, R6, R10, R16, R20 and R23) name the
8-core ``.ci/run`` of 359c265, where ``make block`` placed and routed the central block and signoff's
``routed`` check passed every item.

S1 and S2 came from a second reading of the plan. Both held, and their rules now stand in the
project's own ``README.md`` and ``doc/linedrv.md``. S3 and S4 came from probes of the
characterisation and latch-up landings (4cdde1c), which planted faults in the characteriser and
in layouts outside the project and ran them through the tests and ``make latchup``. S5 and S6
came from the first runs of ``make interpolation`` and signoff's ``drc`` and ``abutment`` on the
central cells, before 93e8235. The ``inv_2`` case of S6 came from an abutment check outside the
project, run on c4af311.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - pSD drawn as two horizontal bands cannot close both rings. A full-width PMOS band turns the
       N+ ring's edge columns into P+ and opens that ring, and no band can cover the P+ ring's
       edge columns and middle segment without covering the NMOS as well.
     - serious
     - ``tech/template.toml`` publishes pSD as a frame (bottom band, edge columns and middle band,
       with the NMOS window open) and a PMOS window inside the N+ ring. ``corvane/template.py``
       checks every template value against the PDK rule that fixes it. LU2 is to find the N+ ring
       as Activ in NWell without pSD.
     - The ``drc`` and ``lvs`` checks of ``signoff run signoff/corvane.toml`` pass on
       ``corvane_inv_2`` and ``corvane_tap``. ``make latchup`` runs LU1 to LU5 of
       ``rules/latchup.drc`` on both cells with no marker. ``tests/test_latchup.py`` has the LU1,
       LU2 and LU4 cases on ``inv_2``: each ring 5 nm narrower, cut by a 5 nm gap or left without
       its band Cont, a 5 nm pSD stripe across the N+ ring, and NWell and pSD edges moved by 5 nm,
       each beside a case on or inside the limit that passes. The faults ``lu1_untied_p_ring``,
       ``lu2_open_n_ring`` and ``lu4_nwell_flush`` of ``signoff/corvane.toml`` are caught by
       ``make latchup`` in signoff's ``faults`` check.
   * - R2
     - With the generator's default ``doports 1`` every device terminal is labelled (``S0``,
       ``D0``, ``G0``). Once a cell is flattened, the NMOS ``S0`` on ``VSS`` and the PMOS ``S0`` on
       ``VDD`` become one net.
     - serious
     - ``corvane/devices.py`` runs Magic with ``doports 0`` and with ``viasrc``, ``viadrn`` and
       ``viagate`` at 0, and deletes every text shape from each device GDS. Only the top cell
       carries labels.
     - ``tests/test_devices.py::test_generated_device_is_clean`` finds no text in a generated
       device. The ``lvs`` check of ``signoff run`` passes on ``corvane_inv_2`` with nf = 2 on
       both devices.
   * - R3
     - In global placement the flow runs ``remove_buffers`` (``GPL_TIMING_DRIVEN`` is 1 by
       default), and in floorplan it runs ``repair_timing`` with sizing. The instantiated
       ``buf_8`` can vanish and a cell can be resized, and the ``routed`` check then fails.
     - serious
     - The ``PRE_FLOORPLAN_TCL`` hook ``block/pre_floorplan.tcl`` sources the platform's
       ``global_connect.tcl`` and then sets ``set_dont_touch`` on every instance. signoff's
       ``routed`` check judges that the block uses every row cell as now drawn, so the project
       keeps no count of its own.
     - signoff ``routed`` (items ``uses/*`` pass for all six cells). The final database held the
       netlist's 230 cells by master (104 ``a21oi_1``, 82 ``tielo``, 17 ``inv_2``, 15 ``tiehi``,
       12 ``buf_8``) and 941 ``tap`` fillers, read with OpenROAD. The hook's order is held by
       ``tests/test_block.py::test_hook_connects_supplies_before_touching``.
   * - R4
     - Metal1 follow-pins alone leave ``VDD`` and ``VSS`` in separate pieces on alternating rows,
       and LVS of the routed block fails.
     - serious
     - The generated ``pdn.tcl`` adds Metal4 straps (1.20 um every 15.36 um) that join every row's
       Metal1 follow-pins into one ``VDD`` and one ``VSS`` net and are the block's supply pins.
     - signoff ``routed`` LVS on the block (900 devices matched). Each supply net held five Metal4
       straps and one pin, read from ``6_final.odb`` with OpenROAD.
       ``tests/test_platform.py::test_power_grid_follows_the_rails`` holds the grid's settings.
   * - R5
     - A driver supplied from ``VDD`` runs at the corner's ``vdd`` (1.08 V at the slow corner),
       and its inputs only reach ``vdd``. The 3.3 V PMOS pair then never turns off and the
       ``logic`` check fails.
     - serious
     - The drivers take their supply on ``VDDIO``, which ``bias`` maps to ``vddio``. Their inputs
       are driven at ``vddio`` levels, the output swing is stated in ``levels``, and a
       ``fixture`` feeds ``IB`` and the 75 ohm terminations.
     - Not built yet. The ``logic`` check and the spec rows for both drivers at both CI corners
       come with the driver study (step 10).
   * - R6
     - Without a filler, gaps between row cells fail the kit's DRC. With ``nwell.side = 0.39`` the
       NWell of two cells one site apart closes over the gap, but their ring side segments stand
       0.18 um apart (Act.b needs 0.21 um) and their pSD columns 0.12 um apart (pSD.b needs
       0.31 um). Two sites apart, their NWell edges stand 0.18 um apart, where NW.b needs 0.62 um.
     - serious
     - ``corvane_tap`` is one site (0.48 um) wide, and the platform fills every gap between row
       cells with it until ``corvane_fill`` exists.
     - The kit's KLayout DRC decks were run on two ``corvane_inv_2`` (commit 1b79e57) side by side.
       One site apart they report Act.b (10 markers, main deck) and pSD.b (5 markers, extra rule
       set), two sites apart NW.b (1 marker). Abutted and three sites apart they are clean. The
       table is in ``doc/template.md`` (The horizontal frame). ``corvane_tap`` passes ``drc`` and
       ``abutment`` in ``signoff run``. On the routed block, where the platform's ``FILL_CELLS``
       put 941 ``corvane_tap`` into the gaps, signoff ``routed`` ran the kit's KLayout deck with no
       violation.
   * - R7
     - Magic prints generator errors and still exits with status 0, and it clamps W and L
       silently to the device minimum (0.45 um for ``sg13_hv_nmos``). A device cache shared by
       parallel builds can also be read half-written.
     - serious
     - ``corvane/devices.py`` fails on any Magic error text or stderr line. It compares the drawn
       finger W, L and finger count with the request and with the generator's own ``lmin`` and
       ``wmin``. Each cache entry is written under a temporary name and renamed into place, and
       its name carries a hash of ``corvane/devices.py`` and the Magic script.
     - ``tests/test_device_steps.py`` runs the finishing steps on small layouts drawn in the test.
       A device exactly on ``lmin`` or ``wmin`` must pass and one 5 nm below must fail, as must a
       drawn W, L or finger count that differs from the request, a missing GDS, missing or
       garbled limits, two top cells, no gate and unequal fingers. A stand-in for Magic that
       exits with status 1 must fail, and so must each error word, "can't" and "not found"
       included. ``tests/test_devices.py::test_torn_write_leaves_no_file`` stops a write after
       a few bytes and checks that neither the cache entry nor a temporary file is left, and
       ``test_two_writers_share_cache`` has two processes fill one cache at once. The
       ``test_cache_path_follows_*`` tests change the module text, the parameters and the script,
       and each must rename the entry. Each of these
       defences was switched off alone in a copy of ``corvane/devices.py``, and every time at
       least one of these tests failed.
   * - R8
     - CI must end within 60 minutes, and a later machine may have only 2 cores. The first
       estimate (7 by 7 constraint tables, one ngspice process per point) came to about 157 CPU
       minutes for characterisation alone.
     - serious
     - The whole CI run is held to about 100 CPU minutes, with a budget for each stage.
       Characterisation runs one ngspice process per arc with an ``alter`` loop and finds 4 by 4
       constraint tables by bisection with a fixed step count. Every fault has a cheap build.
     - ``doc/ci-time.md`` holds the wall and CPU time of each stage of the latest landing, from
       two runs of ``.ci/run`` on its last commit (all cores, and 2 cores under ``taskset``), and
       one line for each earlier landing. ``corvane/char`` runs one ngspice process for each arc
       table and side state (121 transients in an ``alter`` loop) and one for each cell's
       leakage. Its CPU time for each cell and corner is in ``doc/characterisation.md`` (section
       Cost). Constraint tables do not exist yet, because no sequential cell is drawn.
   * - R9
     - Some steps (the seven first-release cells in one issue, the whole driver study in another)
       were far larger than one three-hour issue.
     - serious
     - The order of work is split. The ``dfrbp_1`` layout and its constraints are separate
       issues, the simple cells are apart from ``mux2_1`` and ``fill``, and the driver study is
       three issues.
     - The issue list, with one issue for each step. No test applies.
   * - R10
     - ORFS writes ``results/``, ``objects/`` and ``reports/`` under ``WORK_HOME``, which defaults
       to the project root, so routed results could be committed.
     - serious
     - ``WORK_HOME`` is set to ``build/block`` (and ``build/compare``). ``.gitignore`` covers
       ``build/``, ``*.gds``, ``*.odb``, ``*.spef``, ``*.def``, ``*.log`` and ``*.raw``.
     - ``make block`` runs the flow with ``WORK_HOME=build/block`` from an emptied folder. At its
       end ``.ci/run`` fails if ``git status`` shows any file that the run wrote outside the
       ignored paths.
   * - R11
     - A height fixed from ``inv_2`` alone leaves too few Metal1 tracks for the internal nets of
       ``mux2_1`` and ``dfrbp_1``, because GatPoly never crosses a ring. The height would change
       later and every cell would be redrawn.
     - serious
     - The height of 5.46 um was chosen from stick diagrams of ``dfrbp_1`` and ``mux2_1`` in
       ``doc/template.md``. At this height the middle channel between the NMOS and PMOS gate-pad
       rows holds 5 Metal1 tracks at the minimum pitch of 0.34 um. ``dfrbp_1`` needs 5 at its
       busiest cut (the two clock phases, ``RESET_B`` and the master latch's ``net6`` and
       ``net4``) and ``mux2_1`` needs 4. Sequential cells
       may use short Metal2 jumpers under OBS where Metal1 cannot close. The count differs from
       the figure in the plan's design review. In this template the gate pads sit outside the two
       middle ring segments and Metal1 runs over them, so a 5.04 um row would have held 4 tracks
       rather than about one. That height was still rejected because ``dfrbp_1`` needs 5.
     - Not built yet. ``dfrbp_1`` drawn at 5.46 um without a change of height (step 7) is the
       check that the height holds. The stick diagram of ``mux2_1`` also shows ``S`` and ``Sb``
       crossing full-channel straps, which Metal1 alone cannot close in a combinational cell. That
       risk is the row ``release:risk:mux2_1-crossing`` in ``signoff/pending``.
   * - R12
     - The line driver draws about 25 to 30 mA at all times, and the kit allows 1 mA per um of
       Metal1 and 0.4 mA per Via1 cut. Wiring at template widths would be some 30 times too
       narrow, and signoff does not judge current density.
     - serious
     - Supply and output nets are drawn on wide Metal2 to Metal5 with a margin of two. A project
       check compares the bench's worst currents with the drawn widths and cut counts.
     - Not built yet. The current-density check, with a case just past the limit, comes with the
       driver study (step 10).
   * - R13
     - A lock that holds the ``signoff/`` folder without a pending list was thought to lock an
       empty list, which would allow only ``tool:`` rows.
     - none
     - No change is needed. Only a locked pending file, or a locked ``tb/`` with the list in
       ``tb/pending``, restricts the rows.
     - The signoff ``lock`` check passes in this landing with the project's ordinary rows in
       ``signoff/pending``.
   * - R14
     - A ring tie drawn as a Cont on each middle segment, strapped to its rail on Metal1, has no
       legal place in ``dfrbp_1``, where the stick diagram carries 2 to 5 horizontal nets.
     - serious
     - A ring tie is an internal ring column of Activ through the device row, which blocks no
       channel track. Columns stand at most 14 sites apart.
     - Not built yet. ``dfrbp_1`` drawn with its ties, clean in the kit's deck and in LU6 (step 7).
   * - R15
     - The kit's Liberty was characterised with a ``buf_1`` driving each input and sits up to 17 %
       above a straight-ramp characterisation, so a kit block timed from it looks slower than it is.
     - serious
     - ``make compare`` times the kit's restricted block from Liberty that our characteriser writes
       for the kit's cells. The whole-library run is labelled as timed on the kit's Liberty.
     - Not built yet (step 6). Until then each datasheet states the bias beside its ratios to the
       kit's Liberty, and ``release:compare:kit`` stays in ``signoff/pending``.
   * - R16
     - Once ``fill`` and weaker buffers exist, synthesis may leave out ``tap``, ``inv_2`` or
       ``buf_8``, and ``routed`` fails.
     - serious
     - The block is a structural netlist that instantiates every row cell with a device by hand,
       under ``set_dont_touch`` after ``global_connect``. ``corvane_tap`` is the filler until
       ``fill`` exists, and then both are filler cells.
     - signoff ``routed`` in every ``.ci/run``. ``tests/test_block.py::
       test_netlist_uses_every_row_cell_with_a_device`` fails when a master leaves the netlist.
   * - R17
     - Counting the kit's stepped growth of tie Activ (steps of 0.21 um) put the ring-reach limits
       at 15 and 19 sites. Measured as a path, the N+ ring reaches 6.08 um at 15 sites and the P+
       ring 6.02 um at 19 sites, so the step count misplaces the limit.
     - minor
     - LU6 in ``rules/latchup.drc`` measures the shortest path inside the ring Activ from the edge
       of a tied Cont and marks anything beyond exactly 6.00 um. Its disks lie inside the true
       circle, so it can mark a point up to about 2 nm inside the limit and never passes one
       beyond it. The widest cell without a ring tie is 14 sites (Row template, section Ring reach).
     - ``tests/test_latchup.py::test_frame``: plain frames of 14 sites (passes), 15 and 18 sites
       (N+ ring marked) and 19 sites (both rings marked), and a P+ stub whose far end lies 5.5 nm
       inside (passes) or 4.5 nm beyond (marked) the limit.
   * - R18
     - Delay, transition and input capacitance do not exist for a cell with no device or no input,
       so comparing every figure of every cell fails or prints zeros.
     - serious
     - Each class of cell has its own list of figures: all for logic cells, area and leakage for
       tie cells, area alone for cells with no device.
     - ``tests/test_datasheet.py::test_tap_has_no_figures`` holds the datasheets to it. ``make
       compare`` is not built yet (step 6).
   * - R19
     - The kit's LU.d and LU.d1 (at most 6 um of tie Activ beyond a Cont) pass over abutted ties.
       Once sources are butted against the ring, a ring segment far from every Cont passes the
       kit's deck, in the cell and in a plain neighbour beside it. A 40-site butted frame passed
       the kit's deck in a probe.
     - serious
     - LU6 bounds the reach of every ring in every cell, butted or not, and ``make latchup`` runs it
       on every cell alone, where no neighbour adds a Cont.
     - ``tests/test_latchup.py::test_frame`` on a butted frame of 40 sites (both rings marked) and
       of 14 sites (passes). Two ``[[fault]]`` entries in ``signoff/corvane.toml``:
       ``lu6_inv_2_fifteen_sites`` (``corvane_inv_2`` drawn 15 sites wide, which LU1 to LU5 pass)
       and ``lu6_n_band_cont_removed`` (no N+ band Cont), both caught by ``make latchup`` in
       signoff's ``faults`` check.
   * - R20
     - The five central cells hold no flip-flop, so a first block of an LFSR and a counter cannot
       be built before ``dfrbp_1``.
     - serious
     - The central block is combinational (an 8-bit adder and comparator of 230 cells) timed
       against a virtual clock of 10 ns with 2 ns input and output delays. ``dfrbp_1`` adds
       registers to it later.
     - signoff ``routed`` on the combinational block, and ``make block-timing`` (fmax 154.698 MHz
       at ``tt_1p20V_25C`` and 126.036 MHz at ``ss_1p08V_125C``, ``doc/block.md``).
   * - R21
     - On the kit's 7 by 7 index, bilinear interpolation reads ``inv_2`` up to 18 % fast between
       grid points at light load, and a denser index costs characterisation time. At 11 by 11
       each table job runs 121 transients against 49, and the centres add 100 more, past the CI
       budget for characterisation once the first release's 13 cells are drawn.
     - serious
     - The index is 11 by 11 and geometric on each side of the kit's middle point, which stays on
       the grid (``corvane/char/index.py``). ``make interpolation`` simulates the centre of every
       table cell with the characteriser's own jobs and writes ``doc/interpolation.md`` with the
       worst error of each table and a sha256 fingerprint of the netlists, index, corners and
       characteriser sources. The projection to 13 cells puts characterisation and centres
       together past the budget, so CI runs ``make interpolation-check``, which fails on a stale
       fingerprint or an unlisted miss.
     - ``make interpolation`` (worst 2.60 %, at ss, on ``inv_2``), ``make interpolation-check`` in
       ``make test``, ``tests/test_interpolation.py`` and ``tests/test_char_index.py``, and the
       projection in ``doc/characterisation.md`` (section Cost).
   * - R22
     - Datasheets and ``specify`` delays took the fourth load of each table. On an 11-point index
       that is 8.04 fF for ``inv_2``, so its rise delay would have been stated as 0.096 ns
       instead of 0.331 ns, and no check would fail.
     - serious
     - ``corvane/tables.py`` finds the stated point by value (0.3294 ns, and 0.0648 pF times the
       cell's drive from its description) in each table and fails when either is absent.
       ``corvane/verilog.py`` and ``corvane/datasheet.py`` both read it there.
     - ``tests/test_tables.py``, ``tests/test_verilog.py`` and ``tests/test_datasheet.py``, on
       ``tests/cases/tables_dense_case.lib`` (an 11 by 11 index with 0.1296 pF at the eighth load)
       and on indices without the slew or the load, which must fail.
   * - R23
     - yosys-abc stops with the ``Nf_ManCutMatch`` assertion (status 6) on a library of only
       ``inv_2``, ``buf_8``, ``a21oi_1``, ``tiehi`` and ``tielo``, because none is a two-input
       gate, so the central block cannot be synthesised from RTL onto the central cells. With
       ``nand2_1`` added ABC maps, but the flow's ``insbuf`` then adds ``buf_1``.
     - serious
     - ``block/netlist.py`` writes the block as a structural netlist of our cells (NAND and NOR
       from ``a21oi_1`` with a tie on one input), which Yosys reads with nothing to map.
       ``block/equivalence.py`` proves it equal to the behavioural RTL by a SAT proof over every
       input. ``MIN_BUF_CELL_AND_PORTS`` and ``ABC_DRIVER_CELL`` name ``corvane_buf_8``.
     - ``tests/test_block.py``: the proof passes on the committed netlist and fails on three
       netlists with one gate changed, on a missing or garbled netlist and on one without an
       output, and the committed netlist must equal the generator's output. signoff ``routed``
       on the structural block. The kit's restricted run is not built yet (step 6).
   * - R24
     - In the kit's deck, Activ under drawn nSD is N+ even where pSD covers it (``NAct`` in the
       maximal deck). nSD over part of a P+ ring, over the band or drawn around the NMOS so that it
       reaches past a butted strip into the side column, narrows or breaks the ring. The latch-up
       deck never read nSD and still saw a whole ring. signoff's ``drc`` and ``lvs`` passed a
       copy of the project with the fault ``lu1_nsd_over_p_ring`` applied (``signoff run
       signoff/corvane.toml --only drc,lvs``).
     - serious
     - ``rules/latchup.drc`` classes Activ as the kit's deck does before any rule runs: Activ under
       nSD, or under neither pSD nor nSD block, is N+, and the rest is P+. Every rule then sees the
       narrowed ring. A ring joined to a signal net (a butted drain strapped to its output, a ring
       Cont under an input strap) needs no rule of ours, because signoff's ``lvs`` reports the
       signal shorted to the substrate's net. That was seen on four layouts in a probe outside the
       project and was not run here.
     - Eight cases on ``corvane_inv_2`` in ``tests/test_latchup.py``: nSD 5 nm into the P+ band
       and up to its edge, nSD over the NMOS rows 5 nm into both side columns and up to their
       edges, nSD over the N+ band and over a PMOS drain, and nSD block 5 nm into the N+ band and
       up to it. The four that must fail passed the deck of eee909e. The fault
       ``lu1_nsd_over_p_ring`` of ``signoff/corvane.toml`` (nSD drawn 0.07 um around the NMOS
       Activ) is caught by ``make latchup`` in signoff's ``faults`` check.
   * - R25
     - A load scaled by 1e12 by mistake made a test simulate 2e10 F, and one ngspice process grew to
       12 GB before it was stopped. A guard that took its bound from the index would pass a wrong
       exponent in the index itself (``HEAVIEST = 0.3e12`` gives loads up to 6e11 F).
     - serious
     - ``corvane/char/bounds.py`` holds fixed bounds, written apart from the index: slews from
       0.0186 to 2.5074 ns (the kit's range) and loads above 0 and at most 2.4 pF (0.3 pF at
       drive 8). Every ``TableJob`` is checked when it is made, so the characteriser and the
       interpolation measure refuse a wrong value before any deck is written, and both commands
       end with a message that names the job, the value and the bound.
     - ``tests/test_char_bounds.py``: a slew 1 % past either end, a load 1 % above 2.4 pF and a
       zero and a negative load, each refused with ngspice never called, values on each bound
       accepted, and ``index.HEAVIEST = 0.3e12`` refused by ``plan``, by the characteriser's
       command and by the measure. The faults ``char_bounds_unchecked`` and
       ``char_load_bound_from_index`` of ``signoff/corvane.toml`` are caught by these tests in
       signoff's ``faults`` check.
   * - S1
     - A release could ship with the five corners that CI does not run (the three at -40 C,
       ``ff_1p32V_125C`` and ``tt_1p20V_125C``) stale or never signed off. ``make corners`` runs
       once in step 9, and nothing repeats it after the drivers or later cell edits.
     - serious
     - The release section of ``README.md`` requires ``SIGNOFF PASS`` from ``make corners`` on
       the release commit, with every corner's Liberty rebuilt and compared. Step 9 is repeated
       after the drivers (step 10).
     - Not built yet. ``make corners`` comes in step 9. The case is held by the row
       ``release:issue6:corners-at-release`` in ``signoff/pending``.
   * - S2
     - The plan did not say where the line driver's 75 ohm terminations return. Returned to
       ``VSS`` or to ``VDDIO``/2, they need different device sizes, levels and metal widths.
     - serious
     - ``doc/linedrv.md`` fixes it. Each output drives its own 75 ohm line, terminated at the far
       end by 75 ohm to ``VSS`` (single-ended, one for each output). This follows the simulation
       deck of *A Low Ground Bounce CMOS Off-Chip Driver Design* (appendix netlist), where both
       terminations return to the negative supply. The sign-off fixture and both drivers'
       benches must use this termination.
     - Not built yet. The drivers, their fixture and their benches come with the driver study
       (step 10). The case is held by the row ``release:issue6:termination-return`` in
       ``signoff/pending``.
   * - S3
     - Thirteen single faults in the characteriser, the Liberty reader and the datasheet and
       ``specify`` writers passed every test. Six of them also passed signoff's ``liberty`` and
       ``arcs``: the load axis scaled by the drive twice, ``max_capacitance`` taken for drive 1,
       input capacitance from the wrong input edge, at the heaviest load or as the greater edge
       rather than the mean, and the kit's slew read without converting its time unit. Signoff
       alone caught the other seven: transition tables swapped, thresholds written as 40 %, the
       input ramp's 20 to 80 % derate dropped, the sign of leakage flipped, capacitance taken over
       half the swing, table values transposed during assembly and the capacitance unit written as
       ``ff``. Several asserts could never fail, because ``pytest.approx`` kept its 1e-12 absolute
       tolerance on values in farads, joules and seconds.
     - serious
     - Each fault has a test of its own. The tests use a drive-3 cell wherever a load is scaled,
       unequal values in both orders wherever one of two is picked, and grids whose every point
       differs wherever a table could be transposed. Values in SI units are compared in fF, fJ or
       ps. The unit fault also escaped in a second form, in the datasheet writer, which got its
       own test.
     - The fourteen ``char_*`` faults of ``signoff/corvane.toml``, each planted by a patch in
       ``tests/faults/`` and caught in signoff's ``faults`` check by the test that it names:
       ``test_char_assemble.py`` (load axis, ``max_capacitance``, both input edges, lightest load,
       mean of the edges, full swing, points in place), ``test_char_liberty.py`` (every table's
       own values, thresholds, units read back in SI), ``test_char_runs.py`` (the applied ramp's
       slew, leakage of two resistors against V\ :sup:`2`/R), ``test_tables.py`` and
       ``test_datasheet.py`` (a Liberty in ps read the same as one in ns).
   * - S4
     - ``rules/latchup.drc`` passed seven of 24 layout faults on ``inv_2`` and ``tap``. A Cont only
       partly on the tie Activ or partly under the rail was ignored, so a ring joined to the wrong
       rail through it passed. Metal1 that met the rail only at a corner point was merged into it,
       so a ring tied through such an island counted as tied. A drain drawn with the tie implant
       was classed as tie, never as a junction, so LU1, LU2 and LU4 passed it.
     - serious
     - Any Cont that overlaps the tie Activ and Metal1 reaching the other rail fails LU1 or LU2
       (on ``VDD`` or on ``VSS``). Rails for the tie test are found on Metal1 shrunk by 1 nm, so a
       corner point ties nothing. Tie Activ in a ring's hole that is not joined to the ring is an
       island and fails LU1 or LU2. A butted source stays joined to its ring and passes.
     - 20 cases of ``tests/test_latchup.py``. Of the 13 that must fail, 12 passed the deck of
       4cdde1c and one (``lu2_finger_in_nsd``) failed only LU5: ``lu1_cont_partly_under_vdd``,
       ``lu1_cont_partly_on_ring``, ``lu2_cont_partly_under_vss``, ``lu2_cont_partly_on_ring``,
       ``tap_cont_partly_on_tie``, ``lu1_tie_on_corner_island``, ``lu2_tie_on_corner_island``,
       ``lu1_drain_under_psd``, ``lu2_drain_out_of_psd``, ``lu2_finger_in_nsd``,
       ``lu1_stub_off_column``, ``lu1_butted_drain_under_psd`` and ``lu1_butted_corner_island``.
       The seven sound layouts beside them pass: ``lu1_cont_beside_vdd``, ``lu1_cont_above_ring``,
       ``lu1_tie_on_edge_island``, ``lu1_stub_on_column``, ``lu1_butted_source``,
       ``lu2_butted_source`` and ``lu1_butted_edge_stub``. The 24 probe faults themselves are not
       in the project, and were not run on the new deck.
   * - S5
     - Two side states of the ``B1`` arc of ``a21oi_1`` (``A2`` low, ``A1`` low or high) differ by
       about 1 % in delay and about 20 % in transition. With every table taken from the state of
       the slowest delay, the transition jumped wherever the two delays crossed, and the ``B1`` to
       ``Y`` fall transition missed the interpolation bar (7.25 % at tt, 9.58 % at ss).
     - moderate
     - Each point of each table takes the greatest of the side states, the delay from the slowest
       state and the transition and energy each from its own greatest. signoff's ``arcs`` check
       passed both before and after the change.
     - ``tests/test_char_assemble.py::test_each_table_takes_its_slowest_side_state`` and the fault
       ``char_transition_from_delay_state``. ``make interpolation`` on the netlists of 93e8235:
       40 of 40 tables within the bar (``doc/interpolation.md``).
   * - S6
     - A pin strap widened over the whole middle channel runs beside its neighbour for 1.64 um at
       0.18 to 0.19 um, and M1.e asks 0.22 um for runs over 1.0 um. The kit's deck found it inside
       ``a21oi_1`` (2 markers in the cell, 36 in the abutment array). By the same rule ``tiehi``
       beside ``tielo`` breaks it across their abutment, because both pins then reached 0.095 um
       from the facing edges. ``inv_2`` widened ``A`` over the whole channel to 0.095 um from its
       left edge, so beside its own mirror image the two ``A`` straps stood 0.19 um apart over
       1.64 um. The kit's deck gave no marker there, neither in signoff's abutment array nor in a
       probe array that put every ordered pair of cells side by side in all four flips. Both lines
       are wider than 0.30 um, and the deck's separation check, with KLayout's default shielding,
       found nothing between them (the same check without shielding gives two markers).
     - moderate
     - Every cell widens a strap only over the pin window, 0.80 um of the channel centred on the
       middle pin track (Row template, section Pins and routing tracks).
     - signoff's ``drc`` and ``abutment`` on every landing, where one of the two lines is 0.30 um
       wide or less. ``tests/test_side_edges.py`` fails when a built cell has Metal1 wider than
       0.30 um running more than 1.0 um within 0.22 um of a side edge, and it failed on the
       ``inv_2`` of c4af311. ``tests/test_template.py::test_pin_window_centres_on_the_middle_pin_track``.
       Nothing here checks two wide lines facing each other inside a cell, or across the rails of
       stacked rows.
