Design notes
============

These notes describe the blocks of notch-relay and how each bench works, with the figures that the datasheet does not hold, and then give each failure met while building, with its cause and its fix.

Benches and method
------------------

The datasheet (Specification) gives the binding rows from the clean-clone CI run on commit d6b1c97, and its later sections give the records of the characterisation runs made outside CI. The figures here are those that the datasheet does not hold, each with the run that made it.

Blocks
~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Level
     - Source
     - Function
   * - clock_buffer
     - leaf
     - ``xschem/clock_buffer.sch``
     - non-inverting buffer for one 6.25 GHz phase
   * - div2
     - leaf
     - ``xschem/div2.sch``
     - static divide-by-two with asynchronous reset
   * - dlatch
     - leaf
     - ``xschem/dlatch.sch``
     - clocked CMOS D latch, transparent while ``ck`` is high
   * - mux2
     - leaf
     - ``xschem/mux2.sch``
     - clocked 2:1 selector
   * - retime_latch
     - leaf
     - ``xschem/retime_latch.sch``
     - lvt D latch with ``q`` and ``qb``, its complement clock made inside, transparent while ``ck`` is high
   * - mux4
     - leaf
     - ``xschem/mux4.sch``
     - quarter-rate 4:1 selector, each 1-UI window a NAND3 and a NOR3 of the data and two adjacent phases onto one shared output stage
   * - tap_buffer
     - leaf
     - ``xschem/tap_buffer.sch``
     - two-inverter buffer from a mux4 onto one 15-slice segment of a tap line
   * - sst_slice
     - leaf
     - ``xschem/sst_slice.sch``
     - identical tap selectors on both pins, predriver, trimmed legs in which each sub-leg is a pull-up and a pull-down switch into one resistor, every switch 30 % of its coded sub-leg, with one-fin devices stacked below weight 3; ``mult`` sets the number of parallel slices
   * - replica_leg
     - leaf
     - ``xschem/replica_leg.sch``
     - one slice's pull-up and pull-down legs, the same sub-legs and predriver gates, each leg enabled on its own, in series with 30 times the pin inductor's resistance
   * - input_swap
     - leaf
     - ``xschem/input_swap.sch``
     - transmission-gate swap of the comparator inputs
   * - strongarm
     - leaf
     - ``xschem/strongarm.sch``
     - StrongARM latch with an SR latch on its output, each input device 16 parallel 2-fin units
   * - calibration_select
     - leaf
     - ``xschem/calibration_select.sch``
     - selects replica A and 3/4 VDD or replica B and VDD/2 onto the comparator, and switches off the reference string
   * - mux2_latch
     - SPICE
     - ``spice/mux2_latch.sp``
     - one latch on one input, two latches on the other, then mux2
   * - serializer
     - SPICE
     - ``spice/serializer.sp``
     - clock buffers, dividers, ranks 1 and 2
   * - ffe_mux
     - SPICE
     - ``spice/ffe_mux.sp``
     - retiming latch chains, a true and a complement mux4 for each tap, twelve segment tap buffers
   * - driver
     - SPICE
     - ``spice/driver.sp``
     - 30 sst_slice on the two pad buses, 15 on each tap-line segment, and a 200 pH pin inductor from each bus to its pad
   * - transmitter_core
     - SPICE
     - ``spice/transmitter.sp``
     - serializer and ffe_mux, out to the twelve segment lines
   * - calibration
     - SPICE
     - ``spice/calibration.sp``
     - replica A against the off-chip reference, replica B (a pull-up over two 1.5 kOhm resistors over a pull-down), the 3/4 VDD and VDD/2 reference string, the selection, swap and comparator
   * - transmitter
     - SPICE
     - ``spice/transmitter.sp``
     - the IP top: transmitter_core, driver and calibration
   * - logic
     - SystemVerilog
     - ``rtl/``
     - word mux, PRBS7 and PRBS31, impedance calibration, bring-up sequencer, FFE taps, registers (top ``tx_logic``, described in the Transmitter logic README)

Leaf cells are xschem schematics drawn with the project's own ASAP7 device symbols (``xschem/asap7/``), which write the junction areas and perimeters from the fin count and a multiplier ``m``. Every leaf schematic but ``xschem/dlatch.sch`` is written by a script in ``xschem/generate/`` through one schematic writer, so you edit the script, not the ``.sch`` file. The D latch is drawn by hand. Every local net carries 0.15 fF, and every level above the leaf cells carries one estimated wire capacitor on each net between cells. Resistors and capacitors are ideal and follow the corner through ``res_scale`` and ``cap_scale``. The channel (``bench/channel.sp``) and the AC-coupled receiver (``bench/receiver.sp``) belong to the testbench, not to the IP.

Every element line of ``sst_slice`` carries ``m={mult}``, because ngspice applies an ``m=`` on the X line to the plain resistors and capacitors but not to the OSDI FinFETs. Slices on the same segment and tap are the same circuit on the same nodes, so a transistor run that carries data uses the driver grouped by segment and tap (``grouped`` in ``spice/generate/driver.py``, from the slice map in ``model/slice_map.py``). That is two instances of 15 with FFE off and four at pre 4 and post 8. The IP's driver keeps its 30 slices.

The blocks bench
~~~~~~~~~~~~~~~~

The ``blocks`` bench (``bench/blocks.py``) works at one corner from the sign-off's corner header and leaf netlist and the SPICE levels, in this order:

1. The calibration search (``link_setup.search``). The replica legs are swept over their codes with VDD/4 across each, and the transistor ``input_swap`` and ``strongarm`` are clocked in both swap states against the behavioural comparator of the logic bench, which gives each level's offset. The calibration level gives the references as the comparator sees them, and the RTL runs its bring-up in Icarus under cocotb on the calibration model filled from these (``bench/logic/calibrate.py``). The bench prints ``pu_code``, ``pd_code`` and ``cal_failure_code``, the range margins and the largest step, and fails if the calibration fails.
2. The held calibration (``link_setup.calibrate``). The transistor calibration level is held against the model at both end codes, one code below and at the found codes, and a planted 3 mV comparator offset must be cancelled by the swapped pair. The bench fails if a transistor vote differs from the model's (``cal_vote_mismatches``).
3. One training run, beside steps 2 and 4. This is a word-to-pad run (the lane deck, 6.25 ns, driver grouped, into the channel deck) at the FFE setting that the lane holds for the corner (``SETTINGS`` in ``bench/lane.py``). The model deconvolves the run's response (the run fails if the untruncated window reconvolves the bits with more than 4 % error) and gives ``eye_height_mv`` and ``eye_width_ui`` at that setting from the untruncated window, so the truncated tail's level stays in the eye. The eye from the truncated response is printed beside it. The model then takes one FFE-off pulse out of the run's taps by least squares, chooses a setting by superposition over pre 0 to 4 and post 0 to 8, and prints ``ffe_choice_differs``, which is 1 when its choice is not the lane's setting (row ``ffe_choice``). The level of that pulse over the full driver's static FFE-off swing is ``pulse_level_ratio`` (row ``pulse_level``). A flipped tap hides from the reconvolution, because least squares folds it into a short filter, but it moves this level. A flipped post reads 2.6 and 3.0 times at the slow corners' settings, and a flipped pre 1.4 and 1.75 times.
4. The full 30-slice driver at the found codes is biased into its 100 Ohm load at FFE off, at the lane's setting and at pre 4 with post 8, each with the data at 1 and at 0. Each state gives ``zout_ohm`` (the small-signal impedance of each pin at 10 MHz, farthest from 50 Ohm over every state) and ``return_loss_db`` (the lowest differential return loss against 100 Ohm from 0.1 to 12.5 GHz, with the channel deck's 150 fF pad on each pin), each with every state's figure beside it. Each state is one S-parameter sweep at the pins and the pad buses on one operating point. ``pad_capacitance_ff`` is the driver's own capacitance at 12.5 GHz, taken on the driver's side of the pin inductors at FFE off from the same sweep. ``swing_vppd`` comes from the FFE-off states, and ``boost_db``, the transition level over the steady level at pre 4 and post 8, has the model's Nyquist-over-DC gain of the same setting beside it. The driver's chords under its load are compared with replica A into the reference resistor and replica B at its own midpoint.

The calibration is thus the RTL's own search, run in Icarus on the calibration model filled at each corner from the transistor replica sweep, comparator and level, and then held against the transistor level at both ends of the trim, one code below and at the found codes. The driver figures are measured on the full 30-slice driver at the found codes, in every state that the lane uses.

The lane bench
~~~~~~~~~~~~~~

The ``lane`` bench (``bench/lane.py``) runs its own calibration search (step 1 above) and channel fit, and no training run. It runs at the FFE setting that it holds for the corner, the setting that ``blocks`` trains at and holds its model's choice to, so a change that moves the choice fails ``ffe_choice`` at once and the setting is then updated in ``bench/lane.py``. Kit flip-flops clocked by the returned ``ck1g5625`` through four kit buffers launch PRBS7 words into ``transmitter_core``, whose tap lines drive the grouped driver. The pads drive the channel, and the receiver's differential voltage is sampled and compared with the bits sent. The model then deconvolves the lane's own run and prints ``eye_height_error_pct``, the size of the difference between its noiseless far-end eye over the lane's compared bits and the lane's own. The calibration and training steps are in ``bench/link_setup.py``, and the lane deck with its ngspice runner is in ``bench/lane_deck.py``, which both benches and the driver bench import.

The lane's energy counts the transmitter's own supply only, the clock buffers included, at the lane's FFE setting.

The link model
~~~~~~~~~~~~~~

The model (``model/``) works from a word-to-pad run. ``response.py`` solves the pad's symbol response by Tikhonov-regularised least-squares deconvolution on a 2.5 ps grid, with the regularisation chosen by generalised cross-validation. It reconvolves the run's bits with the whole deconvolved window to check it, failing the run above 4 % (the mean absolute error as a percentage of the mean absolute pad voltage), and then truncates it to the shortest span that holds 99.9 % of its energy, printing that cut's own loss as ``truncation_loss_pct``. ``channel.py`` fits the channel from the pad voltage to the receiver voltage, from the channel deck's AC run, with scikit-rf's vector fit after the bulk delay is taken out, and checks the fit within 0.5 dB of ngspice to 25 GHz and its UI pulse against the IFFT of the data. ``ffe.py`` builds the response of any setting from the FFE-off one by superposition of slices and chooses the setting with the tallest statistical eye. ``eye.py`` gives the statistical eye at 1e-12 with 1 mV rms Gaussian noise and 0.5 ps rms Gaussian jitter, its bathtub, and the noiseless eye over a given bit sequence. Rates from the model are estimates under that noise and jitter. ``slice_map.py`` is the FFE slice map that the model and the driver generator share, and ``sampling.py`` holds the bit sampling and phase choice that the lane measurement also uses. The model imports nothing from ``bench/``, and a unit test holds it to that and keeps ``bench/`` free of import cycles.

The logic bench
~~~~~~~~~~~~~~~

The logic bench (``python3 -m bench.logic``, bench ``logic``, no corners) runs the RTL in Icarus under cocotb and closes the calibration loop around the Python model of the replica legs and the comparator, which it gives its own parameters for each case. It counts every check and prints ``checks`` and ``failures``. A plain Icarus run of ``tx_logic`` then lists every output bit after reset and prints ``unknown_outputs``, the count of bits that are x or z.

In the clean-clone CI run on commit a15955c (RTL in Icarus 13 under cocotb around the calibration model) the logic bench made 230 checks with no failure, among them 20 restarts with 1 mV rms of comparator noise at the ss_hot legs and offsets of ±20 mV, and the reset test found no unknown output bit after reset. ``make logic`` lints the RTL with Verilator and synthesises it with Yosys with no warning.

The mismatch bench
~~~~~~~~~~~~~~~~~~

The ``mismatch`` bench (``bench/mismatch.py``) draws a threshold offset (``delvtrand``, 10 mV sigma) for every FinFET of the calibration path and of the driver from 8 fixed seeds a corner, named in the bench. For each seed it sweeps that seed's replica legs, measures its comparator's offset, runs the RTL's search in Icarus on the model filled from them, and measures the full 30-slice driver, every slice with its own offsets, at the codes found. The sign-off runs this at every corner, two seeds at a time (``python3 -m bench.mismatch --without-skew``), and prints ``zout_ohm`` for the row ``zout_mismatch`` with each seed's figures beside it. ``make mismatch`` also runs one tap-line segment of 15 ungrouped slices through the real retiming latch, mux4 pair and tap buffers with each seed's offsets, and gives the padp to padn drive skew and the narrowest one-UI pulse. That sweep needs a tap-line run for every seed, so it is kept out of CI, and its record is ``doc/runs/mismatch.csv``.

In the clean-clone CI run on commit a15955c (transistors) every seed calibrated with failure code 0, and the impedance stayed well inside its row. The comparator's offset sigma and the bench's CPU time were as follows. The plan's budget for the offset sigma is 5 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - comparator offset sigma at 3/4 VDD and VDD/2 over the 8 seeds (mV)
     - 4.33, 2.94
     - 2.86, 2.85
     - 4.55, 4.10
     - 6.65, 5.16
     - 6.27, 5.39
   * - CPU time of the bench in the sign-off's form (s)
     - 1586
     - 1425
     - 1605
     - 2105
     - 2115

Two of the plan's budgets are missed and stand in ``signoff/pending``. At ss_cold the one-UI pulse at nominal skew plus 3 sigma is 32.96 ps against 34 ps (``signoff sim`` of the bench with the drive skew on the stacked slice, 3,464 CPU s, record ``doc/runs/mismatch.csv``, transistors), because the true and complement chains of a segment carry 1.74 ps sigma of skew, twice the plan's estimate of 0.8 ps. On the slice before the stacked legs ss_hot gave 32.89 ps, and the skew was not rerun at the other corners on the final slice. The comparator's offset sigma at the fast corners is above the plan's 5 mV, which the trim range still absorbs at these seeds. Eight seeds give a sigma to within about a quarter of its value, so these are estimates.

The logic flow
~~~~~~~~~~~~~~

``make flow`` (``bench/flow.py``, bench ``flow`` in CI, no corners) runs the kit's stock OpenROAD flow on the logic with ``flow/config.mk`` and ``flow/constraint.sdc`` in its own folder on four threads. It synthesises at the slow Liberty corner with ``clk_word`` at 640 ps, times at the slow and fast corners with a 5 % derate, and makes the repair after the clock tree that the flow's notes advise. The bench reads the flow's own reports, prints ``setup_slack_ns``, ``hold_slack_ns`` and ``route_violations``, and fails when one of the reports or a section is missing.

The record ``doc/runs/flow.csv`` comes from the flow bench of the sign-off run written 2026-12-21 10:12 UTC (791 s of flow, a routed layout of the logic), and the datasheet (Logic flow) gives its worst slacks, cells, area and run time. The same run's slacks at each corner were these.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - setup slack (ns)
     - 0.0173
     - 0.2329
     - at least 0
   * - hold slack (ns)
     - 0.0342
     - 0.0141
     - at least 0

