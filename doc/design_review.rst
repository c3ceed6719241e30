Design review
=============

The findings come from the document "Design review of the architecture", which reports a review of the plan made before any design work, from the specification and the plan alone, and later reviews of the design as it was built, with a fix in the plan for each finding. The tables keep each finding, its fix, and the test or run that covers it. Where that test is not built yet, the table says so.

Every finding has a severity. A Serious finding breaks a function, a row of the specification or a run that sign-off needs. A Minor finding costs margin, a budget of the plan, run time or the reach of a check. The first review sorts its findings under the two headings, and the later tables give the severity in a column.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The pull-down leg had no reference. With the one off-chip resistor returned to VSS, a pull-down replica and the resistor both hold the divider at 0 V at every code, so the search fails or ends at a rail.
     - The pull-up is trimmed against Rref, then the pull-down against replica B (a pull-up leg at the found code stacked on the pull-down leg). ``pu_code`` and ``pd_code`` are separate ports of every slice.
     - The ``blocks`` bench sweeps replica A's pull-up and replica B's pull-down in transistors, the logic searches both on the model filled from them, and ``zout`` prints the pull-up and pull-down of both pins of the full driver at the found codes, at every corner.
   * - R2
     - An open reference resistor was accepted, because every pair voted 2 and the weakest code was set with no failure.
     - Both end codes are checked before the search. Open, short and stuck comparator each report their own failure code.
     - Logic bench cases for an unconnected, a shorted Rref and a stuck comparator, each with its failure code (``logic_bench``).
   * - R3
     - The swapped decision was added without inverting it back. With an 8 mV offset the search set about 57 Ω.
     - The swapped decision is inverted, and the votes count "too strong", so they rise with the code.
     - The ``blocks`` bench drives the transistor ``input_swap`` and ``strongarm`` in both swap states, at 3/4 VDD and VDD/2, with 2 and 5 mV of each sign, and counts the decisions that differ from the behavioural comparator (``comparator_differ``); the logic bench holds offsets of each sign.
   * - R4
     - The comparator's offset window (14 mV sigma for one input pair) did not fit in the trim range at ss_hot.
     - Each StrongARM input device is built from parallel unit devices (at most 5 mV sigma), and the trim covers the corners plus the 3-sigma window.
     - ``zout_mismatch`` over 8 fixed ``delvtrand`` seeds a corner, 48.37 to 51.44 Ω, and ``comparator_offset_sigma_mv`` in ``mismatch``. The sigma is 2.85 to 4.55 mV at tt and ss but 6.27 and 6.61 mV at the fast corners, which stands in ``signoff/pending``.
   * - R5
     - Trimming only the FinFET part of a leg could not cover the resistor's spread, and 5 bits gave steps of 2.3 % to 3.7 %.
     - Whole sub-legs (resistor and FinFET) are switched by a 7-bit code that is linear in conductance, at least 2.6:1 in range, steps of at most 1.5 %.
     - ``sst_slice`` and ``replica_leg`` are built this way. The ``blocks`` bench sweeps the replica legs over all 128 codes at every corner and prints the margin at both ends and the largest step; ``zout`` at every corner.
   * - R6
     - One retiming latch per lane cannot serve three taps, because the four rank 2 lanes change together.
     - Each lane is retimed by its own chain of latches for the pre, main and post taps.
     - ``ffe_mux`` holds the chains, and the lane runs at the FFE setting that the model chooses (pre 2 or 3, post 8), so the pre and post paths carry data in ``prbs_typical`` and ``prbs``. The tap-path testbench (``make tap-path``) checks every tap line against the sent bits and prints the retiming setup and hold slack at every corner.
   * - R7
     - The replica ran at VDD/2, while a driver leg runs at VDD/4, so the calibrated driver came out 2 % to 6 % low.
     - Rref is 4.5 kΩ against 3/4 VDD, and replica B uses two 1.5 kΩ resistors against VDD/2, so every replica leg carries VDD/4.
     - The ``blocks`` bench prints the replica's impedance at the found codes (``replica_pu_ohm``, ``replica_pd_ohm``) beside the driver's at every corner. Replica B's legs carry 0.228 VDD at ss and 0.276 VDD at ff, because its on-chip resistors follow ``res_scale`` (design notes).
   * - R8
     - The lane was too short to compare 127 bits, and the CPU time was counted for the lane alone.
     - The lane runs at least 300 UI, and every bench is budgeted.
     - The ``lane`` bench runs PRBS7 until 10.0 ns, which leaves 144 compared bits at the latest corner, and prints ``bits_compared`` (rows ``prbs_bits_typical`` and ``prbs_bits``).

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - M1
     - The latency budget left out one word clock less the clock return.
     - The budget is recounted (about 27.5 UI for the first bit), and the figure reads the word's first bit.
     - ``latency_ui`` reads bit 0 of the word, and the lane also prints ``latency_last_ui`` for bit 15.
   * - M2
     - The energy budget used the driver with FFE off, where opposing slices do not conduct.
     - The driver is budgeted at the largest FFE setting.
     - ``energy_pj_per_bit`` is measured at the lane's own FFE setting.
   * - M3
     - Return loss would fail if the 150 fF pad capacitance were scaled with ``cap_scale``.
     - The pad capacitance is part of the fixed channel deck.
     - ``bench/channel.sp`` holds the four 150 fF pad capacitors with fixed values, and the ``blocks`` bench reads the value from it. The driver added 150 to 174 fF a pin against the 30 fF budgeted, and ``return_loss`` missed at 6.3 dB until each sub-leg shared one resistor between its two switches (design notes); it is now 8.5 to 8.7 dB.
   * - M4
     - The model counted the near-end pad twice, and an FFE-off run never exercised the pre and post paths.
     - The word-to-pad run drives the channel deck, and a second run at the chosen FFE setting gives the response.
     - The word-to-pad runs of the ``blocks`` bench drive the channel deck, the model's channel is the pad-to-receiver transfer, and the eye comes from a second run at the chosen setting. ``model_agreement`` at every corner.
   * - M5
     - The user could not tell which ``clk_word`` cycle takes the 32-bit word.
     - ``word_take`` marks the cycles in which the word is taken.
     - Logic bench case ``word_alignment`` (``logic_bench``).
   * - M6
     - A code found at 0 °C drifts as the FinFETs warm, while the replicas are off during data.
     - The register block can start a new calibration, and the datasheet gives the drift.
     - ``make drift``: the codes found at each temperature end, measured at the other, move ``zout`` by at most 2.41 Ω (ss, 53.27 Ω).
   * - M7
     - The nets between cells had no wire load, so the wire-load rerun would double nothing.
     - Each SPICE level carries one estimated wire capacitor on each net between cells, written with ``cap_scale``.
     - ``spice/transmitter.sp`` and the levels below it carry them. ``make wireload`` doubles those of the mux4 outputs, tap lines, driver and pads and prints each margin's shift at tt, ss_hot and ss_cold.

