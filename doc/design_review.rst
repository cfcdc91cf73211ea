=====================
Design review of omegm
=====================

1 Findings
==========

The table below holds every finding of the reviews of the plan, with the case that showed it, its severity, the fix taken (or the reason for none) and the test or run that covers it. Findings DR1 to DR12 come from the first review, which worked its cases with short ngspice decks on the kit's models. Findings R2-1 to R2-4 come from a second review, which read the plan and the specification and simulated nothing; each of them held for the plan as written. A covering test that does not exist yet is marked "not built yet", and its block stays on ``signoff/pending``.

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
     - ``ripple`` row of the decay cell (not built yet)
   * - DR2
     - An off 0.15/0.13 um NMOS leaks 40 to 44 pA at ff; a 2 fF storage node holds about 20 us against 100 us.
     - serious
     - Budget at ff and 1.32 V: at least 15 fF with an NMOS write device, or 5 fF with a PMOS write device of L 1 um or more; write bitlines parked at a hold level; the retention bench runs 1 ms and prints a lower bound.
     - ``retention`` row of the store (not built yet)
   * - DR3
     - The OTA output range within 6 dB of peak gain at 1.08 V is 0.40 V for the planned stack, and at most 0.57 V for any ideal stack that keeps 60 dB.
     - serious
     - The output stack is sized against the swing bench's own definition; three recorded attempts on the extracted layout; recorded as out of reach with its best figure if none passes.
     - ``swing`` row of the OTA, run in every CI sign-off; the first layout misses it (see ``signoff/pending``); the attempts are not built yet
   * - DR4
     - With the planned lengths the OTA gain at 1.08 V is 59.6 to 59.9 dB before extraction; the NMOS side caps it near 64 dB when gm1 equals gm8.
     - serious
     - NMOS mirror at long length with gm8 below gm1; target 63 dB at ss and 1.08 V before extraction.
     - ``gain`` row of the OTA at tt, ss and ff and 1.08, 1.2 and 1.32 V in every CI sign-off
   * - DR5
     - Generators wrote committed views in place, so ``[[rebuilt]]`` would compare a file with itself.
     - serious
     - Every generator writes under ``build/``; committed copies live in ``views/`` and change only by ``make views``; sign-off reads the built netlist as the schematic.
     - ``signoff/ota.toml`` names ``build/netlist/ota.spice`` as the schematic; ``[[rebuilt]]`` entries not built yet (no committed views yet)
   * - DR6
     - The offset budget used one device's VT coefficient for a pair; a design sized to 4 mV at 3 sigma has 5.3 to 5.7 mV.
     - serious
     - Pair coefficients of 5.5 and 3.1 mV um plus current-factor terms; 3-sigma target 4.5 mV.
     - ``offset`` row (40 samples at 1.08 V) in every CI sign-off; ``make offset500`` and the prediction test not built yet
   * - DR7
     - Worst-case rppd and cap_cmim alone give a decay settling ratio of 1.21 against the bar of 1.3; 1/2 um switches add enough to reach 1.37 at ss and -40 C.
     - serious
     - Switches sized for Ron/R of at most 2 % at ss, 1.08 V and -40 C; settling measured against the simulated final value.
     - ``settling`` row of the decay cell and its crossing run (not built yet)
   * - DR8
     - The model comparison read extracted figures before any sign-off had run, so CI failed on every clean runner.
     - serious
     - ``make check-models`` runs after sign-off and fails when ``spec/values.csv`` is missing.
     - not built yet
   * - DR9
     - The decay DC budget assumed a loop gain of 40 everywhere; it is 19 at t1c7, and t1c5 loses 7.6 to 8.2 mV at 1.08 V to finite gain.
     - serious
     - A per-case budget; the integrator's OTA swing window reaches 0.85 V at 1.08 V; systematic offset of each OTA under 0.25 mV.
     - ``final_error`` row of the decay cell (not built yet)
   * - DR10
     - Halving a 0.13 um length leaves the model's range, and a quarter of the pair's fingers breaks ABBA unless the count divides by 8.
     - minor
     - Every OTA device at least 0.26 um long (the shortest is now 2 um); pair of 8 fingers per side; finger template with W and L as parameters, which widens the diffusion around contacts on fingers under 0.30 um.
     - ``faults`` check in every CI sign-off; both fault copies build and pass DRC and LVS; ``pair_quarter_width`` is caught, ``half_length`` is not yet (listed in ``signoff/pending``)
   * - DR11
     - The store's outputs came from a precharged sense inverter and were valid only during a read.
     - minor
     - One output latch for each column.
     - ``pattern`` bench of the store (not built yet)
   * - DR12
     - A 30 % band on gain in dB hides a gain error of eight times.
     - minor
     - Gain is compared as a ratio in V/V.
     - prediction test with a twice-too-high gain case (not built yet)
   * - R2-1
     - The decay cell needs ``A[5:0]`` and ``B[4:0]`` at once, but the store has a single 8-bit latch, so reading row 1 overwrites the ``A`` read from row 0.
     - serious
     - Two static output latches, ``QA`` loaded by reads of even rows and ``QB`` by reads of odd rows; ``QA[5:0]`` drives ``A`` and ``QB[4:0]`` drives ``B``; the pattern bench checks both. Written into the store's design notes.
     - ``pattern`` bench of the store (not built yet); listed in ``signoff/pending``
   * - R2-2
     - While one cell is read, every unselected cell of the column that holds a 1 pulls the read bitline up as a source follower; with seven fresh 1s a drooped 1 can stay above a mid-supply sense trip. The pattern never fills a column.
     - serious
     - Sense threshold set above the bitline level of a drooped 1 against seven fresh 1s, with margin for a stored 0; the pattern bench adds that read with storage nodes preset. Written into the store's design notes.
     - ``pattern`` bench of the store (not built yet); listed in ``signoff/pending``
   * - R2-3
     - The retention trip point came from a DC sweep, but a read is dynamic, so the retention of either a 1 or a 0 is overstated.
     - serious
     - Separate trip levels for a 1 and a 0 from transient reads at the 50 ns cycle with the storage node preset; a node that starts past its level reports 0 us. Written into the store's design notes.
     - ``retention`` bench of the store (not built yet); listed in ``signoff/pending``
   * - R2-4
     - The decay accuracy budget leaves out random offset. At t1c1 the integrator's offset reaches ``Y`` with a gain of 4 and the summer's with 2, so an OTA with 1.5 mV sigma gives 6.7 mV sigma at ``Y`` before any finite-gain error.
     - serious
     - The 3-sigma offset at ``Y`` is budgeted inside the 10 mV, by larger pairs or an offset trim, and checked by a 40-sample fixed-seed Monte Carlo of the worst cases. Written into the decay cell's design notes.
     - Monte Carlo row of the decay cell (not built yet); listed in ``signoff/pending``