The register-bus inputs, with their 200 ps input delay, set the worst setup slack.

Tap-path testbench
~~~~~~~~~~~~~~~~~~

The tap-path testbench (``make tap-path CORNER=all``, ``bench/tap_path.py``) drives the real clock buffers, ``ffe_mux`` and the grouped driver at pre 4 and post 8 with PRBS7 on the four lanes for 160 UI, at each corner's own slice codes (the DC sweep's, in ``bench/slice_dc_sweep.py``). A one-UI pulse is measured at the slice's drive node at VDD/2. The drive skew compares each ``drive_p`` crossing with the opposite ``drive_n`` crossing in the same slice, and the window spread is the largest less the smallest mean one-UI pulse of the four mux4 windows, over the six mux4 outputs and the twelve tap lines. Setup slack of a retiming latch runs from the last change of its input to its closing edge, and window slack from the last change of its outputs to the opening of the mux4 window that selects them. Hold slack runs from the closing edge or window to the next change. The datasheet (Tap path) gives the figures of the record ``doc/runs/tap_path.csv``, transistor-level schematic runs outside CI on the stacked slice with the pin inductor. They did not move from the slice before.

Grouped driver check
~~~~~~~~~~~~~~~~~~~~

``make group-check`` runs the lane deck over its first 2.5 ns at tt with the 30-slice and with the grouped driver. On the stacked slice with the pin inductor the largest difference of ``padp - padn`` is 0.0189 mV with FFE off and 0.0212 mV at pre 4 and post 8 under the lane's own step control, above the check's 0.01 mV. With ``python3 -m bench.group_check --fixed-step``, which puts both runs on one time grid, it is 0.000014 and 0.0000085 mV. The circuits match, and the two runs' time steps part them (Grouped driver and step control, below, and ``signoff/pending``). The grouped runs took 0.32 and 0.38 of the full runs' CPU time. These are transistor runs outside CI.

Wire-load rerun
~~~~~~~~~~~~~~~

Nothing analog is drawn on ASAP7, so ``make wireload`` (``bench/wireload.py``) stands in for the extracted layout. At tt, ss_hot, ss_cold and ff_cold it calibrates and chooses the FFE setting once, then reruns the transistor lane, the tap-path testbench and the full driver's return loss over every state that the lane uses with the wire capacitors of the six mux4 outputs, the tap-line segments, the driver's nets and the pads doubled, and prints each margin's shift against the plain run of the same corner. The record, ``doc/runs/wireload.csv``, holds tt, ss_cold and ff_cold, whose runs all finished, from runs outside CI on the stacked slice with the pin inductor (``python3 -m bench.wireload --record --corner tt,ss_cold,ff_cold``), and the datasheet (Wire-load shifts) gives its figures. The tt and ss_cold runs were made before the word-to-pad runs were cut to 6.25 ns. The ff_cold runs were made on commit 8df1920 (``python3 -m bench.wireload --corner ff_cold --jobs 3``), with the FFE-off run at 6.25 ns and each driver state on one sweep. The two eye estimates at 1e-12 come from the model, which deconvolves each lane run, and every other figure from the transistor runs.

ss_hot is not in the record. At ss_hot (codes 84 and 79, pre 2 post 8) the return loss is 12.37 dB plain and 11.79 dB doubled, the tap path gives 37.72 and 35.93 ps of narrowest pulse, 0.77 and 1.40 ps of skew and 1.09 and 1.99 ps of window spread, and the plain lane made no error in 217 bits at 36.03 UI of latency. The doubled lane made no error in 216 bits, but its response reconvolves the run with 4.34 % error, above the model's 4 % limit, so it gives no model figure (Model check failed on the doubled-wire lane at ss_hot, below, and ``signoff/pending``). These come from the runs' own figures in ``build/runs/wireload_ss_hot/``, outside the record, and are transistor figures. At ff_cold (codes 27 and 26, pre 1 post 8), which had the lowest return loss before the pin inductor, both lanes made no error in 218 bits, and each lane's response reconvolves its run with 1.23 and 1.24 % error.

With the wires doubled every row of the specification still holds where it was run, and return loss keeps about 3.8 dB at its worst. The drive skew reaches 1.98 ps of its 2 ps budget and the window spread 1.99 ps at the slow corners, so a drawn layout must keep the tap lines near the estimates.

Crossed corners
~~~~~~~~~~~~~~~

``make crossed`` (``bench/crossed.py``) runs each block's shortest testbench once at five corners that cross the locked ones within the specification's ranges, defined in ``bench/crossed_corners.toml``. These are the calibration with the RTL's search, the full driver at the found codes over the lane's states (FFE off and pre 4 with post 8, each at data 1 and 0) with the pin inductance also 10 % low and high, the clock buffer, divider, latch and serializer testbenches, and the tap path. The record is ``doc/runs/crossed.csv``, transistor runs outside CI on the stacked slice with the pin inductor, and the datasheet (Crossed corners) gives its figures. The driver steps were rerun on their own after the first crossed run, in which they stopped on a clash between two driver states' seed files, since fixed.

No block stops working. Every step of both replica legs rises at every crossed corner, and the calibration ends with failure code 0 and no vote differing from the model at each of them, with range margins of at least 28.3 % and a largest step of at most 1.05 %. The serializer compares 7 words with no error at each corner. The driver's own capacitance is above the plan's 30 fF everywhere (``signoff/pending``), and its impedance is taken at the FFE-off and pre 4 post 8 states only, since the crossed bench makes no FFE choice.

Code drift
~~~~~~~~~~

``make drift`` (``bench/drift.py``) finds the codes at 0 °C and at 105 °C for each process, at its locked supply and passives, and measures the driver's impedance at the other temperature with them. You should recalibrate (write ``START``) after a large change of temperature. The record ``doc/runs/drift.csv`` holds transistor runs outside CI on the slice before the stacked low weights and the pin inductor (commit 02280e8), and the datasheet (Code drift) gives its figures. It was not rerun on the final slice, so its codes are those of that slice.

Block testbenches
~~~~~~~~~~~~~~~~~

Block figures come from block testbenches, each a transistor-level schematic run except the channel, which is a passive deck and the same at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Testbench
   * - channel differential insertion loss at 12.5 GHz
     - 14.01 dB (3.01 dB at 1 GHz, 23.2 dB at 25 GHz)
     - ``bench/channel_ac_tb.sp``
   * - slice codes nearest 1.5 kOhm, pull-up and pull-down
     - 48 and 46 at tt, 79 and 74 at ss_hot, 72 and 69 at ss_cold, 26 and 25 at ff_hot, 24 and 22 at ff_cold
     - ``bench/slice_dc_sweep.py``, every corner, on the stacked slice (runs in ``build/runs/slice_dc_tb_CORNER``, outside CI)
   * - slice leg trim range at tt
     - pull-up 2519 to 901 Ohm (2.80:1), pull-down 2486 to 879 Ohm (2.83:1)
     - ``bench/slice_dc_sweep.py``, tt
   * - largest trim step
     - 1.18 % of the leg (pull-down)
     - ``bench/slice_dc_sweep.py``, ff_cold
   * - driver impedance on the tt codes
     - 50.0 Ohm at tt, 62.8 at ss_hot, 39.7 at ff_cold
     - ``bench/slice_dc_sweep.py``
   * - serializer, lane change after ck0
     - 123 ps at tt (7 words, 0 errors), 153 ps at ss_hot, where the check then matched only 1 word because it keyed on the first word clock edge after reset (Serializer check lost the first word clock edge, below)
     - ``bench/serializer_tb.sp`` with ``bench/serializer_check.py``, run on the first lane's cells

Planted faults
~~~~~~~~~~~~~~

The post-tap fault is caught by the transistor lane at tt, one run, rather than by rerunning the ``blocks`` bench at both slow corners for ``eye_height``. The lane then prints its bit errors and leaves the model's agreement unmeasured, since a closed eye has nothing to agree with. The replica B fault is caught by the calibration at tt, which holds the transistor level to the model, rather than by rerunning the ``mismatch`` bench at five corners, so CI plants all four faults. Signoff runs that fault's command on a clean copy first, where it must not print the fault's line.

Using the IBIS-AMI export
~~~~~~~~~~~~~~~~~~~~~~~~~

``make`` builds ``build/ami/notch_tx.so`` from the committed ``ami/notch_tx.cpp`` and its generated table ``ami/notch_tx_tables.h``, and copies ``ami/notch_tx.ibs`` and ``ami/notch_tx.ami`` beside it. Point your simulator at ``build/ami/notch_tx.ibs``, whose ``[Algorithmic Model]`` names the library and the ``.ami`` file. The AMI model's FFE is set by ``pre_slices`` (0 to 4) and ``post_slices`` (0 to 8), by default pre 2 and post 8, the lane's setting at tt. Its ``corner`` parameter has format Corner, so the simulator sends the response that matches its IBIS column. In Python, pyibis-ami loads the files like this:

.. code-block:: python

   from ctypes import c_double
   from pyibisami.ami.configurator import AMIParamConfigurator
   from pyibisami.ami.model import AMIModel, AMIModelInitializer
   from pyibisami.ibis.file import IBISModel

   ibis = IBISModel("build/ami/notch_tx.ibs")                      # finds notch_tx.so and notch_tx.ami
   config = AMIParamConfigurator(open("build/ami/notch_tx.ami").read())
   config.sim_corner = "typ"                                       # typ, min or max: tt, ss_hot or ff_cold
   config.set_param_val(["Model_Specific", "pre_slices"], 4)
   config.set_param_val(["Model_Specific", "post_slices"], 8)
   init = AMIModelInitializer(config.input_ami_params, info_params=config.info_ami_params,
                              sample_interval=c_double(2.5e-12), bit_time=c_double(40e-12))
   init.channel_response = impulse                                 # your channel's impulse response in V/s
   model = AMIModel("build/ami/notch_tx.so")
   model.initialize(init)                                          # model.initOut is the filtered impulse
   print(model.msg.decode())                                       # AMI_Init reports every refusal here

The export's transistor runs were made with the kit's extracted launch flops, which the lane deck has since replaced by their netlist without parasitics. The launch is stimulus, and the export's response is taken from the measured launch edges.

PRBS31 long run
~~~~~~~~~~~~~~~

