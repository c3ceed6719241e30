Design review
=============

The findings come from the document "Design review of the architecture", which reports a review of the plan made before any design work, from the specification and the plan alone, and a fix in the plan for each finding. The table keeps each finding, its fix, and the test or run that covers it. Where that test belongs to a part that is not built yet, the part is named and the item stands in ``signoff/pending``.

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
     - The slice and driver carry separate codes now. The ``zout`` row and both transistor searches come with the blocks bench (pending).
   * - R2
     - An open reference resistor was accepted, because every pair voted 2 and the weakest code was set with no failure.
     - Both end codes are checked before the search. Open, short and stuck comparator each report their own failure code.
     - Logic bench cases for an unconnected, a shorted Rref and a stuck comparator (pending with the logic).
   * - R3
     - The swapped decision was added without inverting it back. With an 8 mV offset the search set about 57 Ω.
     - The swapped decision is inverted, and the votes count "too strong", so they rise with the code.
     - Blocks bench comparison of the transistor comparator in both swap states, and logic bench cases with offsets of each sign (pending).
   * - R4
     - The comparator's offset window (14 mV sigma for one input pair) did not fit in the trim range at ss_hot.
     - Each StrongARM input device is built from parallel unit devices (at most 5 mV sigma), and the trim covers the corners plus the 3-sigma window.
     - ``zout_mismatch`` over fixed ``delvtrand`` seeds (pending with the mismatch bench).
   * - R5
     - Trimming only the FinFET part of a leg could not cover the resistor's spread, and 5 bits gave steps of 2.3 % to 3.7 %.
     - Whole sub-legs (resistor and FinFET) are switched by a 7-bit code that is linear in conductance, at least 2.6:1 in range, steps of at most 1.5 %.
     - ``sst_slice`` is built this way. The DC sweep of one slice leg (``bench/slice_dc_tb.sp``) reports the range and the largest step. The ``zout`` row follows with the blocks bench.
   * - R6
     - One retiming latch per lane cannot serve three taps, because the four rank 2 lanes change together.
     - Each lane is retimed by its own chain of latches for the pre, main and post taps.
     - ``ffe_mux`` holds the chains, and the lane runs with FFE on (pre 2, post 8), so the pre and post paths carry data in ``prbs_typical``. ``bench/ffe_mux_tb.sp`` checks all three taps against the sent bits.
   * - R7
     - The replica ran at VDD/2, while a driver leg runs at VDD/4, so the calibrated driver came out 2 % to 6 % low.
     - Rref is 4.5 kΩ against 3/4 VDD, and replica B uses two 1.5 kΩ resistors against VDD/2, so every replica leg carries VDD/4.
     - The DC sweep judges the leg at VDD/4. The replica against driver comparison comes with the blocks bench (pending).
   * - R8
     - The lane was too short to compare 127 bits, and the CPU time was counted for the lane alone.
     - The lane runs at least 300 UI, and every bench is budgeted.
     - The ``lane`` bench runs 300 UI of PRBS7 after the first launch (12.9 ns in all) and prints ``bits_compared`` (rows ``prbs_bits_typical`` and ``prbs_bits``).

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
     - ``bench/channel.sp`` holds the four 150 fF pad capacitors with fixed values. The ``return_loss`` row comes with the blocks bench.
   * - M4
     - The model counted the near-end pad twice, and an FFE-off run never exercised the pre and post paths.
     - The word-to-pad run drives the channel deck, and a second run at the chosen FFE setting gives the response.
     - ``model_agreement`` (pending with the model).
   * - M5
     - The user could not tell which ``clk_word`` cycle takes the 32-bit word.
     - ``word_take`` marks the cycles in which the word is taken.
     - Logic bench case for word alignment (pending with the logic).
   * - M6
     - A code found at 0 °C drifts as the FinFETs warm, while the replicas are off during data.
     - The register block can start a new calibration, and the datasheet gives the drift.
     - Blocks run with the code found at one temperature end and measured at the other (pending).
   * - M7
     - The nets between cells had no wire load, so the wire-load rerun would double nothing.
     - Each SPICE level carries one estimated wire capacitor on each net between cells, written with ``cap_scale``.
     - ``spice/transmitter.sp`` and the levels below it carry them. ``make wireload`` comes later (pending).
