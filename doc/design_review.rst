======================
Design review of omegm
======================

1 Findings
==========

The table below holds every finding of the reviews of the plan, with the case that showed it, its severity, the fix taken (or the reason for none) and the test or run that covers it. Findings DR1 to DR12 come from the first review, which worked its cases with short ngspice decks on the kit's models. Findings R2-1 to R2-4 come from a second review, which read the plan and the specification and simulated nothing; each of them held for the plan as written. Findings R3-1 to R3-5 come from a review of the changed plan (two-stage amplifier, decay cell on that amplifier, store latches and sensing), which worked its cases with behavioural ngspice models. Findings R4-1 to R4-5 come from a review of the amplifier's compensation after its speed study, and R5-1 to R5-5 from a review of the coefficient store after the gain-cell study; both worked their cases by hand from the studies' operating points. Findings R6-1 to R6-6 come from a review of the decay cell's banks and the store's periphery, which worked its cases by hand and with short decks of the gain cell, and R7-1 to R7-7 from a review of the next release's Van der Pol tile, worked by hand. A covering test that does not exist yet is marked "not built yet", and its block stays on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - Each 4 Mohm summing resistor of the decay cell is a distributed RC line (about 0.74 pF); with a 250 uS OTA the summer oscillates near 0.7 MHz.
     - serious
     - Equal cap_cmim bypass capacitors across both summing resistors, chosen by a loop-gain bench of each amplifier; ``Y`` loaded with 1 pF.
     - ``ripple`` row of the decay cell after extraction at nine points (0.0146 mV worst, ff and 1.08 V, local sign-off run on commit 213e441), with bypass capacitors of 1.2 pF chosen by the summer's loop-gain run (99 to 107 degrees); ``range_ripple`` 0.0258 mV worst over the range words
   * - DR2
     - An off 0.15/0.13 um NMOS leaks 40 to 44 pA at ff; a 2 fF storage node holds about 20 us against 100 us.
     - serious
     - Budget at ff and 1.32 V: at least 15 fF with an NMOS write device, or 5 fF with a PMOS write device of L 1 um or more; write bitlines parked at a hold level; the retention bench runs 1 ms and prints a lower bound.
     - ``retention`` row of the store: PMOS write device 0.15/1 um, cap_cmim of 1.8 um square, write bitlines at the 0.9 V park; both levels read right after 1 ms at tt, ss and ff, 1.08 to 1.32 V and 27 C, and at 85 C and 1.08 V, so the bench prints its lower bound of 1000 us everywhere (local sign-off run of 2026-12-25 on commit 2324fec, on the schematic); the layout is listed in ``signoff/pending``
   * - DR3
     - The OTA output range within 6 dB of peak gain at 1.08 V is 0.40 V for the planned stack, and at most 0.57 V for any ideal stack that keeps 60 dB.
     - serious
     - The output stack is sized against the swing bench's own definition; three recorded attempts on the extracted layout; recorded as out of reach with its best figure if none passes.
     - ``swing`` row of the OTA, run in every CI sign-off (0.375 V after extraction, missed and listed in ``signoff/pending``); three attempts recorded in ``doc/attempts``: plain 0.375 V, gain-boosted 0.603 V, two-stage ``opamp`` 0.738 V
   * - DR4
     - With the planned lengths the OTA gain at 1.08 V is 59.6 to 59.9 dB before extraction; the NMOS side caps it near 64 dB when gm1 equals gm8.
     - serious
     - Gain sized from the table's intrinsic gains of every device in the output stack. The sizer's target is 61.5 dB predicted at every corner and 1.08 V, not the plan's 63 dB, because at the plan's lengths a gain of 63 dB leaves the halved-length fault above 60 dB (the plan's own study found 62 dB and a loss of 4 to 9.5 dB).
     - ``gain`` row of the OTA at tt, ss and ff and 1.08, 1.2 and 1.32 V in every CI sign-off (least 61.69 dB on the schematic at ss and 1.08 V); ``tests/tcl/size.test``
   * - DR5
     - Generators wrote committed views in place, so ``[[rebuilt]]`` would compare a file with itself.
     - serious
     - Every generator writes under ``build/``; committed copies live in ``views/`` and change only by ``make views``; sign-off reads the built netlist as the schematic.
     - ``signoff/ota.toml`` names ``build/netlist/ota.spice`` as the schematic, and its ``[[rebuilt]]`` holds the committed OTA params equal to the sizer's output under ``build/``; each of ``signoff/ota.toml``, ``signoff/opamp.toml`` and ``signoff/decay.toml`` holds five ``[[rebuilt]]`` entries, the committed params and the committed netlist, symbol, LEF and model card against the copies built under ``build/``, and all fifteen passed in the CI run on a clean clone of commit 48a9689 (``rebuilt 5 of 5`` in each sign-off); ``signoff/edram.toml`` holds the store's netlist, its column netlist, its model card and both generated decks equal to the committed copies; the store's LEF and symbol are not built yet
   * - DR6
     - The offset budget used one device's VT coefficient for a pair; a design sized to 4 mV at 3 sigma has 5.3 to 5.7 mV.
     - serious
     - Pair coefficients of 5.5 and 3.1 mV um plus current-factor terms; 3-sigma target 4.5 mV.
     - ``offset`` row (40 samples at 1.08 V) in every CI sign-off; ``make offset500`` (500 samples on the extracted layout at tt and 1.08 V, run outside CI); the sizer's pair sigma held within 20 % of a 200-sample Monte Carlo of the pair by ``make predict`` in every CI run
   * - DR7
     - Worst-case rppd and cap_cmim alone give a decay settling ratio of 1.21 against the bar of 1.3; 1/2 um switches add enough to reach 1.37 at ss and -40 C.
     - serious
     - Switches sized for Ron/R of at most 2 % at ss, 1.08 V and -40 C; settling measured against the simulated final value.
     - ``settling`` row of the decay cell after extraction at nine points (0.828 to 0.981 after calibration, local sign-off run on commit 213e441), switches at 1.3 % of a path's resistance at ss, 1.08 V and -40 C; ``make crossings-decay`` on the merged extraction gave 0.839 to 0.959 at ss, -40 C and wcs passives with code 0, and 0.828 to 0.983 over all eight crossings at 1.08 and 1.32 V (local run on commit f2f6d83, ``doc/decay_crossings.md``)
   * - DR8
     - The model comparison read extracted figures before any sign-off had run, so CI failed on every clean runner.
     - serious
     - ``make check-models`` runs after sign-off and fails when ``spec/values.csv`` is missing.
     - ``make check-models`` after the sign-off steps of ``.ci/run``, for the cards of ``ota``, ``opamp`` and ``decay`` (the decay card in the ``cases`` bench, each case's final value and settling ratio); ``tests/py/test_models.py`` (a missing, garbled or schematic values file fails, figures 9 % off pass and 11 % off fail in both directions, for the amplifiers' gain and GBW and for the decay cell's final value and settling); the store's card is compared with the sign-off's pattern run on the schematic only (every latch bit and output edge, delays within 6.3 % at tt and 1.2 V in the local run of 2026-12-25 15:51 UTC on branch vm; ``tests/py/test_store_model.py`` holds delays 8 % off passing and 12 % off failing in both directions against a second run of the model), because the store has no layout yet
   * - DR9
     - The decay DC budget assumed a loop gain of 40 everywhere; it is 19 at t1c7, and t1c5 loses 7.6 to 8.2 mV at 1.08 V to finite gain.
     - serious
     - A per-case budget; the integrator's OTA swing window reaches 0.85 V at 1.08 V; systematic offset of each OTA under 0.25 mV.
     - ``final_error`` row of the decay cell after extraction (0.568 mV worst at tt and 1.32 V; the stretch row ``final_error_corners`` 0.618 mV worst at any of the nine points, local sign-off run on commit 213e441)
   * - DR10
     - Halving a 0.13 um length leaves the model's range, and a quarter of the pair's fingers breaks ABBA unless the count divides by 8.
     - minor
     - Every OTA device at least 0.26 um long (the shortest is now 2 um); pair of 8 fingers per side; finger template with W and L as parameters, which widens the diffusion around contacts on fingers under 0.30 um. The sizer predicts both faults' copies and holds them to targets of their own.
     - ``faults`` check in every CI sign-off, where ``pair_quarter_width``, ``half_length`` and ``pair_aabb`` are each caught
   * - DR11
     - The store's outputs came from a precharged sense inverter and were valid only during a read.
     - minor
     - One output latch for each column.
     - ``pattern`` bench of the store: one static latch for each parity of the row in every column, both latches held against the word last read into them at the end of every cycle after the first read of each parity, 0 errors at nine points on the schematic (local sign-off run of 2026-12-25 on commit 2324fec); the layout is listed in ``signoff/pending``
   * - DR12
     - A 30 % band on gain in dB hides a gain error of eight times.
     - minor
     - Gain is compared as a ratio in V/V.
     - ``make predict`` in every CI run, and the doubled-gain cases of ``tests/py/test_predict.py``
   * - R2-1
     - The decay cell needs ``A[5:0]`` and ``B[4:0]`` at once, but the store has a single 8-bit latch, so reading row 1 overwrites the ``A`` read from row 0.
     - serious
     - Two static output latches, ``QA`` loaded by reads of even rows and ``QB`` by reads of odd rows; ``QA[5:0]`` drives ``A`` and ``QB[4:0]`` drives ``B``; the pattern bench checks both. Written into the store's design notes.
     - ``pattern`` bench of the store: the coefficient pair and both latches checked after every read and in an idle cycle after the reads, 0 errors at nine points on the schematic (local sign-off run of 2026-12-25 on commit 2324fec); the layout is listed in ``signoff/pending``
   * - R2-2
     - While one cell is read, every unselected cell of the column that holds a 1 pulls the read bitline up as a source follower; with seven fresh 1s a drooped 1 can stay above a mid-supply sense trip. The pattern never fills a column.
     - serious
     - Sense threshold set above the bitline level of a drooped 1 against seven fresh 1s, with margin for a stored 0; the pattern bench adds that read with storage nodes preset. Written into the store's design notes.
     - ``pattern`` bench of the store: full-row read with the row preset after 100 us of hold in an array of fresh 1s, least comparator input difference 202.8 mV (tt, 1.08 V) on the schematic, same run; the layout is listed in ``signoff/pending``
   * - R2-3
     - The retention trip point came from a DC sweep, but a read is dynamic, so the retention of either a 1 or a 0 is overstated.
     - serious
     - Separate trip levels for a 1 and a 0 from transient reads at the 50 ns cycle with the storage node preset; a node that starts past its level reports 0 us. Written into the store's design notes.
     - ``retention`` bench of the store: a 1 and a 0 each read in a transient read at the 50 ns cycle with the node preset to its level along the hold, in an array of fresh 1s; a node past its level at the start reports 0 us; no node tripped within 1 ms at any point at 27 C (same run, on the schematic); a 0 tripped after about 176 us at ff, 125 C and 1.08 V in a run of the same deck by hand
   * - R2-4
     - The decay accuracy budget leaves out random offset. At t1c1 the integrator's offset reaches ``Y`` with a gain of 4 and the summer's with 2, so an OTA with 1.5 mV sigma gives 6.7 mV sigma at ``Y`` before any finite-gain error.
     - serious
     - The 3-sigma offset at ``Y`` is budgeted inside the 10 mV, by larger pairs or an offset trim, and checked by a 40-sample fixed-seed Monte Carlo of the worst cases. Written into the decay cell's design notes.
     - ``final_error_mc`` row of the decay cell after extraction (-6.07 to 6.73 mV, 40 samples at tt and 1.08 V, local sign-off run on commit 213e441)
   * - R3-1
     - With 5 to 5.5 MHz amplifiers the decay case t1c7 settles at a ratio of 1.30 to 1.32 at ss against the bar of 1.3, because the amplifiers add about 7 % and the passives 21 %.
     - serious
     - R0 Cf drawn a few percent short and amplifiers of 6 to 8 MHz; a macromodel then gave 1.25 at ss and 0.83 at ff.
     - ``settling`` row of the decay cell after extraction at every corner, with the trim calibrated at 1.2 V and 27 C (0.828 to 0.981, local sign-off run on commit 213e441); ``make crossings-decay`` on the merged extraction gave 0.828 to 0.983 at eight crossings and both supply extremes (local run on commit f2f6d83, ``doc/decay_crossings.md``)
   * - R3-2
     - An ``opamp`` whose output pole lies at 2.2 times GBW keeps only 66 to 68 degrees before the first stage's own poles, and a folding pole at 10 times GBW leaves 55 degrees with Cc at bcs.
     - serious
     - The first stage is sized for ``opamp`` itself; phase-margin target of 63 degrees (65 degrees after R4-1) at every point before extraction, a nulling zero no lower than 0.75 GBW and a step bench.
     - ``phase_margin`` row of ``opamp`` after extraction at nine points (at least 63.7 degrees) and its fault ``half_cc``, caught in every CI run
   * - R3-3
     - With 2 mV 3-sigma offset in each amplifier the decay cell's 3-sigma error at ``Y`` reaches 8.9 mV at t1c1, and 10.8 mV with the systematic parts.
     - serious
     - ``U`` switched off by ``UEN`` in every case (noise gain 3 at t1c1) and 1.5 mV 3-sigma offset for each amplifier, about 7 mV at ``Y`` in all.
     - ``offset`` row of ``opamp`` on the schematic (about 1.8 mV at 3 sigma over 40 samples, over the 1.5 mV budget); ``final_error_mc`` row of the decay cell after extraction (-6.07 to 6.73 mV, 40 samples, local sign-off run on commit 213e441)
   * - R3-4
     - The CI budget summed to 64 minutes against the limit of 60.
     - serious
     - Budget of 50 minutes; each fault simulates only the row it must fail; one ngspice run per Monte Carlo sample covers all 13 decay cases.
     - minutes of each step printed by ``.ci/run`` for the OTA, ``opamp`` and the decay cell, and the decay sign-off's minutes beside its 14-minute budget (11.6 minutes on 2 cores in the local run on commit 213e441); the store's sign-off on the schematic took 21.2 minutes on 2 cores in the local run on commit aaf1790 and 10.1 minutes on 4 cores on commit 2324fec, against its 9-minute budget, which it misses (the pattern bench at 0.1 ns steps on the default solver, section 6 of the store's design notes, and the retention bench's 40 mismatch samples)
   * - R3-5
     - The ``pattern`` bench checked ``QB`` from row 1, which it never wrote, and never filled a column.
     - minor
     - Two phases after the 16 cycles: rows 0 and 1 written and read with both latches checked, and a read against a preset full column.
     - ``pattern`` bench of the store: 0x35 written to row 0 and 0x1A to row 1, both read, both latches checked in an idle cycle after the reads, and a full-row read of row 6 in a column preset to 1s, 0 errors at nine points on the schematic (same run as DR11); the layout is listed in ``signoff/pending``
   * - R4-1
     - Sized to 63 degrees before layout, ``opamp`` loses about 0.6 degrees for each 10 fF on its folding node; about 50 fF of wiring there and 20 fF on each high-impedance node would leave about 58.5 degrees at ff and 1.08 V.
     - serious
     - Sizing benches carry 50 fF on each folding node and 20 fF on each high-impedance node, the target before extraction is 65 degrees, the folding nodes are kept short, and the design is closed on the extracted loop bench.
     - the sizer carries the wiring estimate (at least 65.9 degrees with it in the sizing runs); ``phase_margin`` row of ``opamp`` after extraction in every CI sign-off (63.7 degrees least, ff and 1.08 V, with 46 fF on each folding node and 32 fF on O1 extracted); ``make crossings`` at 1.08 and 1.32 V on the extracted layout (60.8 degrees least, ss, -40 C and 1.32 V, ``doc/opamp_crossings.md``)
   * - R4-2
     - The amplifier study's point breaks the 80 mV VDS-minus-VDSAT margin at 1.2 V (folding sources 50 mV, mirror cascode 23 mV at ff, mirror -36 to 3 mV), because shared gate-source voltages fix the sums of the two stacks.
     - serious
     - The mirror's input cascode is removed, so that the mirror runs as a diode in moderate inversion, and the output cascode's gate sits on two diodes that copy it and the mirror; the folding sources are widened and the output device narrowed. The margin is held at the quiescent point for every stacked device, the bias network included, in both amplifiers; the cost is stated in the sizing notes of each block.
     - binding row ``headroom`` of ``signoff/opamp.toml`` and ``signoff/ota.toml`` after extraction at tt, ss and ff and 1.2 V, measured by ``omegm margin``, which finds every device of the params among the extracted fingers by its nets and sizes (``tests/tcl/margin.test``, and ``tests/py/test_margin_bench.py`` against ``checker/margin.py``); stretch row ``headroom_low`` at 1.08 V; ``make margin`` at tt, ss and ff on the schematic; ``make predict``, which holds the sizer's VDS and VDSAT of every stacked device within 10 mV of ngspice at tt and 1.2 V
   * - R4-3
     - With summer bypass capacitors of 0.1 pF the summer's feedback factor falls to about 0.1, because its summing node holds about 0.9 pF of amplifier input, and t1c7 settles at 1.35 at ss.
     - serious
     - Each bypass capacitor is at least the summing node's own capacitance.
     - ``settling`` row of the decay cell at ss after extraction (0.848 to 0.981, local sign-off run on commit 213e441) with bypass capacitors of 1.2 pF against a summing node of about 0.9 pF
   * - R4-4
     - The nulling zero was placed at tt only, but Rz Cc spreads from 0.81 to 1.21, so the zero lay at 0.67 GBW at ss and 1.08 V, where the 0.1 % settling took 265 ns against 203 ns at tt.
     - minor
     - The zero lies at 0.75 GBW or above at every corner.
     - ``step`` bench and the stretch row ``settling`` of ``opamp`` at nine points on the schematic (203 to 337 ns); the zero rule is held by the sizer at every corner and supply
   * - R4-5
     - The decay cell's section of the plan still quoted 5.5 MHz amplifiers and the older macromodel figures.
     - minor
     - The section was brought in line with the settling row.
     - none needed
   * - R5-1
     - The retention bench held the write bitlines at the opposite level, which the 0.9 V park exists to avoid; a 0 then lasts 196 us at ff and 17 us at ff and 85 C, so the rows would measure a disturb, not the hold.
     - serious
     - The hold runs with the write bitlines at their park, and a second run prints the droop for each opposite write.
     - ``retention`` rows and ``disturb_mv`` of the store: the hold runs with the write bitlines at the park, and the disturb run writes the opposite data to another row of the column against a reference column; at most 0.23 mV a write at ff, 85 C and 1.08 V and 0.02 mV at 27 C (same run, on the schematic); ``disturb_mv`` is held against the extra leakage over the write window in ``tests/tcl/edram_retention.test``
   * - R5-2
     - The pattern's last phase preset the storage node exactly at its trip level, so ``errors`` passed or failed on numerical noise.
     - serious
     - The node is preset at the level it reaches after the 100 us of the binding retention, and the comparator's margin is printed.
     - ``pattern`` row and the stretch row ``read_margin`` of the store: the preset comes from 0xFF written to the same row through the store and held 100 us at the park in the same deck, as the retention bench holds; margin 202.8 to 242.0 mV over nine points on the schematic (local sign-off run of 2026-12-25 on commit 2324fec); ``read_margin_mv`` is held against a plain transient in ``tests/tcl/edram_bench.test``
   * - R5-3
     - A read of 0xFF at ff and 1.32 V sinks about 0.16 mA into the 0.4 V read level for 20 ns, and the trip level of a 1 follows ``RWL`` about one to one against a margin of 110 mV at ss.
     - serious
     - The 0.4 V level holds under a full row, from a switched source or local decoupling; the pattern's last phase reads a full row in an array of 1s through the real driver and prints ``rwl_low_v``.
     - ``pattern`` row of the store: ``VRL`` from a flipped-follower sink, highest selected ``RWL`` 0.532 V at ff and 1.32 V (0.452 V idle) on the schematic (local sign-off run of 2026-12-25 on commit 2324fec); ``rwl_low_v`` is held against the driver's drop in ``tests/tcl/edram_bench.test``
   * - R5-4
     - A stored 1 leaks toward the 0.9 V park and its droop counts down from VDD, so at ff and 1.08 V it trips after about 1.3 ms at 27 C and 0.55 ms at 85 C, short of the 1 ms aim.
     - minor
     - The storage capacitor is sized at ff and 1.08 V as well as at 1.32 V.
     - ``retention`` row of the store at 1.08 V: a 1 at ff and 1.08 V drooped to 0.988 V after 1 ms at 27 C and 0.918 V at 85 C and still read right (local sign-off run of 2026-12-25 on commit 2324fec, on the schematic)
   * - R5-5
     - The area estimate left out the 0.6 um Metal5 enclosure of each cap_cmim; the cell pitch is at least 2.58 um, 426 um2 for 64 cells.
     - minor
     - Estimate corrected; the coupling between neighbouring plates is taken from the extraction. Grounded Metal5 shields between the rows cut the coupling of column neighbours from 0.640 to 0.023 fF, at a row height of 3.68 um.
     - stretch row ``area`` of the store (not built yet); the neighbour-write step on the extracted array, held under 5 mV against the extraction's estimate by ``tests/tcl/edram_neighbour.test``
   * - R6-1
     - The write PMOS leaks 54 pA at ff and 85 C against 4.6 pA at 27 C, so a stored 1 on the minimum node reaches 0.953 V after 100 us at ff, 85 C and 1.08 V, above the trip levels near 0.97 V.
     - serious
     - The storage node is sized by the retention bench at ff, 85 C and 1.08 V, about 1.7 times the minimum node for 100 us.
     - ``retention`` bench of the store at ff, 85 C and 1.08 V: the 1.8 um cap_cmim holds both levels for the whole 1 ms run there (local sign-off run of 2026-12-25 on commit 2324fec, on the schematic); the sizing is written in the store's design notes
   * - R6-2
     - At ff, 85 C and 1.08 V a stored 0 rises to 0.567 V in 100 us with the park at 1.0 V against 0.408 V at 0.9 V, with its trip near 0.61 V; a divider park moved to 1.12 V after a full-word write.
     - serious
     - Park at 0.9 V within 0.05 V, back within one cycle after a write of 0x00 or 0xFF; the disturb run is made at ff and 85 C too.
     - Rows ``park_level`` and ``park_recovery`` of the store's own: the park comes from a current-mode bandgap with a replica follower, idle at 0.890 to 0.907 V at the nine points, back within 4.3 mV of its idle level 50 ns after a write of 0x00 or 0xFF, 236.6 mV at the worst peak (local sign-off run of 2026-12-25 on commit 2324fec, on the schematic); 0.880 to 0.918 V over tt, ss and ff, 1.08 to 1.32 V and -40 to 85 C in operating points run by hand; over 40 mismatch samples at tt it spread from 0.851 to 0.950 V (21.3 mV one sigma), which the store's design notes list as open. ``disturb_mv`` of the ``retention`` bench at 27 C and at ff and 85 C: at most 0.23 mV a write
   * - R6-3
     - Each settling bench recalibrated the decay cell's trim at its own supply and temperature, so sign-off could judge a code the part never keeps.
     - serious
     - The code is found once at 1.2 V and 27 C on the same netlist and process corner and reused at every supply and temperature; near a midpoint between two codes both are run and the worse is reported.
     - ``cases`` and ``range`` benches of the decay cell, which share ``designs/decay/benches/settle.inc``: the calibration runs t1c1 at 1.2 V and 27 C in the same deck and moves the temperature back by ``option temp``; on the schematic (local sign-off run of 2026-12-25) it found code 3 at tt and the midpoints of codes 0 and 1 at ss and of 6 and 7 at ff, where both codes run; after extraction (local sign-off run on commit 213e441) it found the midpoint of codes 2 and 3 at tt, where both run, 0 at ss and 6 at ff; ``decay-trim-1`` and ``decay-trim-2`` of ``tests/tcl/benches_decay.test`` hold every calibration ratio on ideal amplifiers within 2.5 % of R0 Cf(code) and catch two swapped trim bits; ``decay-calibration-1`` to ``decay-calibration-4`` hold the calibration ratios on ideal amplifiers at -40 C and 1.08 V equal to those at 27 C and 1.2 V and catch a bench that calibrates at the run's own temperature or supply; on the merged extraction the decks of ss, -40 C and of ff, 85 C calibrated exactly as the same decks run at 27 C, and the code followed the passives: 0 with wcs, 2 and 3 with typical and 6 with bcs passives at every MOS corner (local run on commit f2f6d83, ``doc/decay_crossings.md``)
   * - R6-4
     - Eight t1c1 transients at every point add about 62 % to the decay benches.
     - minor
     - A bisection finds the code in three runs; the decay sign-off's minutes are measured against section 10's budget.
     - the bisection takes three to five t1c1 runs (three at tt, four at ss and ff on the schematic; three at tt and ff and four at ss after extraction); the decay sign-off after extraction with both settling benches and ``half_cf`` took 11.6 min on 2 cores in the local run on commit 213e441, against the 14-minute budget, and ``.ci/run`` prints its minutes beside that budget
   * - R6-5
     - After 1 ms of hold a 0 at ss stands 179 mV above the 0.900 V reference tap, under three times the comparator's worst 3-sigma offset.
     - minor
     - Text corrected; the 1 ms aim needs a lower tap at ss or a comparator offset under 60 mV.
     - Not measured yet: the retention bench reads right after 1 ms at every corner at 27 C (local sign-off run of 2026-12-25 on commit 2324fec), but the read margin after 1 ms at ss against three times the comparator's 3-sigma offset is not printed; the stretch row ``read_margin`` holds the pattern's reads after 100 us
   * - R6-6
     - The amplifiers' share of the decay settling ratio at a = 31.5 was quoted as 0.21 next to a formula that gives 0.107.
     - minor
     - The measured share is given with the single-pole estimate beside it and the remainder named as untraced.
     - ``range`` bench of the decay cell, rows ``range_settling``, ``range_final_error`` and ``range_ripple`` at nine points; on the schematic the thirteen words settled within 0.833 to 1.153 after calibration, the fastest words (a = 31.5) slowest at ss and 1.08 V; after extraction within 0.726 (w63x1 at tt, 1.32 V) to 1.073 (w63x31 at tt, 1.08 V) in the local sign-off run on commit 213e441
   * - R7-1
     - With ``H`` halved, an output offset of the cube cell at ``H`` shifts the mean of y by 2 mu o / 3 units, so a 30 mV budget lets y leave its window at 1.08 V.
     - serious
     - Output offset of the cube cell within 15 mV at ``H``.
     - ``cube`` bench of the Van der Pol tile (next release, not built yet)
   * - R7-2
     - A 20 mV input offset of the cube cell moves the mean of y at mu = 3 by more than its headroom, so y clips at ss and 1.08 V.
     - serious
     - y carried at 50 mV a unit, about 190 mV of headroom.
     - row on every node's peak at 1.08 V of the tile (next release, not built yet)
   * - R7-3
     - The plain R0 lines of the tile's loop lag enough to raise the amplitude at mu = 0.2 by about 6.2 % after a calibration at mu = 1.
     - serious
     - Every loop line longer than 4 units bypassed by a sixth of its line capacitance, the mu bank's low bits as T networks.
     - ``cycle`` bench at mu = 0.2 (next release, not built yet)
   * - R7-4
     - The tile's period ran 22.7 % short at ff, past the decay cell's trim range of about 20 %.
     - serious
     - The tile's integrators have their own 4-bit trim of 4.0 to 6.4 pF.
     - ``period_us`` row at ff after calibration (next release, not built yet)
   * - R7-5
     - A start from rest at every point takes about 20 minutes on 2 cores.
     - serious
     - ``.ic`` start on the limit cycle and four periods, start-up at 1.2 V only, calibration once per process corner.
     - CI minutes of the tile's sign-off (next release, not built yet)
   * - R7-6
     - A cube code chosen by the tile's amplitude absorbs the tile's own errors.
     - minor
     - Cube code from the cell's own DC sweep through its test pins, Cf code from the period.
     - ``cube`` rows and ``amplitude_mv`` row (next release, not built yet)
   * - R7-7
     - The bias from VCM through rppd cancels the resistor's corner but not temperature; the weight fell from 1.132 to 0.828 between 27 C and 85 C at ff.
     - minor
     - The -40 C and 85 C rows of the tile stay stretch rows until a cell study shows the drift within the band.
     - stretch rows of the tile at -40 C and 85 C (next release, not built yet)

2 Findings of the project's own runs
====================================

The table below holds the cases that runs of the built blocks outside their own benches found, and what now covers each. A draw of random design faults (each a small edit of a block's params or a bench, signed off in a copy) found the survivors P4 to P6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - The crossings of both amplifiers ran at 1.08 V only; the extracted ``opamp`` has about 61 degrees of phase margin at ss, -40 C and 1.32 V.
     - serious
     - Every crossing runs at 1.08 and 1.32 V, and a row missed there becomes a binding row of the block.
     - ``make crossings``, run outside CI on the extracted layouts of c8a4ffa (``doc/ota_crossings.md``, ``doc/opamp_crossings.md``); phase margin 60.8 degrees at ss, -40 C and 1.32 V, met
   * - P2
     - The PMOS cascodes of the extracted ``opamp`` leave saturation at 1.08 V at ss (M3 -55 mV, M6 -25 mV of VDS less VDSAT).
     - serious
     - A stretch row holds the 80 mV margin at 1.08 V on both amplifiers; the amplifiers are restructured for the margin (mirror input cascode removed).
     - stretch row ``headroom_low`` of ``signoff/ota.toml`` and ``signoff/opamp.toml`` in every CI sign-off
   * - P3
     - The margin bench probed devices by their schematic names, which extraction renumbers, so it gave no value after extraction.
     - serious
     - ``omegm margin`` finds each device of the params among the extracted instances by model, gate, body, drain and source in either order, length and finger width, and fails when a device, a finger or a match is missing or two devices match alike.
     - ``headroom`` rows of both amplifiers after extraction; ``tests/tcl/margin.test``; ``tests/py/test_margin_bench.py`` (the bench on renamed fingers within 0.5 mV of ``checker/margin.py`` on the schematic)
   * - P4
     - ``opamp`` with Cc doubled passes every row although its GBW falls from 6.35 to 5.14 MHz, under the 6 MHz that the decay cell is budgeted on.
     - serious
     - Own row ``gbw_floor`` of at least 6 MHz at every corner and supply; fault ``double_cc`` must fail it.
     - ``faults`` check of ``signoff/opamp.toml`` in every CI sign-off
   * - P5
     - A changed load of the margin bench was seen by no row.
     - minor
     - None. The margin bench solves an operating point, where a load capacitor carries no current, so no figure of any bench can change.
     - none possible
   * - P6
     - A halved width of a word inverter of the decay cell was seen by no row.
     - minor
     - None. The word inverters only drive the gates of the bank switches, and every bench sets the word before its step and holds it, so the gates sit at the rails whatever the inverter's width; no static or settling figure changes.
     - none possible
   * - P7
     - The params reader accepted ``w 1e400`` (written out as ``w=infu``), a total width of 1 m and a MOS length of 1 mm.
     - serious
     - Sizes must be finite and positive after conversion; MOS fingers 0.15 to 10 um wide, lengths 0.13 to 10 um, at most 100 fingers (1000 um in all), after the kit's KLayout PyCell technology file.
     - ``tests/tcl/netlist.test`` (just inside and outside every bound, and the three inputs)
   * - P8
     - The GBW floor of ``opamp`` is missed at the crossings of ff with 85 C (5.22 MHz) and of ss with fast passives (5.87 MHz), both at 1.08 V.
     - serious
     - Three attempts (``doc/attempts/opamp_gbw_hot_1.md`` to ``_3.md``) found no sizing that holds 6 MHz at ff and 85 C within the phase margin and the current, because the pair's gm at a fixed reference current falls with temperature; the floor binds at the nine points of the table, where the decay cell's rows bind, and the crossing is printed with its best figure.
     - binding row ``gbw_floor`` and stretch row ``gbw_floor_ff_hot`` of ``signoff/opamp.toml`` in every CI sign-off (5.14 MHz at ff, 85 C and 1.08 V on the merged amplifiers); ``make crossings``; the decay cell's settling at its own crossings on the merged extraction lies within 0.828 to 0.983 for the cases and 0.709 to 1.083 for the range words (``doc/decay_crossings.md``)
   * - P9
     - The decay cell's ``ripple_mv`` and ``idd_ua`` were compared with no second calculation.
     - minor
     - Each is compared at one point: ``idd_ua`` at t1c5 with two operating points of one amplifier and the bank's current (92.4594 against 92.4597 uA), ``ripple_mv`` on a stand-in with a known sine (1.9925 against 2 mV) and a pulse just outside its window.
     - ``tests/tcl/benches_decay.test``
   * - P10
     - Precharging as ``RE`` falls reads every stored 1 as 0, and the store's datasheet gave neither timing nor the write disturb of retention.
     - serious
     - The datasheet gives the bench's timing, the ``PRE_N`` hold and the retention's conditions.
     - ``tests/tcl/datasheet_store.test`` (words only)
   * - P11
     - The store's retention note counted the writes a held 0 stands from reads in a row of 1s; in a row of 0s it fails sooner.
     - minor
     - Condition stated; counts withdrawn.
     - ``tests/tcl/datasheet_store.test`` (words only)