``make longrun`` (record ``doc/runs/longrun.csv``, the link model's estimate) sends 999,972 counted bits of PRBS31 through ``AMI_GetWave`` at pre 1 and post 8 and through the model's channel fit, with 1 mV rms of Gaussian noise and 0.5 ps rms of sampling jitter (seeds 31001 and 31002), and counts the errors of a 0 V slicer at 129 phases over two UI. The datasheet (PRBS31 long run) gives its figures. The bathtubs agree closely down to about 1e-3, and on the early edge of the eye the count then runs above the statistical bathtub, by up to 1.3 to 1.9 decades at 1e-5 and 0.4 to 0.6 decades where 100 or more errors were counted. The same count of independent random bits (seed 31003) stays within 0.02 to 0.17 decades of the statistical bathtub, so the difference comes from PRBS31 and not from the model. Within its first 10^6 bits from the all-ones register, PRBS31 holds nine runs of 26 to 30 equal bits (from bits 31, 2,047, 262,143, 262,174, 264,190, 524,286, 524,317, 526,333 and 786,429), where as many independent bits would hold one with a chance of about 1.5 %. The early edge suffers most after long runs. At 0.39 UI before the centre at tt, 12 of the 15 errors of a recount fall within 3,000 bits after one of them. This record was made from the export before its ripple repair, at that export's default of pre 1 and post 8, and ``make longrun`` was not rerun on the repaired export.

Results of the CI run on a15955c
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of ``make test`` (``.ci/run``) on commit a15955c ended SIGNOFF PASS with all 18 specification items met and the four planted faults caught (benches ``blocks``, ``lane``, ``mismatch``, ``logic`` and ``flow``). The figures below are those of that run that the datasheet does not give, with the FFE setting and the lane's own eye beside them for reference. They are transistor-level schematic results except where a row names the model. In that run the word-to-pad runs were 7 ns long, the lane ran 12.9 ns, and the lane bench took the calibration and the FFE-off run from the ``blocks`` bench of its corner, so its own CPU time was that of its lane run. The benches no longer share results (Benches with no shared results, below).

The calibration and driver figures follow. The impedance and return loss are given in every state. Every return-loss minimum lay at 12.5 GHz, at pre 4 and post 8. The model's Nyquist-over-DC gain of pre 4 and post 8 was taken from the FFE-off pulse response. The disabled current at the hot corners is the leakage of replica A's pull-up switches into the reference resistor. The plan allows a largest trim step of 1.5 % of the leg and a driver capacitance of 30 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - balance codes of the model, pull-up and pull-down
     - 51.91, 49.41
     - 83.54, 78.67
     - 76.36, 73.80
     - 29.52, 28.71
     - 26.98, 25.47
   * - level votes judged against the model, differing
     - 14, 0
     - 12, 0
     - 10, 0
     - 12, 0
     - 14, 0
   * - comparator cases differing from the behavioural comparator
     - 0 of 16
     - 0 of 16
     - 0 of 16
     - 0 of 16
     - 0 of 16
   * - comparator offset at 3/4 VDD and VDD/2 (mV, ramp resolution 0.04 mV)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - planted 3 mV offset left by the swapped pair (levels not cancelled)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - zout with FFE off, at the chosen setting and at pre 4 post 8 (Ohm)
     - 50.28, 51.40, 51.52
     - 50.92, 53.06, 53.19
     - 50.76, 52.63, 52.75
     - 49.15, 50.22, 50.28
     - 49.42, 50.24, 50.30
   * - return loss with FFE off, at the chosen setting and at pre 4 post 8 (dB)
     - 13.09, 12.78, 12.74
     - 12.97, 12.41, 12.36
     - 12.98, 12.50, 12.47
     - 13.13, 12.92, 12.89
     - 12.99, 12.83, 12.80
   * - driver's own capacitance at 12.5 GHz, its side of the pin inductor (fF)
     - 57.5
     - 52.9
     - 55.6
     - 57.4
     - 60.1
   * - ``swing_vppd``, FFE off into 100 Ohm
     - 0.701
     - 0.663
     - 0.663
     - 0.740
     - 0.739
   * - model's Nyquist-over-DC gain at pre 4 and post 8 (dB, model)
     - 13.11
     - 12.35
     - 12.64
     - 13.22
     - 13.25
   * - replica A pull-up and replica B pull-down at their own operating points (Ohm)
     - 49.96, 49.73
     - 50.32, 50.26
     - 50.28, 50.18
     - 49.25, 49.17
     - 49.49, 49.25
   * - driver chord against replica A and replica B (%)
     - +0.00, -0.00
     - +0.01, +0.08
     - +0.01, +0.09
     - +5.11, -7.32
     - +12.90, -11.31

In this run the full driver's operating point at the fast corners was not what the grouped driver gives. At ff_cold it settled at 0.529 and 0.161 V on the pads with data 1, where the grouped driver puts them at 0.552 and 0.182 V, so the chords at ff_hot and ff_cold, the comparison with the replicas and the boost there (14.84 and 14.96 dB, above the ideal 13.98 dB) came from points that are not solutions of the circuit, holding 23.5 mV across a pin inductor at DC. In the CI run on commit 266411b, where each driver state is one S-parameter sweep on one operating point, both fast corners settle at the grouped driver's point, mirrored between the data states (0.552 and 0.182 V at ff_cold). There the chords read 49.17 to 49.49 Ohm, the replicas agree with the driver within 0.05 %, ``boost_db`` reads 13.86 and 13.91 dB at ff_hot and ff_cold, and ``zout_ohm`` 49.16 and 49.42 Ohm (transistors). Full driver's operating point at the fast corners, below, gives the whole case.

The model took each corner's FFE-off word-to-pad run (7 ns, driver grouped, into the channel deck), chose the FFE setting, and took the eye from a second run at that setting. The channel fit was within 0.27 dB of ngspice to 25 GHz, and its UI pulse within 0.02 % at the peak of the IFFT of ngspice's transfer.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - FFE setting chosen, pre and post
     - 1, 8
     - 2, 8
     - 2, 8
     - 1, 8
     - 1, 8
   * - eye height predicted from the FFE-off run (mVppd)
     - 120.2
     - 99.3
     - 107.7
     - 129.4
     - 130.0
   * - ``eye_height_mv`` at 1e-12 (mVppd)
     - 108.9
     - 94.0
     - 101.0
     - 118.0
     - 118.6
   * - reconvolution error of the untruncated response, FFE off and chosen (%)
     - 1.16, 0.98
     - 2.56, 2.08
     - 1.64, 1.20
     - 0.93, 0.88
     - 0.93, 0.89
   * - energy lost by the 99.9 % truncation, chosen run (%)
     - 2.39
     - 2.20
     - 2.08
     - 2.32
     - 2.31
   * - model far end against the run's receiver (mV rms)
     - 3.94
     - 3.87
     - 3.20
     - 4.23
     - 4.29
   * - noiseless far-end eye, model against the run (%)
     - +4.5
     - -0.1
     - -0.3
     - +4.2
     - +4.3

The lane ran PRBS7 through the pads, the channel and the receiver for 12.9 ns, at the codes that the logic found and the FFE setting that the model chose at the same corner, with the driver grouped by segment and tap. It made no bit error in 217 or 218 compared bits at any corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - energy (pJ/bit)
     - 0.387
     - 0.362
     - 0.347
     - 0.461
     - 0.441
   * - far-end eye height, noiseless (mVppd)
     - 145.7
     - 129.2
     - 135.6
     - 155.8
     - 155.6
   * - model's noiseless far-end eye over the same bits (mVppd, model)
     - 150.7
     - 132.5
     - 136.1
     - 162.8
     - 163.3

Release run on a15955c
~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/notch_relay.toml --release`` was run on commit a15955c in a clean clone outside CI, after the CI run on that commit and with nothing else running, and ended SIGNOFF PASS in 91.6 minutes on 8 cores. All 18 specification items passed in 4,615 s, and the four planted faults, the replica B fault among them, were caught in 878 s. It plants no fault that CI leaves out. The release run before it, on commit 02280e8, ended SIGNOFF FAIL, because the replica B fault, then planted only at a release and aimed at the mismatch bench, stopped that bench at ss_cold and was not counted as caught (Planted replica B fault stopped the mismatch bench, below). After commit a15955c the record and datasheet writers, the records and the documents changed, and ``bench/blocks.py`` gained one helper for its shared steps, which keeps their names and keys. When this run was recorded, no transistor run had been made since those changes, and the unit tests passed on the last commit.

Earlier run times
~~~~~~~~~~~~~~~~~

In the clean-clone CI run on commit 266411b, a whole ``make test`` took 90.5 minutes (5,429 s) on 8 cores with nothing else running and ended SIGNOFF PASS. All 18 specification items passed in 4,357 s, and the four planted faults were caught in 1,002 s. The run before, on a15955c, took 103.6 minutes (5,046 s and 1,102 s). Against it, each full-driver state solves one operating point instead of two and gives the driver's own capacitance from the same sweep, the mismatch impedance sweeps both pins at once, the word-to-pad runs stop at 6.25 ns, and the lane bench leaves the planted offset to ``blocks``. So ``blocks`` took 2,724 to 3,163 CPU s a corner (3,378 to 3,908 before) and ``mismatch`` 955 to 1,465 (1,425 to 2,115). That is under CI's limit of 120 minutes but twice the 45 minutes set for this stage and three times the specification's aim of 30 minutes. The benches' runs started in the order of the specification's rows, eight at a time, so the five lanes, about 1,460 to 1,570 CPU s each, started only after the ``blocks`` and ``mismatch`` runs, about 45 minutes in, and set the end of the benches. The ``replica_b_pulldown_code`` fault's calibration at tt and the ``eye_height`` fault's ``blocks`` rerun at both slow corners set the end of the faults. A second clean-clone CI run of the same benches, on commit 750cc92, took 103.7 minutes (benches 4,884 s, faults 1,270 s) and ended SIGNOFF PASS with all four faults caught. The cuts tried after 266411b, none kept, and why 45 minutes was out of reach are given in Run time: cuts tried after the CI run on 266411b, below. The budget has been met since, in the clean-clone CI run on d6b1c97 (notch-relay README, Run cost, and Run cost of the sign-off, below).

Device symbols lost their junction areas
----------------------------------------

The first ASAP7 device symbols wrote ``asej='@nfin*7.29e-16'``, and xschem netlisted ``asej='`` with the rest dropped. xschem reads an attribute name up to the next separator, and a quote or an operator right after ``@nfin`` ended the substitution badly. The symbols now write ``asej={7.29e-16*@nfin }``, with the attribute last and followed by a space, and the netlist carries the full expression. The same form is used for ``{res_scale*@value }`` and ``{cap_scale*@value }``.

Serializer would not start from an operating point
--------------------------------------------------

With 60 latches the DC solution did not converge at tt. The serializer testbench now ramps the supply, reset and word sources from 0 V over 40 ps, and the lane runs its transient with ``uic``, which the receiver's preset coupling capacitors need anyway. The kit flip-flops that launch the words failed their operating point the same way, and ``uic`` serves them too.

Divider gave q equal to qb
--------------------------

The first ``div2`` took ``qb`` from its slave node through three inverters, so ``qb`` came out equal to ``q``. It now takes ``qb`` through two stages.

Divider was slow and lopsided
-----------------------------

The first ``div2`` (rvt devices, a 10/8-fin driver and a single-inverter clock split) took 60 and 93 ps from clock to ``q`` with 41 ps edges, and ``q`` fell 7 ps later than it rose, which spread the rank 2 lane edges over 20 ps. lvt devices, 20/16-fin drivers, a pass-gate clock splitter and a stronger slave pull-up brought the skew to about 2 ps.

Rank 2 setup was short
----------------------

Clocked straight from ``ck3g125``, rank 2 had 91 ps of setup at tt and about 65 ps expected at ss, because the rank 1 lanes move one divider and one mux delay after the rising edge. Two ``clock_buffer`` instances now delay the rank 2 clocks by an amount that tracks the corner, and ``mux2`` was made faster. The worst setup is 87 ps at ss_hot.

Clock buffer edges were too slow at ss
--------------------------------------

A 16/14-fin output stage gave 21 ps edges at ss into the 15 fF load of one phase. The buffer is now a 9/7-fin stage into a 36/28-fin stage, with edges of 13 ps at ss_hot.

4:1 mux edges were slow and uneven
----------------------------------

The first ``mux4`` (NAND3, NAND4 and two rvt inverters, a 6/5-fin output) gave 35 to 38 ps edges into 12 fF, because an rvt fin delivers only about 32 uA here. The NAND4 also made the rising delay differ by 9 ps between branches, because its bottom input had to charge the stack's inner nodes, and with 1-fin NAND3 pull-ups it gave about 20 ps of duty distortion. Two NAND2s and a NOR2 replace the NAND4, the NAND3s have 2-fin pull-ups over 3-fin stacks, and the output is a 16/14-fin lvt inverter. Duty distortion is now under 1 ps and the branch spread about 3 ps.

Retiming latches changed inside their windows
---------------------------------------------

With one phase for all four pre latches, the four forbidden windows cover the whole 160 ps, so no common phase works. Every lane is now sampled on ``cb0`` first, then retimed one phase a stage with lane-dependent phases. In the first plan lane 0 ran its pre, main and post latches on ``cb180``, ``cb270`` and ``cb0``, and its main and post latches changed only 40 ps less one clock-to-q before their windows opened, so at ss_hot the eye margin of the mux was negative at every lane timing. Lane 0 now runs one phase earlier. Lane 3 needs one more latch, because its pre window would otherwise cover the arrival of the sampled data.

Lanes changed on the sampler's closing edge
-------------------------------------------

With the fast divider on ``cb0``, the rank 2 lanes changed 55 to 95 ps after ``cb0`` across the corners, which straddles the closing edge of the retiming sampler (``cb0`` falling) where the sampler misses its setup. The fast divider now runs on ``cb90``, which moves the lane change 40 ps later, into the sampler's working range of about 70 to 150 ps.

Channel transient was slow
--------------------------

The first channel ladder had four dielectric branches a section, and the transient saved every vector, so 16 ns took 85 s and about 800 MB. Three dielectric branches fitted over 0.5 to 25 GHz, where the loss matters, and saving only the nodes that the measures use brought it to about 65 s and 25 MB. T lines at the default ``rel=1`` also stacked breakpoints on every transistor edge and stalled the lane, so every T line has ``rel=10``.

Lane ran past an hour
---------------------

The first transistor lane (16 ns at a 1 ps step) did not finish in an hour at tt. The transmitter costs about 340 CPU s a ns at a 1 ps step, almost all of it in the 30 slices of the driver. The lane now runs 12.9 ns, which is 300 UI of PRBS7 after the first launch, at a 2.5 ps maximum step, where a 2 ns probe of the transmitter took 460 s against 680 s at 1 ps.

Sampling phase found on an edge
-------------------------------

Choosing the receiver's sampling phase by the tallest eye alone put a closed eye on an edge, where its height is least negative, and three flipped bits were counted as 63 errors. The phase is now the one with the fewest decision errors, then the tallest eye, in the middle of its flat top. This is the same phase whenever the eye is open.

Tap lines were too heavy for the mux4
-------------------------------------

Each of the pre, main and post lines carries the tap inputs of all 30 slices and the row wire, about 60 fF (1.57 fF a selected slice, 0.54 fF an unselected one, and about 10 fF of wire), where the 4:1 muxes had been sized for 12 fF. A mux4 alone into 56 fF gave 55 and 120 ps edges and 14 errors in 84 UI at tt, and 19 errors at ss_hot. A ``tap_buffer`` (20/16 then 96/76 fins, lvt) now follows each mux4. Into 60 fF it gives 12 ps edges and a 206 mV eye margin at tt, and 18 ps edges and 83 mV at ss_hot, with no errors over 84 UI.

Slices run the lane slowly
--------------------------

Each slice gates every sub-leg with its own NAND or NOR, so a slice holds 214 devices and the driver about 6,400 of the transmitter's 7,500. One driver testbench of 40 bits takes about 20 minutes on one thread, and a 300 UI lane about 45 minutes. A slice whose sub-legs put a static code switch in series with the data switch would hold about 120 devices, and is the first step to bring the lane nearer its run-time budget.

Far-end eye closed at ss_hot
----------------------------

In the first five-corner lane run the lane passed at tt, ss_cold, ff_hot and ff_cold with no errors, but at ss_hot nine of 217 bits were wrong at the receiver (far-end eye -45 mVppd) while the pad eye stayed open (130 mVppd). Nine pad crossings landed 13 to 20 ps off the UI grid, and every wrong bit belonged to lane 1 or 2. The lane measure then refused any pad crossing more than a quarter UI off the grid, so the bench stopped with an error at ss_hot and printed no figure there.

Three attempts are recorded, and the row ``prbs`` stays open at ss_hot.

1. The first run, above, found the failure. Its first suspects were the retiming latches of lanes 1 and 2 and the mux4 windows.
2. The slices had run at every corner on the tt codes (47 and 47), which give 61.6 Ohm at ss_hot where a calibrated part gives 50. The lane now runs each corner on the codes that the DC sweep of one slice leg finds at that corner (74 and 73 at ss_hot), in place of the calibration, which is not built yet. The pad eye at ss_hot rose from 130 to 153 mVppd, but the same nine bits stayed wrong (far-end eye -46 mVppd), so the impedance was not the cause. A 6 ns run with the driver replaced by a 60 fF load on each tap line showed the retiming correct at ss_hot: sampled mid-UI, every pre bit equals the next main bit and every post bit the previous one. A fit of the pad samples to a linear response left residues up to 200 mV at ss_hot against 11 mV at tt, all on isolated bits of lanes 1 and 2, mostly a 0 after a run of 1s.
3. Saving the slice nodes over the first 4.8 ns showed where those bits are lost. At an isolated 0 after three 1s, ``padp`` fell but ``padn`` barely rose. In a main slice ``padn`` is driven through the stacked tristate that makes ``data_y``, and ``padp`` through the pass gate that makes ``data_x``. With 3-fin stacks and a 2-fin buffer the tristate path is 4 to 10 ps slower, its stacked pull-up the slow edge, so ``drive_n`` lags ``drive_p`` by up to 10 ps at ss_hot and cuts short the one-UI pulses, which the tap lines already carry at only 32 to 35 ps; in the pre and post slices the roles swap. In a one-slice bench, 6-fin pull-ups, 4-fin pull-downs and a 3-fin first buffer brought the two paths within about 2 ps at all five corners and raised the smallest one-slice pad level at ss_hot from 136 to 239 mV. In the lane they made ss_hot worse (10 errors in 217 bits, far-end eye -88 mVppd) and tt and ss_cold a little worse (far-end eyes 92 and 55 mVppd against 96 and 59), because the larger tristates put 120 more fins of gate on each tap line and slowed it. The slice keeps its 3/3 sizes.

The one-UI pulses on the tap lines are the next thing to mend: the mux4 outputs at ss_hot spread their crossings over about 9 ps across the four windows (window 2 rises late and window 3 early), and the tap buffers and slices each shorten a one-UI pulse further. The slice front end can be balanced once the tap lines have the drive for it.

The lane measure now places the pad's UI grid on the crossings within a quarter UI of it and prints the largest crossing offset (``pad_crossing_offset_ps``), so a distorted pad still gives every figure. It fails only when half the crossings lie more than an eighth of a UI off any grid.

The tap path was then rebuilt as the notes below describe: a true and a complement line for each tap, segments of 15 slices with their own tap buffers, identical selectors on both pins of a slice, a symmetric mux4 and lvt retiming latches. In the next five-corner lane (the clean-clone CI run on commit 717c877, grouped driver, the same codes and pre 2 post 8) ss_hot had no errors in 217 bits, with a far-end eye of 106 mVppd and a pad eye of 221 mVppd, and the row ``prbs`` was met at every corner.

Calibration midpoint missed by up to three steps at a 15 mV offset
------------------------------------------------------------------

The first impedance search set the code halfway between the lowest code whose votes reach 1 and the lowest whose votes reach 2. In the logic bench (RTL in Icarus around the calibration model, tt legs) a comparator offset of 15 mV, which is 3 sigma of the StrongARM's 5 mV budget, left the pull-up 1.18 steps and the pull-down 3.0 steps above the balance, while 5 mV stayed within one step. The cause is the curvature of the replica dividers: the replica node is not linear in the leg's conductance, so the midpoint of the two edges lies above the balance by about d²/624 codes for both replicas, where d is the edge spacing in codes. The search now subtracts that term, rounded (``curvature`` in ``rtl/impedance_cal.sv``), and both 15 mV cases land within 0.2 step of the balance in the same bench.

Rebuilt tap path: mux4 output node depended on the data history
---------------------------------------------------------------

The first mux4 of the rebuilt tap path put four tristate branches on one output node, and the first assembly of the tap-path testbench lost three bits on the ``pre_s0`` line at tt. Three-high branches gave 36.6 ps edges on the shared node at tt. Two-high branches with the window devices next to the node gave 14 to 16 ps at tt and 20 to 23 ps at ss_hot, but the one-UI pulses there ranged from 35 to 45 ps with the data history, because the floating inner nodes of the closed branches shared their charge with the output. Each window now has a NAND3 and a NOR3 of the data and its two phases, which drive single pull-up and pull-down devices on the shared node. The pulse spread on that node fell to 0.18 ps at ss_hot.

Rebuilt tap path: slice selector node was slow at ss_hot
--------------------------------------------------------

Three tristates straight from the tap lines onto one selector node gave a 9.6 ps one-UI pulse at that node at ss_hot, while the tap line carried 28 to 31 ps. Wider enables (8/6, 12/9 and 16/12 fins) gave only 25.5, 25.8 and 25.0 ps, and NAND2 gates into a NAND3 gave 28.8 ps. The selector is now a NAND2 for each tap, tap input next to the output and static enable at the rail, followed by a combining gate with one pull-down stack for each tap.

Rebuilt tap path: stack position set the pulse width of pre and post slices
---------------------------------------------------------------------------

With the three NAND2 outputs combined in a NAND3, the pre and post taps sat lower in the stack than main. At tt the narrowest one-UI pulse was 33.2 ps on post slices against 37.2 ps on main, and the drive skew was 5.6 ps. Three NAND3 stacks with rotated inputs gave 35.3 ps and 4.6 ps at tt, and 30.1 ps and 8.4 ps at ss_hot. One pull-down stack for each tap, with the enable next to the output, gave at least 37.1 ps and at most 1.6 ps at the five corners. Here the enable is placed next to the output on purpose, because the inner nodes of the unused taps would otherwise load it.

Rebuilt tap path: uneven phase loads spread the mux4 windows
------------------------------------------------------------

The four buffered phases carried 7, 2, 5 and 3 latch clock pins (the divider counted as one on ``cb90``), which put the ``cb0`` edge 1.3 ps late against the others at tt and spread the one-UI pulses of the four windows over 3.8 ps. Ten dummy latch clock pins in ``ffe_mux`` give every phase the load of seven latches, and the spread fell to 0.20 ps at tt and 1.38 ps at ss_hot.

Rebuilt tap path: rise and fall balance, and a slow first latch
---------------------------------------------------------------

With the structure settled, the drive skew was 1.14 ps at ss_hot but 1.41 ps at ss_cold after the mux4 NAND3 pull-downs went from 6 to 7 fins, and the slice's last data stage from 18/10 to 17/10 fins brought the worst skew to 1.10 ps. The first ``retime_latch`` (a 3/2-fin input and a 5/4-fin output) took 55 to 62 ps from clock to ``q`` at ss_hot and left only 16.3 ps of setup slack to the mux4 window. A 5/3-fin input and a 9/6-fin output brought the worst window setup slack to 36.9 ps at ss_hot.

Tap-path margins after the rebuild
----------------------------------

With the cells above, the tap-path testbench (``make tap-path CORNER=all``, transistor-level schematic, grouped driver at pre 4 and post 8, 160 UI of PRBS7) met every tap-line budget at the five corners. The run used the same leaf netlists as the clean-clone CI run on commit 717c877.

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - Budget
   * - narrowest one-UI pulse at a drive node
     - 39.19
     - 37.77
     - 38.18
     - 39.50
     - 39.55
     - at least 34
   * - worst padp to padn drive skew
     - 0.69
     - 0.71
     - 1.11
     - 0.46
     - 0.44
     - at most 2
   * - mux4 window spread
     - 0.16
     - 1.09
     - 0.52
     - 0.08
     - 0.04
     - at most 2
   * - retiming window setup slack
     - 52.6
     - 36.9
     - 42.3
     - 57.4
     - 59.5
     -
   * - retiming hold slack, latch
     - 23.4
     - 32.5
     - 30.8
     - 12.5
     - 13.8
     -

Grouped driver and step control
-------------------------------

While the tap path was still being rebuilt, the grouped and the 30-slice lane took different time steps at four points over the first 2.5 ns at tt, just before source breakpoints, and the pads then differed by up to 1.10 mV with FFE off and 0.42 mV at pre 4 and post 8, against the 0.01 mV that ``make group-check`` allows. Between 0.75 and 2.0 ns, where both runs took the same points, they agreed within 0.00006 mV, so the circuits matched and the step control did not. The truncation-error tolerance has absolute floors (``abstol``, ``chgtol``) that a ``mult`` instance does not scale, which is the likely reason, although it was not proven. ``python3 -m bench.group_check --fixed-step`` sets the step by the 2.5 ps limit and the breakpoints alone (``trtol=1e6``), so that both runs take the same points, and you can use it when the lane's own step control parts the two runs again. On the slice of the rebuilt tap path, which still had a separate resistor for each sub-leg's pull-up and pull-down (recorded on commit 31955fd), ``make group-check`` gave 0.000010 mV with FFE off and 0.000006 mV at pre 4 and post 8 under the lane's own step control, and the grouped runs took 0.36 and 0.40 of the full runs' CPU time (97 against 268 s, and 99 against 251 s). The fixed-step form gave 0.000010 and 0.000005 mV on that slice. On the slice in which each sub-leg's pull-up and pull-down share one resistor, before the stacked low weights, ``make group-check`` gave 0.000014 mV with FFE off and 0.000048 mV at pre 4 and post 8 (see the return-loss note below). On the stacked slice with the pin inductor (the final slice), ``make group-check`` gives 0.0189 mV with FFE off and 0.0212 mV at pre 4 and post 8, so it fails its 0.01 mV again under the lane's own step control; the fixed-step form gives 0.000014 and 0.0000085 mV, so the grouped and the 30-slice circuits still match and the step control parts them. The grouped runs took 0.32 and 0.38 of the full runs' CPU time (219 against 676 s, and 261 against 693 s). The miss stands in ``signoff/pending``.

CPU time of the lane
--------------------

This ngspice build counts its "Total analysis time" on the wall clock and has no CPU-time report: two runs pinned to one core each reported 1.94 s against 0.97 s of user and system time. The lane therefore takes ``cpu_seconds`` from the kernel's user and system time of its ngspice process, and still requires ngspice's own report line, so a run that never reached it fails.

Return loss missed with separate pull-up and pull-down sub-legs
---------------------------------------------------------------

The first driver measurement on the full 30-slice driver (``bench/driver_bench.py``, FFE off, codes from the DC sweep of one slice leg) gave a differential return loss of 6.52 dB at tt and 6.33 to 6.62 dB over the corners, each at 12.5 GHz, against at least 8 dB. The channel deck's 150 fF pad on each pin gives 10.9 dB at 50 Ohm alone, and 8 dB allows about 221 fF a pin, so the driver may add about 70 fF. It added 150 to 174 fF. Every sub-leg had its own resistor and switch for the pull-up and for the pull-down, so while a pin drove high all eight pull-down nodes, and the pull-up's off bits, floated behind their resistors. Runs on copies of the tt netlist split the load into about 62 fF of switch junctions, 50 fF of the 0.15 fF wire loads on those nodes, the 12 fF pad bus and about 26 fF of switch overlap.

Two attempts are recorded, and the second meets the row.

1. Each sub-leg weight got one resistor from the pad to a node that a pull-up and a pull-down switch both drive, as in an inverter into its resistor, with the switch fins unchanged. An enabled sub-leg's node is then always held. Return loss rose to 8.14 dB at tt but stayed at 7.66 dB at ff_cold, where the code is near 23 and weights 6 and 5 are both off. Runs of the grouped driver put about 19 fF a pin on the driver with every sub-leg driven, plus 0.6, 2.0, 4.8, 8.4, 13.3, 22.7 and 40.8 fF for each weight 0 to 6 left off.
2. The pull-down switches became ``nmos_rvt``, which per fin are within 12 % of the ``pmos_slvt`` pull-ups, so both switches of a sub-leg take equal fins and one resistor gives both legs nearly the same weight. The larger sub-legs got smaller switches (base 20 fins, then 8, 4, 2 and 1), each about 30 % of its sub-leg from weight 3 up, so the binary weights still track over the corners. Each floating node now carries about half the fins. Return loss is 8.66, 8.71, 8.64, 8.51 and 8.50 dB at tt, ss_hot, ss_cold, ff_hot and ff_cold, the steps are 0.41 to 1.23 % of the leg, and the range margins at the weakest and strongest codes stayed at 32.1 and 23.9 %. Two other fin sets reached 8.35 and 8.60 dB but gave steps of 1.75 and 1.73 % at ff_cold, because unequal switches on a shared resistor part the two legs' weights.

The tap path and the grouping did not move: the narrowest one-UI pulse is 39.24, 37.72, 38.23, 39.50 and 39.62 ps at tt, ss_hot, ss_cold, ff_hot and ff_cold (37.77 ps at ss_hot before), the worst skew 1.08 ps at ss_cold (1.11 ps before), and ``make group-check`` gives 0.000014 mV with FFE off and 0.000048 mV at pre 4 and post 8. A wire-load rerun that doubles the 12 fF pad bus leaves about 8.2 dB at ff_cold by a grouped-driver run, so the margin on this row is small.

Driver capacitance above its 30 fF budget
-----------------------------------------

The driver's own capacitance at each pad, taken as the imaginary part of the pin's admittance over omega at 12.5 GHz less the channel deck's 150 fF pad, was 52.6 to 61.2 fF on the slice with shared sub-leg resistors, against the plan's 30 fF (driver bench at tt with codes 49 and 47 and at ff_cold with 25 and 24, every state). Return loss then fell to 8.49 dB at ff_cold at pre 4 and post 8, and to 8.16 dB there with the wires doubled. Runs with every wire load of the slice and driver scaled to nothing gave 38 to 39 fF at ff_cold, so about a third is wire: the 12 fF pad bus, 0.15 fF of every slice's pad net, and 0.15 fF on each floating sub-leg node. Nearly all of the rest is the sub-legs that the code leaves off, whose nodes float behind their resistors. With every sub-leg driven (codes 127) the driver holds 19.9 fF at ff_cold. Three attempts are recorded.

1. Equal switch shares with stacked low weights (the trim mend above) left the capacitance where it was: 60.2 and 55.0 fF at tt (codes 48 and 46) and 62.2 and 63.1 fF at ff_cold (25 and 24), FFE off, with return loss 8.61 and 8.49 dB (scratch runs of the return-loss deck).
2. Halving every coded switch (4, 2 and 1 fins on weights 6 to 4 and stacks of 2 to 16 below, a 58 % share) brought ff_cold only to 55.3 to 57.4 fF and tt to 55.4 to 57.9 fF, because most of the floating nodes' load is not in the fins. It made the pull-down steps uneven (0.18 to 1.64 % of the leg at ff_cold) and cut the pull-up's strong-end margin at ss_hot to 22 %, so it was not kept.
3. A pin inductor of 200 pH between the pad bus and each pad, with a Q of 10 at 12.5 GHz (1.57 Ohm, following ``res_scale``) and 4 fF to the substrate at each end, parts the driver's capacitance from the pad's. Every replica leg carries 47.1 Ohm in series, 30 times the inductor's resistance, so calibration trims it out with the legs. On the driver's side of the inductor the capacitance is unchanged (55.5 to 61.8 fF), but return loss rose to 13.0 dB at tt and 12.9 dB at ff_cold with FFE off, and to 12.72 dB at ff_cold in the worst state, pre 4 and post 8 at data 0 (driver bench, ff_cold, codes 27 and 25, chosen setting pre 2 and post 8). The pad's own admittance now reads below the pad, so the capacitance is taken on the driver's side. A second run of the driver with its inductors taken out and its pad buses on the pins gave it at first. The driver bench now takes it from the sweep of each state, at ports on the pad buses, so the second run is no longer made ("Run time after the CI run on a15955c" below).

The capacitance is set by the trim: the leg covers 2.6:1 in conductance, so at the fast corners as much conductance lies switched off as the leg needs, and its nodes float on the pad. The 30 fF budget stays in ``signoff/pending`` with the best figure.

StrongARM repeated its last decision
------------------------------------

The first ``strongarm`` took its SR latch from NAND gates straight on the latch's output nodes. Their inputs loaded the two nodes unequally once the latch had decided, and the comparator then repeated its last decision with 5 mV of the other sign at its inputs. Inverters now buffer both outputs into a NOR SR latch, and the comparator check gives every decision of the behavioural comparator in both swap states, at 3/4 VDD and VDD/2, for 2 and 5 mV of each sign, at the five corners.

Comparator kickback moved the pull-down decision
------------------------------------------------

Without filtering, the StrongARM's kickback onto replica B's midpoint and the VDD/2 reference (both about 6 kOhm nodes) made the pull-down decide 0.4 mV off its balance at tt, about a third of a step. A 200 fF capacitor on each of ``rref``, ``node_b``, ``ref_high`` and ``ref_mid`` brings both legs within 0.1 mV of balance. The codes settle for 16 word-clock cycles (10.2 ns), several time constants of these nodes.

Comparator runs that stopped in ngspice
---------------------------------------

With a near-balanced input the StrongARM's regeneration outran the step control, and ngspice stopped with "timestep too small". The calibration decks put a clock breakpoint every 1 ps for 150 ps after each comparator clock rise, which held on 82 decisions near balance. The comparator's SR latch can also settle balanced at the operating point and draw about 22 uA, so the level deck clocks the comparator once while disabled before it reads the disabled current.

Replica B runs below or above a quarter of the supply
-----------------------------------------------------

Replica A's pull-up carries 0.249 to 0.250 VDD at every corner, as design review R7 asks. Replica B's legs carry 0.228 VDD at the slow corners and 0.276 VDD at the fast ones, because its two on-chip 1.5 kOhm resistors follow ``res_scale`` while the legs are trimmed to the off-chip reference. Its balance does not depend on them, since the midpoint is at VDD/2 whenever the two legs are equal, but the pull-down leg is trimmed at a slightly different operating point than the driver's. The switch is about 12 % of the base sub-leg's resistance and about 30 % of the others', so the effect is small, and the driver's pull-down impedance at the found code shows it at every corner.

Disabled calibration leaks at the hot corners
---------------------------------------------

With ``cal_enable`` low the calibration level draws 0.04 to 0.11 uA at the cold corners and at tt, and 1.12 uA at ss_hot and 2.16 uA at ff_hot. Most of it is replica A's pull-up leaking into the off-chip resistor (0.81 and 1.49 uA). Those are the slice's own slvt switches, which the replica must copy, so the leakage stays. It is about 1.5 uW.

Driver operating points from zero took 17 s each
------------------------------------------------

From zero, one operating point of the full 30-slice driver took about 500 gmin steps (17 s at tt). The driver bench first solves each static state on the grouped driver in a small deck and gives its node voltages to every slice of the full driver as ``.nodeset`` lines. The answer is the full driver's own: the pad voltage agreed with an unseeded run to 1e-10 V, and a direct run with 50 Ohm ports agreed to 1e-7 dB of return loss.

Truncated response and the reconvolution check
----------------------------------------------

The word-to-pad response is truncated at 99.9 % of its energy, as the specification asks. At tt with FFE off
this cuts a slow settling tail that holds about 3 % of the response's DC level (0.366 against 0.354 V over a
long run). The noiseless far-end eye moves by less than 3 %, but the statistical eye at pre 2 and post 8
predicted from the FFE-off run is 98.7 mVppd truncated against 93.6 mVppd untruncated, so the estimated eye
height reads about 5 mV high. The rule is kept, and the eye is taken from the second word-to-pad run at the
chosen setting.