Review of the first lane
------------------------

The same document reports a second review, of the first transistor lane as built: its leaf netlists, SPICE levels and lane deck, short runs of the clock buffers, ``ffe_mux`` and three slices at tt and ss_hot, and a timing study of the lane deck at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - Serious
     - At ss_hot a one-UI pulse on a main slice's ``drive_n`` shrank to 5.5 ps, because the tap reached the complement node through a stacked tristate with its data input at the rail. Isolated bits of lanes 1 and 2 were lost.
     - Both pins of a slice use the same selector, with the static select at the rail side and the data next to the output.
     - The tap-path testbench (``make tap-path``) prints the narrowest one-UI pulse at ``drive_p`` and ``drive_n`` of a main, a pre and a post slice at every corner.
   * - L2
     - Minor
     - One pin went through a pass gate and the other through an inverting tristate, so the padp to padn drive skew reached 12 ps in main slices and 15.7 ps, of the other sign, in pre and post slices.
     - Each tap comes as a true and a complement line from two mux4 fed by the retiming latch's two outputs. Pre and post slices take the complement line.
     - The tap-path testbench prints the worst drive skew at every corner.
   * - L3
     - Serious
     - Every slice loaded all three tap lines, about 60 fF a line, and the tap buffer gave 33 ps one-UI pulses at ss_hot.
     - Each tap line is split into segments of 15 slices, each driven by its own ``tap_buffer``.
     - The tap-path testbench, and the lane at every corner.
   * - L4
     - Minor
     - The mux4's combining tree was lopsided (41 to 42 ps pulses in window 0 against 35.4 ps in window 2 at ss_hot), and the rvt retiming latches took ``ck`` and ``ckb`` from separately buffered phases.
     - A symmetric combining tree, and lvt retiming latches (``retime_latch``) that make their complement clock locally.
     - The tap-path testbench prints the mux4 window spread and the worst retiming setup and hold slack at every corner.
   * - L5
     - Minor
     - The block testbenches drove ideal clocks and fixed loads that did not follow ``cap_scale``, so their passes said nothing about the pulse inside the slice.
     - Block testbenches take their clocks through the clock buffers and load each block with its next stage.
     - The tap-path testbench uses the real clock buffers, ``ffe_mux`` and slices on every tap-line segment.
   * - L6
     - Serious
     - The lane cost about 10 CPU s a bit, 81 % of it in the 30 slices, and an ``m=`` on the X line is not applied to the OSDI devices.
     - Every data-carrying run uses the driver grouped by segment and tap, with ``m={mult}`` on every element line of ``sst_slice``.
     - ``make group-check`` compares the grouped and the 30-slice driver at tt, and the lane prints its ngspice CPU time (``cpu_seconds``).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - Serious
     - A driver grouped by tap alone would let one tap buffer drive 30 slices and leave its twin on a bare wire.
     - The driver is grouped by segment and tap from the slice map (FFE off gives two instances of 15, pre 4 and post 8 gives four).
     - ``make group-check`` at FFE off and at pre 4 and post 8, rerun whenever ``sst_slice``, ``ffe_mux`` or the slice map changes.
   * - P2
     - Serious
     - A logic bench that read the calibration model filled by another bench would fail in a clean clone, where signoff runs benches in emptied folders.
     - The logic bench gives the model its own parameters for each case and reads no other bench's file.
     - ``logic_bench`` in a clean-clone CI run.
   * - P3
     - Minor
     - The separate true and complement chains add about 0.8 ps sigma of skew under mismatch, 2.4 ps at 3 sigma.
     - The mismatch bench reports the skew over its seeds on one segment of ungrouped slices.
     - ``mismatch`` prints ``drive_skew_sigma_ps`` and ``pulse_at_3sigma_ps`` at every corner. The sigma is 1.70 and 1.74 ps at the slow corners, and the pulse at nominal skew plus 3 sigma 32.9 ps against 34 ps, which stands in ``signoff/pending``.
   * - P4
     - Minor
     - The run-time budget was low by half, because ``lane`` repeated the word-to-pad runs of ``blocks``.
     - The ``lane`` bench deconvolves its own run, and the budget counts faults, flow and logic.
     - CI's run time, recorded in the README's Run cost section at every landing. The ``lane`` bench deconvolves its own run and prints ``bench_cpu_seconds``.