The reconvolution check was first made with the truncated response, so it mostly measured the truncation. It
read about 3 % on an exact extraction of a synthetic pulse and 3.6 % with a 5 % echo aliased into the
window, and nothing acted on it. The check is now made on the whole deconvolved window before the
truncation, and a run above 4 % of the mean absolute pad voltage fails its bench. The truncation's loss is
printed apart as ``truncation_loss_pct``, the mean change of the reconvolved waveform when the window is cut.

The limit rests on the model's figures from the transistor word-to-pad runs of ``python3 -m bench.blocks
--model-only``. Untruncated, the window reconvolves the runs within 1.17 % at tt, 2.52 % at ss_hot and
1.61 % at ss_cold with FFE off, and 0.97, 1.88 and 1.11 % at the chosen setting, where the truncated
response read 2.5 to 3.6 %. With the post tap's polarity fault planted, the run at the chosen setting reads
3.12 % at ss_hot and 2.16 % at ss_cold. A 3 % limit stopped the faulted bench at ss_hot before it gave its
eye figure, so the fault would not have been caught, and the limit was set to 4 %. On the synthetic pulse
over 254 PRBS7 bits an exact extraction reads 0.005 %, and a 5 % echo 30 to 60 UI after the pulse, outside
the window, reads 4.4 to 5.0 %. A 5 % echo 80 UI or more later aliases partly into the window over the
127-bit pattern and reads 3.6 to 4.0 %, which passes.

At tt the residual stays at 1.16 % for a window that ends anywhere from 16 to 36 UI after the latency and for
any lambda from a hundredth to ten times the GCV choice, and neither products of adjacent bits nor terms
that repeat every four bits explain it, so it is not a tail that the window misses. Its source was not
found. At ss_hot it falls from 2.64 to 2.33 % as the window grows from 16 to 32 UI, so part of it is the
settling tail, and the 7 ns run is too short for a longer window. The fast corners and the lane were not
run with the check. The lane at ss_hot, whose truncated figure was 3.48 %, is expected near 2.5 %.

Threaded linear algebra slowed the model
----------------------------------------

Beside parallel ngspice runs, NumPy's threaded BLAS was up to 30 times slower than on one thread (a 1464 by 448 SVD took 3.7 s). The benches now hold BLAS and OpenMP to one thread (``bench/__init__.py``), and the model avoids large matrix calls.

Channel fit order
-----------------

The vector fit of the channel from the pad to the receiver uses one real pole and three complex pairs after the 1097 ps bulk delay is taken out. It is within 0.27 dB of ngspice to 25 GHz, and its UI pulse is within 0.02 % at the peak and 0.14 % rms of the IFFT of ngspice's transfer. Ten or more pairs gained under 0.05 dB, chased the ripple of a 1 % echo at 2.3 ns with lightly damped poles, and hit the fit's 100-iteration limit without converging.

Logic missed setup at 640 ps
----------------------------

The first run of the logic through the OpenROAD flow missed setup by 1.915 ns at the slow corner and 0.556 ns at the fast corner, with clean hold and routing. The worst path ran in one cycle from the comparator vote through the binary search to the next bound, then through the halfway code and the curvature product into the found codes and the trim pins. The search update alone was 0.45 ns over, the sequencer's 16-bit time-out count and compare up to 0.16 ns, and the data enable into the PRBS generators and the word mux 5 ps. The flow maps adders and comparators onto ripple chains at about 50 ps a bit at the slow corner, so a 7-bit sum takes most of a cycle.

The logic now registers the pair's votes when the swapped decision is read and sets the next code one cycle later. Because the search halves from 0 and 127, each step only sets or clears bits, and no adder is left in it. The found code passes through a six-cycle pipeline while the pins hold, its curvature term comes from a 128-entry table, and each sum is split after the fourth bit with a registered carry. The sequencer counts one cycle ahead in nibbles with registered carries, compares against a registered copy of the step's limit, and decodes its step into flip-flops. The FFE map shifts the post slices past the pre slices instead of adding the counts. A calibration now takes about 1,390 cycles instead of 1,350. The logic bench gives the same 177 checks and found codes, and the routed logic has 12.2 ps of setup slack at the slow corner (run ``build/runs/flow_attempt2``). The register-bus inputs, with their 200 ps input delay, now set the worst slack.

Pull-up trim falls at bit 3 with slow devices hot and low resistors
-------------------------------------------------------------------

At the crossed corner of slow devices at 105 °C with resistors at -20 % (``cross_ss_hot_rc_low``), the replica pull-up's conductance fell at the carries into the higher bits, about 1.2 steps of differential nonlinearity, and the calibration model refused the sweep, so the search did not run there. Weights 0 to 3 all used one-fin switches. The switch was about 30 % of the sub-leg's resistance from weight 3 up but only 4 to 15 % of the smaller ones, and slow devices when hot raise the switch resistance by about half while the resistors fall by a fifth, so the high weights came out at about 0.81 of binary against the low ones.

The mend first written here, a two-fin switch on weight 3 with its resistor raised to keep its weight, does not work. Replica sweeps at ``cross_ss_hot_rc_low`` on netlists of the old legs (runs in a scratch folder, transistors, without the pin inductor's replica resistor) gave a smallest pull-up step of -0.14 % with one-fin switches and -0.99 % with the two-fin switch on weight 3, and the pull-down, +0.03 % before, fell by -0.71 %. The two-fin switch only raises weight 3 to the share of the higher weights, so the fall moves to the carry into bit 4, where weights 0 to 3 together now outweigh weight 4, and it deepens.

Every coded sub-leg now gives its switch the same 30 % share. Below weight 3, where that would need less than a fin, one-fin devices are stacked in series: 2, 4 and 8 on weights 2, 1 and 0, with the resistors lowered to keep the weights. Only the device at the sub-leg's node switches; the others have their gates at the on rail. A first version switched every device of a stack, and ngspice found no operating point at the cold corners for a replica with stacks of three or more: the inner nodes of an off stack are tied only by leakage there. Bare stacks of eight failed alone, and two sub-legs with stacks of four failed together where one passed, through gmin and source stepping and the transient operating point. A 10 GOhm shunt on every node made them converge, but it would have drawn as much as the disabled calibration's leakage. With the inner devices held on, the inner nodes sit at the rail and every operating point converges, and a conducting stack has the same resistance as one whose devices all switch.

The replica sweep now rises at every code. Its smallest and largest steps are +0.82 and +0.85 % of the leg on the pull-up and +0.82 and +0.89 % on the pull-down at ``cross_ss_hot_rc_low``, and +0.64 % at the smallest at ss_hot and +0.93 % at ff_cold, before the pin inductor's resistor was added to the replica (scratch runs). The locked corners' balance codes did not move. The slice grew from 214 to 282 devices, which costs the lane about a seventh more time.

Serializer check lost the first word clock edge
-----------------------------------------------

At the slow crossed corners the serializer check compared only one word. It took its latency candidates from the first rise of ``ck1g5625`` after reset, which comes 20 ps off the steady 640 ps grid while the divider starts, and it allows 5 ps. It now takes them from the second rise. Rerun on the stored runs of the five crossed corners, the check compares 7 words with no error at each of them. It was not rerun at the locked corners.

Drive skew under mismatch is twice the plan's estimate
------------------------------------------------------

With a 10 mV sigma threshold offset on every FinFET, one tap-line segment of 15 ungrouped slices gives 1.17 ps sigma of padp to padn drive skew at tt and 1.70 and 1.74 ps at ss_hot and ss_cold, against about 0.8 ps in the plan. At tt the rising edges move by -0.72 ps and the falling edges by +0.47 ps on average, so the offsets do not cancel between the two edges of a pulse. The narrowest one-UI pulse less the nominal skew and 3 sigma is 32.9 ps at both slow corners, short of the 34 ps budget, and single seeds give one-UI pulses down to 31.4 ps. The kit's mismatch is one offset a device whatever its fin count, so wider devices would not reduce it; only parallel devices would, as in the comparator's input pair. No mend was tried, and the budget stands in ``signoff/pending``. The transistor lane, which has no mismatch, makes no error at any corner.

Comparator offset above 5 mV sigma at the fast corners
------------------------------------------------------

The StrongARM's offset over the 8 seeds is 2.85 to 4.55 mV sigma at tt and the slow corners, but 6.61 and 6.27 mV at 3/4 VDD at ff_hot and ff_cold, and one seed reaches 12.9 mV. The input pair's 16 parallel units average their offsets, but the latch and the clocked tail are single devices. The likely cause, which no run has isolated, is that the pair's gain falls with its higher overdrive at the fast corners, so the latch's share of the offset grows. Every seed still calibrates within a code, because the search cancels the offset and the trim range covers it. The plan's 5 mV stands in ``signoff/pending``.

Mismatch runs needed their own solver settings
----------------------------------------------

At ss_cold two seeds' full-driver operating points did not converge through the usual gmin and source stepping, and one sat for over 9 minutes. The mismatch bench's own driver decks skip both stepping methods and start from the grouped driver's node voltages, which converge in about 10 s. The replica tables come from a short transient staircase instead of a DC sweep, which needed gmin stepping at every code (52 s a sweep). Under the trapezoidal rule the staircase's currents rang by a third of a code step at ss_cold, so that run alone uses Gear integration.

On the stacked slice the grouped driver's own operating point, which gives the full driver its starting voltages, failed in turn at ss_cold: at seed 1's codes (77 and 74, which the blocks bench also finds there) gmin stepping, source stepping and the transient operating point all failed, on a singular matrix at the inner drain node of a weight-6 pull-down, and the bench stopped. A 10 GOhm shunt from every node to ground (``rshunt``) carried the data-1 state through in 4 s but not the data-0 state; 100 MOhm carried both in under 4 s (scratch runs of the failing decks). The grouped seed deck alone now has the 100 MOhm shunt: its answer only starts the full driver's Newton iteration, and the full driver then solves with no shunt, so every figure stays the full driver's own. The shunt draws about 7 nA a node at the supply, against the legs' milliamperes.

Planted replica B fault stopped the mismatch bench
--------------------------------------------------

In the release run on commit 02280e8 the planted fault that wires replica B's pull-down to the pull-up code was not counted as caught. Under it, the logic reported a pull-down failure on every seed and left ``pd_code`` at 0, and ``zout_ohm`` read 83.0 Ohm at tt and 101.9 Ohm at ss_hot, but at ss_cold the replica staircase of seed 4 stopped on a time step at 0.28 ns (at replica A's pull-up gate node), the bench exited with an error, and signoff counts a crash as no catch. The bench now repeats a staircase that stops on a time step once at a 5 ps maximum step instead of 20 ps, which carried that seed's faulted level through (28 CPU s). With the change, ``signoff sim`` of the mismatch bench at ss_cold on a copy of commit b0bb145 with the fault planted missed ``zout_mismatch`` at 99.94 Ohm, after rerunning seed 4's staircase at 5 ps. The fault now runs the blocks calibration at tt by its own command, and both the clean-clone CI run and the release run on commit a15955c counted it caught.

Comparator noise
----------------

The StrongARM's input-referred noise is estimated in two steps by ``make comparator-noise``
(``bench/comparator_noise.py``). A ``.noise`` run takes the comparator's input pair and tail out of the netlisted
cell and holds them in the integration phase: the clock high, the inputs at 3/4 VDD or VDD/2, and both drains at
0.8 VDD, midway through their fall from VDD to where the latch's n devices turn on. Its output is the difference
of the two drain currents, and it runs on the sparse solver, because KLU breaks ``.noise``. The input-referred
density is flat within 2 % from 100 MHz to 100 GHz, and drains held at VDD instead lower it by up to 4 % at tt.
Its mean over 1 to 30 GHz sizes a Gaussian source in series with each comparator input, behind ``input_swap``,
written as seeded PWL points every 2 ps from 20 ps before each clock rise to 100 ps after it. A transient then
clocks both comparators 288 times at inputs of 0.5, 1 and 2 times a first guess of sigma on each side of zero, 48
decisions at each, and a probit fit by maximum likelihood of the decisions against the inputs gives the
input-referred sigma and the offset. The transistors themselves are silent in the transient, so the figure holds
the noise of the input pair and tail only, shaped by the comparator's own integration and regeneration.