Review of the calibration and the driver's pad
----------------------------------------------

The calibration cells and level, the shared-resistor slice, and the ``blocks`` and ``lane`` benches were given to one reviewer with no part in them, with the specification, the plan and the earlier findings. The review was made by reading the sources and the stored outputs of the runs at tt and ss_hot, and by arithmetic on them, with no simulation of its own. It did not cover the tap path at ss_cold, ff_hot and ff_cold after the slice change, return loss and impedance with FFE on, the crossed corners, the mismatch bench or the logic's sequences outside calibration.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - Serious
     - The transistor calibration level decided no row. The codes come from the logic's search on the model, which is filled from ``replica_leg`` alone and from a comparator check without ``calibration_select``, and the level ran only at the balance and found codes, where a leg that looks too strong votes 2 as the model does. With the reference gates of ``calibration_select`` swapped, or replica B's pull-down wired to ``pu_code``, every row still passed at tt, while the logic would have reported an open reference.
     - The level also runs at both ends (pull-up weakest with pull-down strongest, and the reverse), at the found codes and one code below, and every comparison more than 0.3 mV from balance in the model is judged against the model. A vote that differs, an unsettled comparison or a comparator case that differs ends the bench with an error, so no row is printed from a broken level.
     - ``cal_votes_judged`` and ``cal_vote_mismatches`` in ``blocks`` and ``lane`` at every corner. The planted fault ``replica_b_pulldown_code`` wires replica B's pull-down to ``pu_code`` and must fail ``zout_mismatch``, whose bench takes each seed's replica tables from the calibration level itself.
   * - C2
     - Serious
     - The pad budget of 30 fF from the driver is stale. The driver adds 53 to 60 fF a pin at 12.5 GHz, which gives 8.50 dB at ff_cold, 8.16 dB at 55 Ohm and about 7.8 to 8.2 dB with the pad bus doubled as the wire-load rerun does.
     - The budget now carries the measured load. The wire-load rerun prints the return-loss shift.
     - ``return_loss`` at every corner, and ``make wireload``, which gives 8.26, 8.20 and 8.08 dB at tt, ss_hot and ss_cold with the wires doubled.
   * - C3
     - Minor
     - The impedance budget took half a step of rounding. With an offset under one step both search edges coincide, so the first code above balance is set: at tt the pull-up balance is 48.08 and code 49 is set, 0.92 of a step.
     - The budget counts a whole step (1.26 % at most), which takes the pull-down total from about 6 % to about 6.5 % of 50 Ohm.
     - ``pu_balance_code`` and ``pd_balance_code`` beside the found codes, and ``zout``, at every corner.
   * - C4
     - Minor
     - The lane repeats the full driver's impedance, return loss, swing and boost, which no lane row reads, and the sweep and comparator check run one after the other; with ten transistor jobs of 14 to 20 minutes on 8 cores CI takes at least 28 minutes before mismatch, faults and flow.
     - Kept: the lane repeats the whole ``blocks`` bench but its second word-to-pad run, and the driver steps cost about 40 CPU s of about 1,150.
     - ``bench_cpu_seconds`` of the lane and CI's time in the README's Run cost section.
   * - C5
     - Serious
     - The comparator's offset ramp spans only 1.5 mV each side, while the design's offset is about 4 mV sigma, so most mismatch seeds would find no decision change.
     - The mismatch bench must widen the ramp or search by bisection.
     - The mismatch bench finds each seed's offset by an 8-step successive approximation over ±31.75 mV, to 0.25 mV.