The calibration path in front of the comparator adds more. A second ``.noise`` run drives the same input stage
through ``calibration_select`` and ``input_swap`` from the replica node and its reference, each modelled as its
Thevenin resistance at balance with its 200 fF kickback filter, and its output noise is averaged over the window
that the counted sigma implies (the window over which the stage's white density gives that sigma). The selection
and swap gates dominate it: at tt, 3/4 VDD, the path's noise fell from 1.526 to 1.514 mV rms with the Thevenin
resistors made noiseless, so the two 200 fF nodes give about 0.19 mV, the stage 0.50 mV, and the gates about
1.43 mV.

.. list-table::
   :header-rows: 1

   * - Figure (``make comparator-noise``)
     - tt
     - ss_hot
   * - input-referred density of the input stage, 3/4 VDD and VDD/2 (nV/sqrt(Hz))
     - 3.29, 3.28
     - 4.35, 4.42
   * - StrongARM noise from the counted decisions, 3/4 VDD and VDD/2 (mV rms)
     - 0.50, 0.48
     - 0.56, 0.65
   * - offset from the same fit, 3/4 VDD and VDD/2 (mV)
     - -0.03, -0.03
     - -0.03, -0.07
   * - window that the count implies (ps)
     - 21.5, 23.2
     - 30.6, 23.2
   * - noise with the calibration path in front, 3/4 VDD and VDD/2 (mV rms)
     - 1.53, 1.54
     - 1.71, 1.83
   * - decisions a level, and decisions resolved after their noise window
     - 288, 0
     - 288, 0
   * - CPU time of the bench (s)
     - 724
     - 945

288 decisions give the counted sigma to within about 10 % (one standard error, statistics), and the fitted offsets
are within about one standard error (0.04 mV) of zero. At ss_hot one pull-down step moves replica B's midpoint by
0.55 mV, so the StrongARM alone puts 1.2 steps rms of noise on each pull-down comparison, and with the selection
and swap gates about 3.3 steps. The path figure is an estimate: it treats the comparator's time-varying
integration as a plain window and the replica legs as resistors, and it leaves out the latch devices' noise.

The first transient used ``trrandom`` sources, which hold a new value every 2 ps through the whole run, and each of
their steps restarts ngspice's time step. A run of 288 decisions at tt had not finished after 19 CPU minutes and
was stopped. PWL points only inside each decision's window, on the clock's 1 ps grid, took 724 to 929 CPU seconds
for the same count at tt.

Comparator offset read as zero by its ramp
------------------------------------------

The comparator check took the StrongARM's offset from a ramp of 16 points 0.2 mV apart, whose two middle points lie
at -0.1 and +0.1 mV, so a comparator within 0.1 mV of balance printed an offset of exactly 0 at every corner
(design review V6). The ramp now has 0.04 mV steps within 0.14 mV of zero and coarser steps out to 1.5 mV, in the
same 16 clocks, and the bench prints the offset with its resolution, the ramp step at the edge that was found
(``comparator_offset_resolution_mv``). At tt and ss_hot both levels turn between -0.02 and +0.02 mV on the ramp up
and on the ramp down, so the systematic offset is 0 to within 0.04 mV, with no hysteresis at that resolution. The
offset's spread comes from the ``mismatch`` bench.

Planted comparator offset
-------------------------

The swap of the comparator's inputs must cancel any offset that lies behind it. The ``blocks`` bench plants 3 mV in
series with the strongarm's inp, between ``input_swap`` and the comparator, in a deck of its own (the product holds
no such source), and ramps a - b in 0.1 mV steps about -3 and +3 mV in each swap state at 3/4 VDD and VDD/2, half a
step off each expected edge. The unswapped vote must turn at least 1.5 mV below zero, the swapped vote (the
decision inverted back) at least 1.5 mV above, and the midpoint of the two edges, where the pair's votes sum to
one, must lie within the ramp's resolution of zero. Otherwise ``blocks`` prints the planted figures and fails.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (``python3 -m bench.blocks --corner tt``)
     - ss_hot (``planted_check`` alone)
   * - unswapped and swapped edge at 3/4 VDD (mV)
     - -3.0, +3.1
     - -3.1, +3.1
   * - unswapped and swapped edge at VDD/2 (mV)
     - -3.1, +3.1
     - -3.2, +3.2
   * - pair's balance at 3/4 VDD and VDD/2 (mV)
     - +0.05, 0
     - 0, 0
   * - resolution (mV)
     - 0.1
     - 0.1

Each edge is found to within 0.05 mV, and the edges lie 0 to 0.25 mV beyond the planted 3 mV, by the same amount on
both sides except at tt at 3/4 VDD. The DC difference at the gates matched a - b to 0.3 uV in a run that held the inputs at the edge, so the extra offset
arises while the comparator decides, with the two gate paths biased 3 mV apart. The cause was not isolated
further, and the pair cancels to within the resolution at both corners and both levels. The case costs about
100 CPU seconds a corner (103 s at ss_hot).

Bench sources drive through a source resistance
-----------------------------------------------

The replica sweep, the comparator check, the calibration level, the mismatch bench's staircase and offset decks
and the dlatch testbench drove their clocks, enables, selects, swaps and codes straight from ideal sources. Each
now drives through 200 Ohm, as the driver bench drives its static inputs, and the dlatch testbench drives its data
through 200 Ohm and its clocks through 50 Ohm, as the lane does. The source edges are unchanged (20 ps PWL ramps in
the calibration decks, 10 ps in the sweep, 8 ps in the dlatch testbench). The codes and votes did not move (next
section).

Comparator noise set the code 26 steps weak
-------------------------------------------

The calibration model had no comparator noise, so the logic bench never showed what a real StrongARM
does near the balance. At ss_hot one pull-down step moves replica B's midpoint by only 0.52 mV, so 1 mV
rms of input noise is about two steps, and near the balance the two edges of the search can land a
code or more apart in either order. The model now adds a seeded Gaussian draw to each decision, and
the logic bench restarts the calibration 20 times at fixed seeds on a model of the ss_hot legs (range
margins, resistor spread, reference and supply of the ss_hot replica sweep in the release run on
02280e8), with 1 mV rms.

With one comparison in each swap state (logic bench on a copy of 0c0bc7e with ``REPEATS`` set to 1 and
the old found-code arithmetic, model), 4 of the 20 restarts ended 24 to 26 steps weak with failure
code 0: the pull-up 24.4 steps weak at seed 4 and 26.4 at seeds 12 and 14, the pull-down 26.4 steps
weak at seed 13. In each of them the second edge lay below the first. The spacing of the edges was
computed in 7 bits without its borrow, so a crossing by one code wrapped it to 127, and up to 26
codes of curvature term were taken off the midpoint. The spacing now keeps its borrow, and crossed edges take the plain
midpoint. With that alone (same copy, arithmetic fixed) every restart ended within 2.7 steps, but 3 of
20 lay outside 1 % of the leg (pull-down +2.63 steps at seed 7, pull-up +1.61 at seed 8, pull-down
+1.58 at seed 18), and 3 sigma of the spread was 1.19 % of the leg on the pull-up and 1.78 % on the
pull-down.

Averaging came next. Clocking the comparator again at the same code every 2 or 4 cycles does not
work: in a transistor level run at tt (the calibration level at pu_code 49, pd_code 47, 12 clocks in
each swap state, 462 CPU s, schematic) the kickback built up on the references, which sit behind 9 to
12 kOhm and 200 fF, and raised them by 0.9 to 1.6 mV within about ten clocks; the pull-up's decision
at its found code turned after 4 to 5 clocks. Each repeated comparison therefore keeps the full
21-cycle schedule of settle, clock and decide. A level run at ss_hot with 6 comparisons 21 cycles apart
in each swap state at pu_code 78, pd_code 74 (540 CPU s, schematic) moved the references by only 0.05
mV (pull-up) and 0.07 mV (pull-down) from the first comparison to the steady state after two or three,
with no decision changed.

The logic now compares each code 31 times in each swap state and takes the majority as the vote. A
calibration takes 1,984 comparisons of 21 cycles plus 108 cycles, about 41,800 cycles (26.7 us)
instead of 1,390, and the default calibration time-out went from 4095 to 65535 cycles, a margin of
1.57. In the logic bench (commit 0c0bc7e, model) the 20 restarts end within 0.63 step of the
balance, one of them through crossed edges (seed 16), and every restart's codes equal the Python
reference of the search with the same draws. Over the restarts the rms distance from the balance is
0.60 steps on the pull-up and 0.56 on the pull-down, the sigma 0.22 and 0.47 steps, and 3 sigma 0.44 %
and 0.97 % of the leg. The Python reference (``bench/logic/reference.py``, a scratch run on 0c0bc7e) over 1,000 restarts at
seeds 1001 to 2000 gives 3 sigma of
0.73 % and 0.97 % (0.96 % on average over 50 sets of 20, 1.18 % in the worst set), and 3 restarts
end 1.6 steps off on the pull-down. Most of the pull-down's spread is the code moving between 73 and
74 around its balance of 73.37, which averaging removes only slowly. The pull-down therefore meets
the 1 % noise term of the impedance budget with no margin at 1 mV rms. The count needed grows with
the square of the noise, and 63 comparisons would take about 84,000 cycles, past the 16-bit
time-out.

With the bug restored and 31 comparisons (same copy), seed 16 ended with the pull-down 26.4 steps
weak, and the bench counted three failed checks there (band, reference search, 3 sigma).

The routed logic (make flow on 0c0bc7e, layout) has 17.3 ps of setup slack at the slow corner and
232.9 ps at the fast one, 34.2 and 14.1 ps of hold slack, and no routing or antenna violation, with
3,200 cells in 782 um². The flow took 1,603 s on one thread against 484 s before, 1,338 s of it in
routing, of which the detailed router's first two passes took 6.6 and 6.3 minutes with 813 and 57
violations left. Whether the larger design or the load of other jobs on the machine made the route
slower was not checked; the blocks bench at tt took 2,354 CPU s in the same hours against 930 s in the
release run, which points at the load.


Model check failed on the doubled-wire lane at ss_hot
-----------------------------------------------------

In the wire-load rerun on the final slice (``make wireload``, transistor lanes at ss_hot, pre 2 post 8, codes 84 and 79) the plain lane's response reconvolved its run with 2.61 % error, but the lane with the wires doubled gave 4.34 %, above the model's 4 % limit, so that run gives no model figure and the rerun's ss_hot row lacks its doubled lane. The transistor lane itself made no error in 216 bits. The deconvolution's cross-validation chose a regularisation of 0.11 for the doubled run against 0.037 for the plain one, which points at the fit rather than at the circuit, but no run has separated the two. No mend was tried, and the case stands in ``signoff/pending``.

Sign-off past CI's two hours
----------------------------

The CI run of commit ad1c114 did not finish within CI's 7,200 s. Its ``spec`` check ended after 6,891 s with ``zout_mismatch`` at tt unjudged, because the mismatch bench there had not finished within its 60 minutes, and the faults never ran. Since the commit measured before it (0d39617, 64.8 minutes) the slice had grown from 214 to 282 devices, the driver was measured in three states instead of one, each calibration vote took 31 comparisons, and the flow took 1,603 s on one thread. Runs of single benches at ss_cold on this machine, beside other jobs (``signoff sim``, transistors), showed where the time went:

* The lane bench repeated the blocks bench's calibration search and its FFE-off word-to-pad run (637 CPU s for that run alone) before its own lane.
* The mismatch bench ran its 8 seeds one after another, 370 to 446 CPU s a seed in ngspice: 200 s for the full driver's impedance, a third of which was an operating point solved once more for a separate ``op`` command, and 162 s for the seed's tap-line segment.
* In the full driver every operating point starts from about 5,000 node voltages of the grouped driver, set as ``.nodeset`` lines. With them ngspice spent about 2 s on each iteration while they were held, against 0.08 s an iteration without them (on a state deck of ``cross_ss_hot_rc_low``, 19 s for an operating point of 9 iterations against 24 s for 266 iterations from zero; at ss_cold the full driver does not converge from zero).

The benches now do this:

* The blocks and lane benches of one corner share the search, the held level checks and the FFE-off run through ``bench/shared_runs.py``: the first to reach a step runs it, under a key made from the header, the cells and the source files it reads, and the other takes the outcome. A planted fault in any of those files gives a new key.
* The blocks bench starts the run at the chosen setting beside the FFE-off run, at the setting the model chose at that corner in the wire-load reruns, and makes it again if the model chooses another. The driver's states are kept under the same kind of key, so a fault outside the driver (the post-tap fault in ``ffe_mux``) reuses them.
* The mismatch bench runs two seeds at a time and takes the driver's operating point from its first AC sweep, which gave the same impedance to the last printed digit in 62 s of analysis against 108 s (seed 1, data 0, ss_cold). The sign-off runs it without the tap-path runs of the drive skew, which ``make mismatch`` keeps and records, as the specification puts longer sweeps in make targets.
* The flow runs on four threads. Its routing took 495 s instead of about 1,340 s and the whole flow 763 s instead of 1,603 s, with the same 813 violations after the detailed router's first pass and the same slacks, cells and area at the end (a scratch copy of the flow, layout).
* Each bench's time-out is 110 minutes (90 for the flow), since every run shares the cores with the others.

With these, the clean-clone CI run on commit a15955c took 103.6 minutes: the benches 5,046 s and the faults 1,102 s. The runs start in the order of the specification's rows, eight at a time, so the lanes start only after the ``blocks`` and ``mismatch`` runs and set the end of the benches. That is under CI's 120 minutes, but past the 60 minutes of the plan and the specification's 30, and it stands in ``signoff/pending``.

Full driver's operating point at the fast corners
-------------------------------------------------

In the CI run on commit a15955c (``blocks``, transistors) the full driver's operating point into its 100 Ohm load at ff_hot and ff_cold is not the mirror of the other data state. The grouped driver that seeds it gives 0.552 and 0.182 V on the pads at ff_cold in both states, mirrored, which is what two 50 Ohm legs into 100 Ohm give, but the full driver settles at 0.529 and 0.161 V with data 1 and at 0.171 and 0.542 V with data 0, and the plain driver of the wire-load rerun at the same codes gave 0.560 and 0.192 V with data 1. The legs' chords therefore read 43.7 to 55.9 Ohm there, and the comparison with the replicas, which agrees within 0.1 % at tt and the slow corners, differs by up to 12.9 %. The small-signal impedance of each pin, which the ``zout`` row takes, stays mirrored between the states within 0.01 Ohm. The full driver's nodes agree from slice to slice within 0.2 mV, but its operating point holds 23.5 mV across the padp pin inductor, whose voltage must be zero at DC, so the point is not a solution of the circuit. The state's operating point alone, rerun in a scratch folder from the CI run's deck at ff_cold (data 1): with the grouped driver's 4,962 node voltages as ``.nodeset`` lines it came to the same wrong point; from zero, with no node voltages, it took 416 iterations to 0.5520 and 0.1821 V on the pads with no voltage across the inductors; and with the node voltages of every node but the six at the two pin inductors (the pad buses, the coil nodes and the pads) it took 10 iterations to the same right point. A node voltage set on a node of an inductor's branch therefore leaves ngspice with a wrong point here. Leaving those six nodes out of the driver's node voltages is the mend; it was tried on this failing case only and is not applied, because the sign-off run of this landing was already made, so the case stands in ``signoff/pending``.

The mend was not applied in the end. In the CI run on commit 266411b, where each state is one S-parameter sweep with a port behind 1 uF on each pin and each pad bus (below), the full driver's operating point at both fast corners is the grouped driver's, mirrored between the data states: 0.5520 and 0.1821 V on the pads at ff_cold with data 1, 0.5526 and 0.1821 V at ff_hot. The chords read 49.17 to 49.49 Ohm there, the replicas agree with the driver within 0.05 %, and ``boost_db`` at ff_cold reads 13.91 dB where the wrong point gave 14.96 dB. The node voltages still hold the six nodes of the pin inductors, so why the point is now right was not found, and no run has checked whether the wrong point can come back in another deck of the full driver at those corners.

Run time after the CI run on a15955c
------------------------------------

In that run every full-driver state solved its operating point twice, once for the AC current into each pin, and ngspice spends nearly all of a state there: 18 Newton iterations from the grouped driver's node voltages. The driver bench now sweeps S-parameters at four ports, the two pins and the two pad buses, each behind 1 uF so that the operating point stays the bench's. One operating point then serves both pins and the driver's own capacitance, and the second run of the driver without its pin inductors is no longer made. The impedance bench that the mismatch seeds use holds each pin through 1 H, a short at DC and an open at 10 MHz, and sweeps both pins at once the same way. Its seed leaves the hold nodes and the pins out of the node voltages, because KLU holds no diagonal term between a source and an inductor and a node voltage on an inductor's branch can leave the full driver at a wrong point (above). The port capacitors and hold inductors are taken out of the port matrices exactly. Unit tests hold both forms to the AC currents they replace on a stand-in driver in ngspice, and at tt the states gave the same impedance, return loss, swing, boost and chords to every printed digit.

The driver's own capacitance now comes from the state's own operating point, behind the pin inductor's 1.57 Ohm, where the driver without its inductors sat a few millivolts away, and it moved by 0.009 fF (57.4782 to 57.4695 fF at tt).

The word-to-pad runs stop at 6.25 ns instead of 7 ns (``doc/runs/word_to_pad_stop.csv``). The record models the CI run's 7 ns waves cut at each shorter stop, since a run stopped earlier is the first part of the longer run but for the time step near its end. The model's latency search looks 120 UI past each symbol and needs 8 symbols at that lag, and at 6 ns both slow corners keep too few, so the model refuses the run there. At 6.25 ns they keep 13. At every corner the reconvolution check then reads at most 2.47 % (ss_hot, FFE off) against its 4 %, the model chooses the setting it chose at 7 ns, and the eye figures move by less than they do with the record's length. At ss_hot the eye at 1e-12 reads 93.97 mV from the 7 ns run, 96.10 mV at 6.25 ns and 96.85 mV from the 12.9 ns lane at the same codes and setting. With the post-tap fault planted, the run at the chosen setting still reaches its eye figure at both slow corners and fails the row (3.07 % and -205.2 mV at ss_hot). A blocks run at tt at 6.25 ns gave the figures of the cut waves to every printed digit.

The lane's shared search no longer runs the planted comparator offset, which only the blocks bench holds, and the blocks bench runs it beside its level checks. The lane bench then runs the replica sweep, the comparator check, the balance level, the logic's search, the channel fit, the FFE-off run and its lane, and a unit test holds it to that list.

Each bench ran once at tt before these changes (commit 42b0f9c) and once after, one at a time, on this machine beside other jobs (``python3 -m bench.blocks --corner tt`` and ``python3 -m bench.mismatch --corner tt --without-skew``, transistors). The decks that did not change took 14 % more CPU time in the blocks run after and 8 % less in the mismatch run after, and the level deck at the balance codes, the same deck each time, took 122, 148 and 184 CPU s in three runs (the third in a lane run at tt after these changes), so the CPU seconds below compare only roughly, and the Newton iterations compare exactly.

.. list-table::
   :header-rows: 1

   * - Runs at tt
     - CPU s before
     - CPU s after
     - Iterations before
     - Iterations after
   * - calibration decks, unchanged (sweep, comparator, planted offset, five levels)
     - 936
     - 1,067
     -
     -
   * - word-to-pad run, FFE off
     - 540
     - 490
     - 14,591
     - 13,001
   * - word-to-pad run, pre 1 post 8
     - 631
     - 596
     - 14,682
     - 13,071
   * - six full-driver states
     - 297
     - 157
     - 36 a state
     - 18 a state
   * - driver without its pin inductors, two states
     - 141
     - none
     -
     -
   * - grouped seeds and the boost, unchanged
     - 75
     - 82
     -
     -
   * - blocks bench, whole process
     - 2,757
     - 2,536
     -
     -
   * - mismatch impedance, 16 full-driver states
     - 580
     - 284
     - 36 a state
     - 18 a state
   * - mismatch offset, staircase and seeds, unchanged
     - 571
     - 528
     -
     -
   * - mismatch bench, whole process
     - 1,253
     - 904
     -
     -

Every figure that the mismatch bench printed was the same after. The sign-off as a whole was not rerun for this comparison; the clean-clone CI run on commit 266411b, which has these changes, took 90.5 minutes (below).

Export's filter left free of its level
--------------------------------------

The first export deconvolved each corner's reference run (``make ami``, word-to-pad run into the bench receiver's terminations, transistors) by the IBIS half with the filter's level left free. At ss_hot the level followed the samples on the edges, where the run is not linear in the bits, and came out 4.4 % high, so the export as shipped (the half into the reference load, then the filter) reconvolved its run with 5.49 % error against the model's 4 % limit, and the generator stopped. The filter now has one step response for every sampling phase, and that step response is held at 1, so the I-V tables alone set the level. The export then reconvolves its runs with 0.32, 2.37 and 0.17 % at tt, ss_hot and ff_cold (``doc/runs/ami.csv``).

Steps in the last UI of the export's table
------------------------------------------

With the level held, every corner was within 3 % of the independent transistor runs in eye height and width, but the fit put the phases' differences into the table's last UI, where the impulse response stepped by 4 % of its peak at tt. The half's edge hid it on the 2.5 ps grid, but the known-answer test that resamples the model onto other grids read 2 % at 1.25 ps and 4 % at 5 ps against its 1 %. The last UI of the response is now held at zero and the penalty is on its second difference, and the test passes on every grid at every corner.

Run time: cuts tried after the CI run on 266411b
------------------------------------------------

The clean-clone CI run on commit 266411b took 90.5 minutes, twice the 45 minutes set for this stage. Its bench logs show where the time went: the sign-off starts its runs in the order of the specification's rows, eight at a time, so the five ``blocks`` runs and three ``mismatch`` runs start together, the lanes only as those end, and the logic and the flow last; more runs than cores go on until the flow ends, 12 minutes before the last lane (about 28,100 CPU s reported by the transistor benches and 1,811 s by the flow, in 73 minutes), so the benches' time follows their total work far more than their order. Of that work the five lanes (300 UI at a 2.5 ps step) take about 7,500 CPU s, the FFE-off runs about 2,900 and the runs at the chosen setting about 3,250. The cuts below were tried on scratch copies of that run's decks at tt, on this machine, sometimes beside other runs (transistors); none was kept.

* Level decks at a 40 ps maximum step instead of 10 ps. The deck at the found codes (pu 52, pd 50) took 70 to 79 CPU s against 132, with the same votes and each node's distance from its reference within 0.008 mV of that at 10 ps. The supply current while disabled read -0.055 uA against 0.107 uA, since a coarse trapezoidal step leaves the window's capacitor currents ringing, and 0.105 uA with a point every 10 ps on the enable source from 2.4 to 3.8 ns (90 CPU s). With that form, the calibration at tt, ss_hot and ff_cold (``python3 -m bench.blocks --calibration-only``) passed at ss_hot, but two level decks at tt (71.9 and 126.9 ns) and two at ff_cold (1.17 ns) stopped on ``timestep too small`` at node ``cal_enable``. The 10 ps step stays.
* Other calibration decks at a longer step. The comparator check at 40 ps ended at 5.79 ns of its 72.96 ns. The planted-offset deck at 40 ps took 94 CPU s against 108 and moved one edge by 0.1 mV. The replica sweep at 100 ps took 44 CPU s against 77, but the pull-down's largest step read 2.34 % against 0.85 % and neither leg stayed monotonic; at 40 ps it read 1.25 %. The mismatch staircase took 40 CPU s at 100 ps against 50, and its figures were not compared.
* Saving only the written vectors in the level and comparator decks left their time unchanged (226 against 227 CPU s, three runs side by side).
* Fewer node voltages in the full driver's operating point. With all 4,966 of the grouped driver's node voltages the state at FFE off, data 1, took 18 iterations and 30 CPU s; with none, 606 iterations and 73 s; with only the 1,236 or the 636 nodes away from the rails, 517 and 510 iterations and 388 and 226 s; without KLU, 208 s. Its operating point alone took 18 iterations and 12.5 s of matrix loading from the grouped driver's node voltages, and 4 iterations and 11.6 s from the full driver's own solution, so the first iterations, while the node voltages are held, set that time and a closer start would not shorten it.
* The blocks bench's run at the chosen setting taken from the lane. At tt its 6.25 ns waves are the first 3,488 time points of the lane's 12.9 ns run at the same codes and setting, to the last digit, so ``blocks`` could read the lane's run cut at 6.25 ns and save about 650 CPU s a corner. But the post-tap fault reruns ``blocks`` alone at both slow corners, which would then make the 12.9 ns run itself, about 1,500 CPU s after the calibration. By the CI run's times the benches would gain about 7 minutes (3,250 CPU s on eight cores) and the faults would end about 15 minutes later, an estimate that no run has checked. It was not built.

Eight copies of the replica sweep side by side took 76 to 83 CPU s each against 83 s alone, so this machine gives its eight cores to such runs, while the full driver's states took 69 to 101 s of analysis each in the CI run, and the one at FFE off with data 1, 93 s there, took 30 CPU s alone. At 45 minutes the benches and the faults would have less than half the work they have now, and the lanes with the word-to-pad runs alone come to about 13,600 CPU s, 28 minutes of eight cores, before the calibration, the driver, the mismatch seeds, the flow and the faults. A second clean-clone CI run of the same benches, on commit 750cc92, took 103.7 minutes (6,221 s: benches 4,884 s, faults 1,270 s) and ended SIGNOFF PASS with 18 of 18 items and all four faults caught; its transistor benches reported about 30,100 CPU s (blocks 2,877 to 3,310 a corner, lane 1,522 to 1,873, mismatch 1,074 to 1,466), 5 to 15 % more than on 266411b for the same decks, so runs on this machine spread by about that much. The run time stands in ``signoff/pending`` with the 90.5 minutes of commit 266411b as its best figure and its three recorded runs (a15955c, 266411b, and these cuts).

Benches with no shared results
------------------------------

The ``blocks`` and ``lane`` benches of one corner used to share the calibration search, the held level checks and the FFE-off word-to-pad run through ``build/shared``, and the driver bench kept its states there under a key of their inputs. Signoff runs the benches side by side in emptied folders and reruns one alone under a planted fault, so a bench that takes another's outcome signs off what its own sources may not make, and a fault's copy took clean results wherever the key missed a file that the step read. ``bench/shared_runs.py`` and every cache are gone. Each bench now runs its own calibration search in its own folder, and the driver's states run in every measurement. The work that the sharing saved is cut by design instead (Run cost of the sign-off, below).

Training at the lane's setting
------------------------------

The ``blocks`` bench made two word-to-pad runs a corner, one with FFE off for the model's choice and one at the chosen setting for the eye. It now makes one, at the setting that the lane holds for the corner, and judges the eye there from that run's own response. The model takes the FFE-off pulse out of the run's taps by least squares, chooses a setting by superposition over pre 0 to 4 and post 0 to 8, and prints ``ffe_choice_differs``, which row ``ffe_choice`` holds at 0. The eye now comes from the untruncated window, because the 99.9 % truncation drops a tail whose level is part of the eye. In the training runs below the truncated response read the eye 4.7 to 6.0 mV high at ss_hot and both fast corners (90.2 against 94.9 mV at ss_hot, pre 3 post 8) and 1.4 to 2.7 mV low at tt and ss_cold, and the bench prints it beside the row's figure as ``truncated_eye_height_mv``.

With the chooser on the untruncated window the choice moved at four corners. Training runs at the CI run's codes (scratch runs on the working tree with the extracted launch flops, transistors for the runs and the model for the figures) gave, by superposition, pre 2 post 8 at tt (114.3 mV against 112.4 mV at pre 1 post 8), pre 3 post 8 at ss_hot (90.9 against 90.6 mV at pre 2 post 8), pre 2 post 8 at ss_cold (104.0 against 99.4 mV at pre 1 post 8), and pre 2 post 8 at ff_hot and ff_cold (117.1 and 116.9 mV against 113.8 and 114.0 mV at pre 1 post 8). The lane's settings were changed to these. Trained again at the new setting, ss_hot chose pre 3 post 8 by 0.57 mV over pre 2 post 8, and ff_hot and tt chose pre 2 post 8, so each choice holds at the setting it is trained at. The ss_hot choice has the least margin of the five.

A flipped tap does not show in the reconvolution, because least squares returns a short filter p·C'/C that reconvolves the run exactly. The level of the pulse taken out of the run, its sum over 30 slices, moves by C'(1)/C(1): a flipped post reads 2.6 times at pre 2 post 8 and 3.0 times at pre 3 post 8, and a flipped pre 1.4 and 1.75 times (``tests/test_model_ffe.py``, with the window padded as a deconvolved window is; over a 3 UI pulse with no quiet samples least squares gives 1.72 instead of 2.6). Row ``pulse_level`` holds that level over the full driver's static FFE-off swing, which passes through no tap, to 0.85 to 1.3. The training runs above read 1.03 at tt (0.722 against 0.701 Vppd), 1.14 at ss_hot, 1.05 at ss_cold and 1.08 at both fast corners, the pulse's level into the channel deck within its 24 UI window lying above the static swing into 100 Ohm by up to 14 %.

Launch flops without their parasitic networks
---------------------------------------------

The kit's launch flops and clock buffers carried their extracted parasitic networks into every lane and word-to-pad run, 7,512 of the lane deck's 21,486 equations. The kit's CDL netlist of the same cells lists its ports in another order (``CLK D QN VDD VSS`` against ``VSS VDD CLK D QN`` for the flop), so taken with the deck's instance lines as written it put a flop output on ``ffclk`` and the clock on a buffer's ground pin. That is why an earlier try changed pad bits. With the ports put right, the CDL cells launched 39 ps early at the clock pins and their words 69.5 to 72 ps early, because they lack the networks' 2.46 fF of wiring a flop, and with each network shorted to one node a net the words came 1.1 ps early. The lane deck now reduces each network to one node for each pin and device terminal, tied to a hub by the network's effective resistance, with all of its capacitance moved to the nearest kept node (``kit_cells.write_reduced_cells``). In 4.5 ns runs at tt side by side (transistors) the deck fell from 21,486 to 15,754 equations and from 436 to 407 CPU s, with the same Newton iterations, launch edges within 0.021 ps, word edges within 0.21 ps and the pad bits within 0.01 mV. Device evaluation costs the same, so the saving is about 7 %, not the sixth that the equations suggested.

Lane stop after its compared bits
---------------------------------

The lane ran 12.9 ns for 218 compared bits. Its stop is now set by what ``measure_lane`` needs: it aligns 127 bits from bit 16 over a delay search, and the search ran to 120 UI although the receiver samples bit 0 at most 67.2 UI after the launch at the latest corner (latency 37.5 UI, a UI to the sample, 28.7 UI of channel flight). With the search cut to 80 UI the lane stops at 10.0 ns and compares 144 bits at the latest corner. A whole lane at tt at 11.6 ns with the reduced launch (codes 52 and 50, pre 1 post 8, transistors) compared 185 bits with no error, 36.95 UI of latency, 145.69 mVppd of lane eye and 279.73 mVppd of pad eye, the same as the extracted launch at 11.6 ns to 0.01 mV, in 913 CPU s against 978.