Review of the built design
--------------------------

The same document reports a review of the landed design by three reviewers, one for the transistor circuits and their measurements, one for the model and the logic, and one for the sign-off and the written claims. They read the sources and made short runs in copies of the project: replica sweeps at the crossed corner, the full driver at the lane's FFE settings, an independent statistical eye, a noisy comparator around the RTL and a deconvolution of known responses. The statistical eye agreed with the independent one within 1.2 mV, the deconvolution recovered the known responses within 0.13 % of the peak, and the flow's slacks were reproduced exactly.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - Serious
     - At ``cross_ss_hot_rc_low`` the pull-up fell by 0.15 % at every carry into bits 3 to 6, whose weights come to 0.81 of binary there, so the calibration model refused the sweep. The two-fin switch on weight 3 that the design notes proposed moved the fall to the carries into bits 4 to 6, at about 1 %, and made the pull-down fall by 0.7 % as well.
     - Every coded sub-leg keeps the same share of switch in its resistance, and the low weights stack unit switches in series (2, 4 and 8 on weights 2, 1 and 0, which gave rises of 0.78 to 0.89 % at every carry there).
     - ``make crossed`` holds ``pu_smallest_step_pct`` and ``pd_smallest_step_pct`` above 0 at every crossed corner: on the stacked slice the smallest steps are +0.755 and +0.762 % at ``cross_ss_hot_rc_low``, where the calibration now runs (codes 45 and 40), and at least +0.658 % at the others (record ``doc/runs/crossed.csv``). The replica sweep of ``blocks`` prints the smallest step at every locked corner.
   * - V2
     - Serious
     - The driver adds 51 to 57 fF at each pad against the 30 fF budget of M3. Return loss is 8.55 dB at worst with FFE off, 8.42 to 8.50 dB at the lane's FFE settings at ss, and 8.08 dB at ss_cold with doubled wires and FFE off, so the FFE settings and doubled wires together fall under 8 dB. Impedance and return loss were measured with FFE off alone.
     - Return loss and impedance at every driver state that the lane uses, also with doubled wires in ``make wireload``, and the driver's pad capacitance printed and held to 30 fF.
     - ``return_loss`` and ``zout`` at every driver state that the lane uses at every corner, and ``make wireload`` over the same states at tt, ss_hot, ss_cold and ff_cold. ``blocks`` prints the driver's own capacitance, taken on its side of the pin inductor, at every state; it stays at 55 to 63 fF against 30 fF after three recorded attempts (``signoff/pending``).
   * - V3
     - Serious
     - With 0.5 to 1 mV rms of comparator noise, 3 or 4 of 40 calibrations ended 26 steps weak (64 Ω a pin) with failure code 0. When the two search edges cross by one code, their spacing is computed without its borrow and wraps to 127.
     - The spacing keeps its borrow, the midpoint alone is taken when the edges cross, and the calibration model carries seeded comparator noise.
     - ``logic_bench``: a case with 1 mV rms of comparator noise at the ss_hot legs, restarted at 20 fixed seeds, prints each restart's distance from balance and holds its 3-sigma band, and a case with the borrow removed ends 26.4 steps weak (design notes). Offsets of ±20 mV are cases of their own, on the nominal legs.
   * - V4
     - Minor
     - The reconvolution check compares the run with the truncated response, so it reads about 3 % on an exact extraction and 3.6 % with a 5 % echo aliased into the window, and nothing acts on the figure.
     - The untruncated window is checked against a stated limit and fails above it, and the truncation's loss is printed apart.
     - The model fails a run whose untruncated window reconvolves it with more than 4 %, a limit set from the transistor runs, and prints ``truncation_loss_pct`` apart; a test with an 8 % echo outside the window fails the check, and a known response passes it. With the wires doubled at ss_hot the wire-load lane reads 4.34 % and gives no model figure (``signoff/pending``).
   * - V5
     - Serious
     - The replica B fault was never caught in a whole run, because the mismatch bench stopped at ss_cold in the release run, and CI did not plant it.
     - The fault is caught by an own command that runs the calibration at tt, so that CI plants all four faults.
     - The fault's command, ``python3 -m bench.blocks --corner tt --calibration-only``, sweeps the replicas, checks the comparator, runs the logic's search on the model and holds the transistor level to it. On a patched copy it stops with "the transistor calibration disagrees with its model" (2 of 14 judged votes differ), and it passes on a clean copy. CI plants it with the other three faults, and the CI run and the release run on commit a15955c caught it.
   * - V6
     - Minor
     - The comparator's nominal offset reads 0 by construction, because the ramp's two middle points lie at ±0.1 mV. The comparator and calibration decks take their clocks from ideal sources. The replica's chord is compared with the driver held at the same voltage, so the two agree by construction. ``signoff/pending`` left out the stretch latency and three budgets of the plan that are missed.
     - The systematic offset is printed with its resolution, every bench source has a source resistance, the replica and the driver are compared at their own operating points, and the pending list holds every unmet figure.
     - ``signoff/pending`` holds the stretch latency, the plan's latency budget, CI's run time and the mismatch bench's run time. ``blocks`` prints the offset with the ramp's resolution (0.04 mV) and a planted 3 mV offset that the swapped pair must cancel, every comparator, calibration and latch bench source drives through a source resistance, and the driver's chords under its load are compared with replica A into the reference resistor and replica B at its own midpoint.

Review of the plan for margins and the export
---------------------------------------------

The same document reports a review, by reading and hand calculation, of the plan's fixes for V1 to V4, the IBIS-AMI export and the run time. It found equal switch shares, the 30 fF budget, the midpoint rule for crossed edges and the calibration fault's own command sound.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - Serious
     - The AMI model was to hold the symbol response, which already contains the one-UI hold, so a simulator would apply the hold twice. That is 3.9 dB more loss at 12.5 GHz, and the eye of a rough 14 dB case fell to 45 %.
     - The model stores the impulse response, the first difference of the step response.
     - ``tests/test_ami_model.py`` sends a one-UI pulse through ``AMI_Init`` and, in unequal chunks on a fresh instance, through ``AMI_GetWave`` of the built library through pyibis-ami, at every corner at FFE off, the default setting and pre 4 post 8, and on 1.25 and 5 ps grids. Each must give the symbol response back within 1 % of its peak. CI runs it.
   * - W2
     - Serious
     - A check of the export over the channel fit cannot see the IBIS half. The ``[Ramp]`` edge would be counted twice (1.4 dB at 12.5 GHz for a 12 ps edge), the reference load lacks the pad, and a free corner list lets tt's response run on ss_hot's IBIS column, 13 % high.
     - The reference-load response is deconvolved by the IBIS half alone, the export is checked as a simulator runs it over a Touchstone file of the channel deck, and the corner follows the format's own corner names.
     - ``make ami-check`` drives the four-port Touchstone file of the channel deck with the IBIS half and passes the far-end response through ``AMI_Init`` with the corner as the simulator's IBIS column. Against an independent transistor word-to-pad run at pre 4 and post 8 at each corner, the noiseless far-end eye differs by +0.39 to +1.11 % in height and -1.09 to -1.91 % in width (``doc/runs/ami.csv``, schematic transistors against the export).
   * - W3
     - Serious
     - A series inductor of 100 to 200 pH makes the pad admittance read 13 to -28 fF, so it meets any capacitance budget, and its 1.6 to 2.4 Ω lie outside the calibration loop, which takes ``zout`` to 55.4 Ω.
     - The driver's capacitance is measured on its side of the inductor, L and R are written as pin parasitics, and the replica legs carry 30 times that resistance.
     - ``zout`` at every corner, with the replica legs carrying 47.1 Ohm (30 times the inductor's 1.57 Ohm) in series; ``blocks`` measures the driver's capacitance on its side of the inductor, and ``make crossed`` spreads the inductor by ±10 % (return loss 11.55 to 13.39 dB).
   * - W4
     - Serious
     - At ss_hot a pull-down step is 0.55 mV at the comparator, so 1 mV rms of noise is about two steps (a quarter of noisy calibrations end more than a step off, and 3.3 to 3.7 steps at 3 sigma). The FFE settings move the legs' operating point by about 4 %. With the 6 % budget the total is 12 to 13 % against the 10 % of ``zout``.
     - The comparator's noise is estimated and stated, comparisons are averaged or the comparator quietened until the noise term is under 1 %, and a replica operating point between the FFE-off and FFE-on voltages is considered.
     - ``zout`` at every driver state that the lane uses, at every corner. ``make comparator-noise`` estimates 0.50 mV rms for the StrongARM at tt and 0.56 to 0.65 mV at ss_hot, and 1.53 to 1.83 mV with its selection and swap gates in front. The logic takes each vote as the majority of 31 comparisons, and its noisy case holds 3 sigma to 0.44 % and 0.97 % of the leg at 1 mV rms; at the measured 1.8 mV that is not shown, and the item stands in ``signoff/pending``.
   * - W5
     - Minor
     - The faults run after the benches, so the longest lane bench and the ``eye_height`` fault's ``blocks`` rerun make a critical path of 39 minutes on any number of cores, and the export's runs would add about 10 minutes.
     - Shorter word-to-pad runs, a lane bench that runs only what it needs, and the export's transistor runs kept out of CI.
     - CI's time, recorded at the time in the README and in ``signoff/pending`` and now in the design notes (Earlier run times): 90.5 minutes on commit 266411b (benches 4,357 s, faults 1,002 s), after 103.6 minutes on a15955c and a submission before that which ran past 120 minutes. The lane bench takes the calibration and the FFE-off run from ``blocks`` (``bench/shared_runs.py``) and runs nothing else of it, ``blocks`` starts its chosen-setting run beside the FFE-off run, the word-to-pad runs stop at 6.25 ns (``doc/runs/word_to_pad_stop.csv``), each driver state is one sweep on one operating point, the mismatch bench's drive skew moved to ``make mismatch``, the flow runs on four threads, and the export's transistor runs stay in ``make ami``. CI stayed past its 45 and 30 minutes then: the cuts tried after 266411b (design notes) were not kept. ``bench/shared_runs.py`` is gone since (X7), and the clean-clone CI run on d6b1c97 took 26.7 minutes (README, Run cost).

Review after the margins and the export
---------------------------------------

The same document reports a review of the landed design after the margins, the export and the run-time work, made by reading the leaf netlists, the SPICE levels, the RTL, the benches and the records, with short runs in copies: the transmitter core with split supplies at tt, ss_hot and ff_cold for stage times and energy, the full driver at ss_hot on ss_cold's codes, the logic's reference search at the measured comparator noise, the lane deck in 3 ns windows with counts of equations, iterations and instructions, and the exported library through pyibis-ami and PyBERT.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - Serious
     - Latency is fixed against ``clk_word``, but the rank 2 lanes reach the cb0 sampler only 16 to 21 ps after it closes at ff_cold. A slip there moves all four lanes by exactly 4 UI with no bit error, which the 48 UI row would not see. Every lane releases reset at one offset, and the dividers start on whichever cb90 rise follows the asynchronous reset.
     - Margin of 20 ps at every rank and retiming handoff, and the reset retimed onto a clock phase inside the IP.
     - The handoffs: a cb270 latch ahead of each cb0 sampler, one phase a latch on lanes 1 to 3 and lane 2's tap latches a phase later give every handoff at least 52.1 ps of hold and 32.0 ps of setup at the five corners (``make tap-path``, record ``doc/runs/tap_path.csv``); the doubled serializer wires at both fast corners are not run, and ``signoff/pending`` keeps ``latency.handoff_hold``. The reset is not retimed in the product, and ``signoff/pending`` keeps ``latency.reset_phase``.
   * - X2
     - Minor
     - About 29 of the 36 to 37.5 UI of latency is waiting, for rank 1's capture, in rank 1's flip-flop and half-cycle latch, and at rank 2.
     - Latch muxes that take one input from the master latch and send the other through one latch.
     - ``mux2_latch`` is a latch mux at both ranks, and the lane measures 24.09 to 25.55 UI at tt, ss_hot and ff_cold (design notes, Waiting in the serializer). Rank 1 on the falling edge would give about 17 UI but leaves the routed logic 6.94 ps short at the slow corner. ``signoff/pending`` keeps ``latency.aim_24ui``.
   * - X3
     - Serious
     - Calibrated at ss_cold and run at ss_hot, the full driver reads 55.18 Ω at pre 2 post 8 and 55.27 Ω at pre 4 post 8, out of the ``zout`` row, and a restart stops data for about 27 µs.
     - Background calibration, with each driver code moved one step at a time at a word boundary.
     - Not built. ``signoff/pending`` lists ``drift.ffe_states``.
   * - X4
     - Serious
     - The comparator path measures 1.71 to 1.83 mV rms at ss_hot, but the logic's noise case assumes 1 mV. At 1.83 mV the search's 3-sigma error is 0.93 % of the leg on the pull-up and 1.14 % on the pull-down.
     - The measured noise in the logic's case, and a quieter comparator path or longer votes.
     - Not built. ``signoff/pending`` lists ``calibration.comparator_noise`` with these figures.
   * - X5
     - Minor
     - The clock buffer is sized and benched for 15 fF, but each phase drives 228 mux4 gate fins, 7 latch clocks and 9 fF of wire, with 21 ps edges at ss_hot.
     - The divider and serializer benches load the buffer with its real phase load.
     - ``bench/div2_tb.sp`` and ``bench/serializer_tb.sp`` load each phase with six ``mux4``, its latch clocks and 9 fF of wire; the edges read 10.0 to 20.7 ps (transistors). The buffer is not resized, and ``signoff/pending`` keeps ``clock_buffer.real_load`` open with the figures.
   * - X6
     - Minor
     - The export's step response ripples at the UI by 0.89 % at tt, 5.66 % at ss_hot and 0.86 % at ff_cold, and its gain above 25 GHz is up to 2.2 times the gain just below, because PRBS data leaves the bit rate's multiples free in the deconvolution.
     - The free frequencies are held, or the response is taken from a run that excites them.
     - ``tests/test_ami_export.py`` holds, at every corner, the exported filter's gain above 25 GHz at or under its gain just below, and the step response's ripple at the UI under 0.5 % of its final value (IBIS-AMI export).
   * - X7
     - Serious
     - The ``blocks`` and ``lane`` benches shared their calibration and FFE-off runs through ``build/shared``, and a fault's copy took clean results wherever the key missed a file that the step read.
     - No result passes between benches or runs, and the work is cut by design instead.
     - ``bench/shared_runs.py`` and every cache are removed. Each bench runs its own calibration search in its own folder, and the driver's states run in every measurement (``tests/test_driver_bench.py``). The clean-clone CI run has no ``build/shared``.
   * - X8
     - Minor
     - CI ran 20 to 28 ngspice processes on 8 cores and took 90 to 104 minutes, with about half the lane's work in the serializer, clock and tap path, a third in the grouped driver and a sixth in the kit launch flops with their parasitic networks.
     - A work budget for CI, launch flops without parasitic networks, a lane as short as its 127 bits allow and one word-to-pad run in ``blocks``.
     - ``make test`` ends by printing every bench's and fault's CPU seconds, wall time and wait for a core, the total and the longest chain (``bench/run_cost.py``), and the README records them for the clean-clone CI run; every ngspice run and the flow take the machine's cores first (``bench/cores.py``). The clean-clone CI run on d6b1c97 took 8,851 CPU s, a longest chain of 539 s and 26.7 minutes.

Review of the changed plan after X1 to X8
-----------------------------------------

The plan's changes for the CI budget, the training run, the latency, the background mode and the export were reviewed by reading and hand arithmetic. Superposition of one slice's pulse was found good enough (boost 13.87 to 13.91 dB against an ideal 13.98 dB), and the latency arithmetic right.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Y1
     - Minor
     - The budget's shares exceeded its total, the calibration decks alone took 936 to 1,067 CPU s a corner, and a ``blocks`` run with the post-tap fault's rerun behind it made a chain of about 60 minutes.
     - A total of 14,400 CPU s with shares from measured step costs, a serial chain of at most 12 minutes a bench, and a lane that runs at the setting held in its source, with a ``blocks`` row holding the model's choice to it.
     - Row ``ffe_choice`` (``blocks.ffe_choice_differs``) at every corner; the lane's settings in ``bench/lane.py``; CI's printed totals and chains.
   * - Y2
     - Serious
     - One training run with all taps on hides a tap's polarity, since least squares returns a short filter that reconvolves the run exactly, and an eye judged at another setting than the one trained can then read normal.
     - Train at the lane's setting and judge the eye there from the run's own response, and hold the pulse's level to the full driver's static FFE-off level, which passes through no tap.
     - Row ``pulse_level`` (``blocks.pulse_level_ratio``) at every corner, the post-tap fault caught by ``eye_height`` on the ``blocks`` chain, and ``tests/test_model_ffe.py``, where a flipped post or pre tap reads 1.4 to 2.6 times the level.
   * - Y3
     - Serious
     - The replicas and the slices share one code bus, so a background search would drive the pins from about 25 to 75 Ω mid-data, a one-step change at a binary carry can pass through code 0 or 127, and ngspice holds the temperature through an analysis.
     - Own search codes for the replicas, the driver's codes retimed onto one clock edge, and the drift walk on the calibration model filled at both temperatures.
     - Not built. ``signoff/pending`` lists ``drift.ffe_states``.
   * - Y4
     - Serious
     - The 20 ps handoff rule already fails at three handoffs, which the latch-mux change does not move, ``make wireload`` doubles no serializer net and skips ff_hot, and a reset sweep read from ``clk_word`` cannot fail.
     - Move a retiming stage by a phase where a hold is short, run the handoff deck at both fast corners with the serializer's wires doubled, and read the reset sweep from the phase of ``ck1g5625`` against ck0 and the latency from the launch edge.
     - Not built. ``signoff/pending`` lists ``latency.handoff_hold`` and ``latency.reset_phase``.