Mismatch bench on the codes its search reads
--------------------------------------------

The mismatch bench swept each seed's replicas over all 128 codes and ran the logic twice a seed. It now holds code 0, code 127 and the 15 codes of the search's first four steps in one short staircase, predicts each leg's edges from those codes by the logic's reference search on the linearly filled legs, and holds in a second staircase every code that a search can try with each edge within 4 codes of its prediction: 28 to 42 codes a seed. The last search runs on a model that raises on any code that was not held, and the logic's one Icarus run must end on the same codes and failure code, so a search that reads an unheld code stops the bench. The comparator offset deck's 1 ps points after each clock rise end at 100 ps instead of 150 ps, since the latch resolves within 83 ps at every corner. At tt and ff_cold (``python3 -m bench.mismatch --without-skew``, transistors) every printed figure was the same as before but one offset, which moved by 1e-6 mV, and the legs agreed with the whole staircase within 0.0007 of a step at every code that the search reads. A seed took 59.5 CPU s of ngspice at tt against 96.6 s, and a corner 512 CPU s against 855; ``signoff sim`` of the bench at ss_cold met ``zout_mismatch`` at 51.13 Ohm in 512 CPU s. Tried and dropped: a 0.125 ns hold (20 % saved, tables moved by up to 0.025 of a step), a 40 ps step (16 % saved), one operating point a code (191 against 28 CPU s), a 2 ps grid in the offset deck (moved 3 of 8 offsets at ff_cold by a 0.25 mV step). About 60 % of what remains is the full driver's impedance: each state spends about 10 of its 13 s of analysis in ngspice's handling of its 4,962 ``.nodeset`` lines during the first iterations of the operating point, and thinning them did not converge.

Run cost of the sign-off
------------------------

CI's work is budgeted at 14,400 CPU s, 12 minutes for each bench's chain and 30 minutes of wall time on 8 cores. The clean-clone CI run before this work took 31,640 CPU s and 86 minutes. The changes above (no shared results, one training run, the lane at its held setting, reduced launch networks, a 10 ns lane, the mismatch search's codes) and three more made the first attempt at that budget:

* The calibration level at the sweep's balance codes, both end codes and one code below the found codes is solved as operating points, with the vote following from the comparator's inputs and its measured offset, and only the found codes, where the comparisons lie nearest balance, run as a transient, which also gives the disabled current. The replica B fault is still caught by the calibration at tt (CI run below).
* The search runs the replica sweep beside the comparator check, and the driver's states run one at a time beside the training run.
* The flow skips the final report's IR drop analysis, which the bench does not read (about 3 CPU s). The CI run on 7969f69 ran the flow on two threads; it is back on four after it, because two save work only on a quiet machine (detailed route 851 against 1,180 CPU s) and cost wall time under load (608 against 387 s). The flow cannot reach 900 CPU s without changing the layout: the planted fault stops the router after two passes and must still leave violations, so the clean run always pays pin access and two full passes (661 CPU s on one thread) and about 1,000 CPU s in all.

The clean-clone ``.ci/run`` on commit 7969f69 ended SIGNOFF PASS (20 of 20 items, faults 4 of 4) and printed 25,490 CPU s: benches 19,955 (``blocks`` 1,464 to 1,653 a corner, ``lane`` 1,127 to 1,253, ``mismatch`` 818 to 982, ``flow`` 1,543, ``logic`` 139) and faults 5,535, of which the post-tap fault's two ``blocks`` reruns took 3,265. Its longest chain was ``blocks`` at ff_cold, 2,256 s, and ``make test`` took 5,318 s, of which pytest took 10.6 minutes. Two jobs outside CI (calibration decks and flow trials) ran on the machine for its first hour, so the figures read high: alone, a ``blocks`` run at tt took 1,567 CPU s, a ``lane`` at 10 ns 1,325 CPU s of which 1,054 in its ngspice run, and ``mismatch`` 512 CPU s. Of a ``blocks`` run, the training run takes about 550 to 680 CPU s, the model's choice over 45 settings about 100 CPU s (the statistical eye's product of cosines now runs in real arithmetic), the driver's states about 225 and the calibration about 450. The budget is missed on every count; this was the first recorded attempt, and the third met it (More simulators than cores, below).

Calibration levels at their operating points
--------------------------------------------

The level checks at both end codes and one code below the found codes, and the level at the sweep's balance codes that fills the model, are now operating points of the calibration level in its four select and swap states, solved in one deck; each vote follows from the comparator's inputs there and the offset that the comparator check measured at that level. One transient stays at the found codes, where the comparisons lie nearest balance and kickback matters, now started from the enabled operating point, and a separate 4 ns deck gives the current with ``cal_enable`` low (the same as before to every printed digit). ``cal_found_settling_mv``, the largest gap between that transient and the operating point at the same codes, reads 0.038, 0.056 and 0.015 mV at tt, ss_hot and ff_cold. Side by side on the same loaded machine, one ngspice at a time (transistors), the held calibration fell from 1,311, 937 and 1,242 CPU s to 537, 454 and 528 at tt, ss_hot and ff_cold, and the search alone from 456, 373 and 408 to 254, 227 and 226. Every sweep, comparator and planted figure, the found codes and the judged votes stayed the same; the balance codes moved by at most 0.057 of a code, because the transient's references carried 0.016 to 0.03 mV of kickback from the previous decision that the operating point does not. With the replica B fault planted at tt the calibration stopped with 2 votes differing at code pair (127, 0), where replica B's node sits 1.65 mV below its reference and the model puts it 86 mV above. The large inputs at the end codes are no longer decided by the transistor comparator in the level, so a fault that shows only there in the level would not be seen. Tried and not kept: the replica sweep as a DC sweep (123 against 59 CPU s, every code needing gmin stepping), 0.5 ns a code (the pull-down's largest step read 1.11 % against 0.85 %), KLU in the operating-point deck (one solution failed at ff_cold). Larger gmin steps (``gminfactor=100``) brought the cold corners' operating points from 125 to 45 CPU s at ss_cold.

More simulators than cores
--------------------------

The CPU seconds of the first attempt at the budget read two to two and a half times what the same runs cost on a quiet machine. On this 8-core machine, with nothing else running, ``signoff sim`` of ``blocks`` at tt took 603 CPU s (its training run 277, the driver's states 81), a ``lane`` at tt 547 CPU s (446 in its ngspice run) and ``mismatch`` at tt 230 CPU s; the 1,567, 1,325 and 512 CPU s given above for runs alone do not repeat on a quiet machine, and which other runs shared the machine when they were taken was not recorded. Copies of one full-driver operating-point deck (``state_pre0_post0_data0``, 22,000 equations) run side by side took 8.7, 8.3, 9.3, 8.8 and 9.9 CPU s a copy with 1, 2, 4, 7 and 8 copies at once, 13.8 with 16 and 19.7 with 24, and the 16 copies took 25.8 s and the 24 took 56.3 s of wall time against 10.0 s for 8: past the number of cores, each run costs more and the machine does less. Signoff ran eight benches at once and each bench started its own runs side by side (the search's sweep beside its comparator check, the training run beside the calibration, two mismatch seeds, the flow on four threads), so 16 to 28 simulators shared the 8 cores.

Every ngspice run now takes a core first (``bench/cores.py``): one of eight lock files in the system's temporary folder, held with ``flock`` for the run and freed by the kernel however the run ends; the flow takes four together for its four threads, so that it holds none idle while it waits for the rest. The files are empty and pass nothing from one run to another, so no bench reads what another wrote, and a bench rerun alone under a fault simply finds every core free. A bench's ``run cost`` line now gives the time in which it waited for a core while it held none, and ``make test`` takes a bench's chain as its wall time less that wait.

The post-tap fault was caught by ``eye_height``, which reran ``blocks`` at both slow corners (3,265 CPU s in the CI run on 7969f69). The flipped post tap closes the transistor lane's far-end eye as well, and the lane at tt, one run, now catches it by ``prbs_typical``. The lane stopped on a closed eye, because the model's agreement has no eye to divide by, so its bit errors were never printed; it now prints every lane figure and leaves ``eye_height_error_pct`` unmeasured, which fails ``model_agreement``. ``signoff sim`` of the lane at tt on a patched copy (schematic) counted 18 bit errors in 145 compared bits with the far-end eye at -106.5 mV against the model's -88.0 mV, in 547 CPU s.

The clean-clone ``.ci/run`` on commit 49d92fe, with the core tokens and the fault on the lane, ended SIGNOFF PASS (20 of 20 items, faults 4 of 4) and printed 9,086 CPU s: benches 7,618 (``blocks`` 579 to 635 a corner, ``lane`` 519 to 579, ``mismatch`` 207 to 263, ``flow`` 606, ``logic`` 46) and faults 1,468 (the post-tap fault's lane at tt 538, the flow fault 536, the replica B command 198 and its clean run 190, the logic fault 5). The longest chain was the lane at tt, 568 s, and ``make test`` took 1,911 s against 1,800, pytest 37 s of it. It was the second recorded attempt: CPU and chains within the budget, the wall time 111 s over it. Signoff started ``blocks`` at five corners and ``mismatch`` at three first and the lanes only 7 to 9 minutes in, and the lane at ff_cold then waited 243 s for a core, so the benches ended 22.5 minutes in with three lanes alone on the machine for their last minutes, and the faults took 8.6 minutes more, the lane's fault run 513 s of it.

The third attempt starts every bench and corner at once (``signoff run -j 17``, 17 bench runs) and lets the tokens hold them to the cores, with the lane's runs first: while a lane's run waits for a core, it holds a shared lock on one more file, and the runs of other benches take no core while that lock is held. The clean-clone ``.ci/run`` on commit d6b1c97 ended SIGNOFF PASS (20 of 20 items in 1,038 s, faults 4 of 4 in 521 s) and printed 8,851 CPU s: benches 7,271 (``blocks`` 553 to 602 a corner, ``lane`` 491 to 533, ``mismatch`` 212 to 263, ``flow`` 599, ``logic`` 46) and faults 1,580 (the post-tap fault's lane at tt 544 with 18 bit errors, the flow fault 596 with 57 violations, the replica B command 220 and its clean run 216, the logic fault 5 with 78 failed checks). The longest chain was the lane at ff_cold, 539 s (606 s of wall time, 68 s of it waiting for a core), and ``make test`` and the whole ``.ci/run`` took 1,602 s. The flow took its four cores first and ran at once; the lanes waited 23 to 172 s, the ``blocks`` runs 299 to 608 s and the ``mismatch`` runs 724 to 753 s, which they spent behind the lanes. That meets the budget on all three counts: 8,851 of 14,400 CPU s, 539 of 720 s for the longest chain and 26.7 of 30 minutes. The wall time has the least margin, 198 s; the lane's fault run (518 s), which starts only when the benches end, is the most of the faults' 521 s.

Waiting in the serializer
-------------------------

The lane's latency was 36.0 to 37.5 UI, of which about 29 UI was waiting: each rank's 2:1 mux took both bits into flip-flops and sent the second through a half-cycle latch, so a bit left half a cycle after its capture at both ranks, and rank 1 waited most of a word clock for the rising edge after the logic's launch. ``mux2_latch`` now holds d0 in one latch and d1 in two, the classic latch mux, so each bit leaves as its latch closes (about 8 UI less at rank 1 and 4 UI at rank 2).

Rank 1 was also tried closing on the falling edge of ``ck1g5625``, which sent every word 8 UI sooner: ``signoff sim`` of the lane at each corner (transistors, outside CI) measured 17.00, 16.09, 16.26, 17.44 and 17.55 UI at tt, ss_hot, ss_cold, ff_hot and ff_cold with no bit error in 164 to 166 bits. It halves the time the logic has to deliver a word, and the lane's kit flops launch earlier than the routed logic does. With the word outputs given 480 ps of output delay instead of 160 ps, so that a word settles 160 ps before the falling edge as it settled 160 ps before the rising edge, ``make flow`` missed setup by 6.94 ps at the slow corner on ``word[4]``: 149 ps of clock tree, 92 ps from the flop's clock to its output, 19 ps of inverter and 35 ps of output buffer against 289 ps required. Rank 1 therefore closes on the rising edge, as before.

With the latch muxes the tap path's handoffs were measured again, and three held less than the 20 ps that every handoff keeps:

* The rank 2 lanes changed 93 to 95 ps after the cb0 rise, just after the cb0 sampler closed (13.8 ps of hold at ff_cold). A cb270 capture latch now sits ahead of each cb0 sampler and closes 200 ps after the cb0 rise.
* On lanes 1 to 3 the cb0 sampler fed cb180 latches, and lane 3's cb180 latch fed cb0, so each later latch closed as the earlier one opened and held one clock-to-q delay (12.5 ps at ff_hot in the earlier record). Every lane now steps one phase a latch, which adds six latches.
* Lane 2's pre, main and post latches ran one phase early, so their outputs changed as their mux4 windows closed (18.1 ps at ff_cold). They now run on cb270, cb0 and cb90.

None of these moves a mux4 window, so they cost no latency. The dummy clock loads are rebalanced to eight latch clocks on every phase, the divider counted on cb90. ``make tap-path CORNER=all`` (record ``doc/runs/tap_path.csv``, transistors) gives at least 52.1 ps of hold and 32.0 ps of setup at every handoff and corner, the narrowest one-UI pulse at 37.75 ps or more, the drive skew at 1.13 ps or less and the window spread at 1.10 ps or less. The window setup at ss_hot fell from 36.9 to 32.0 ps, which the eighth latch clock on each phase may explain. With rank 1 closing on the rising edge, ``signoff sim`` of the lane (transistors, outside CI, on the working tree of this change) measured 24.99, 24.09 and 25.55 UI at tt, ss_hot and ff_cold with no bit error in 157, 156 and 158 bits, and 0.388, 0.364 and 0.442 pJ/bit, against 36.95, 36.03 and 37.51 UI and 0.383 pJ/bit at tt before. That misses the plan's 24 UI by up to 1.55 UI, and ``signoff/pending`` keeps the aim open. The serializer testbench at tt (``bench/serializer_tb.sp`` with the clock buffers' real load, transistors) gives rank 1 515.8 ps of setup and 123.8 ps of hold, rank 2 89.6 and 205.1 ps, and 787.7 ps from ``ck1g5625`` to the first lane bit against 1,267 ps before, with no error in 7 words.

The clean-clone CI run on bbb7cfa measured 24.99, 24.09, 24.25, 25.43 and 25.55 UI at tt, ss_hot, ss_cold, ff_hot and ff_cold with no bit error in 156 to 158 bits, and the post-tap fault still closed the lane's eye at tt (19 bit errors). That run took 11,448 CPU s, a longest chain of 724 s (the lane at ff_hot) and 2,053 s, past the budget's 720 s and 30 minutes. Every bench cost 20 to 40 % more than on d6b1c97, ``mismatch`` among them, whose circuits did not change, and the lanes took 644 to 704 CPU s against 491 to 533, so the machine's share and the latch muxes' share are not yet told apart. The run time stands in ``signoff/pending``.
