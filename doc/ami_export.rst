IBIS-AMI export
===============

The export lets you run the transmitter in your own channel with any IBIS-AMI simulator. It is made of
three files, all generated from transistor runs of the schematic at tt, ss_hot and ff_cold:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``ami/notch_tx.ibs``
     - One ``[Component]`` with ``padp`` and ``padn`` as a ``[Diff Pin]`` pair and one ``[Model] notch_tx`` of type
       Output, with typ, min and max columns from tt, ss_hot and ff_cold
   * - ``ami/notch_tx.ami``
     - The AMI parameters
   * - ``ami/notch_tx_tables.h``
     - The filter's impulse response at each corner, which ``ami/notch_tx.cpp`` includes

``make`` builds ``build/ami/notch_tx.so`` and copies the ``.ibs`` and ``.ami`` files beside it. Point your
simulator at ``build/ami/notch_tx.ibs``, and it finds the library and the ``.ami`` file through
``[Algorithmic Model]``. Give the channel from ``padp`` and ``padn`` onwards, with its pad and ESD capacitance,
because the model holds only the driver's own.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Type
     - Range
     - Default
   * - ``pre_slices``
     - Integer
     - 0 to 4
     - 2
   * - ``post_slices``
     - Integer
     - 0 to 8
     - 8
   * - ``corner``
     - String, format Corner
     - ``tt`` (typ), ``ss_hot`` (min), ``ff_cold`` (max)
     - follows the IBIS column

The defaults are the setting that the link model chooses at tt. The pre-cursor tap leads the main tap by
one UI and the post-cursor tap lags it by one UI, and the output is (main x(t - UI) - pre x(t) - post
x(t - 2 UI)) / 30 with main = 30 - pre - post, so the response is delayed by one UI. The corner is of
format Corner, so the simulator sends the response that matches the IBIS column it runs. Never run one
corner's response on another column.

IBIS model
----------

.. list-table::
   :header-rows: 1

   * - Keyword
     - Source
   * - ``[Pullup]``, ``[Pulldown]``
     - Full 30-slice driver at the calibrated codes, FFE off, data 1, both pins swept together by a dc sweep
       from -0.85 to 1.5 V, current into the pin. ``padp`` gives the pull-up and ``padn`` the pull-down.
       The tables hold 100 rows from -0.735 to 1.47 V (-VDD to 2 VDD of the highest supply), and the pull-up
       voltages are taken from VDD.
   * - ``[Ramp]``
     - One switch of the full driver's ``main`` lines (10 ps bench edges behind 200 Ohm), rising ``padp`` into
       50 Ohm to ground and falling ``padn`` into 50 Ohm to VDD, 20 to 80 % on the driver's side of the pin
       inductors
   * - ``C_comp``
     - The driver's own capacitance at 12.5 GHz on its side of the pin inductors, as the driver bench measures
       it, averaged over both pins and data states, plus the inductor's 4 fF substrate capacitance on that
       side
   * - ``[Package]``
     - ``L_pkg`` is the 200 pH pin inductor and ``C_pkg`` its 4 fF on the pad side. ``R_pkg`` is 0, because the
       I-V tables are taken at the pin and hold the inductor's resistance.

The ``[Ramp]`` is the driver's own edge, about 3 to 5 ps from 20 to 80 %, because the bench drives the tap
lines with sharp edges. The transmitter's slower edge, set by the serializer and the tap buffers, is held
in the AMI filter, so a simulation of the IBIS model without its AMI part shows edges faster than the
transmitter's.

The ``Executable`` line names the platform ``Linux_gcc_64``. pyibis-ami reads ``Platform_Compiler_Bits`` as
three fields split at underscores, so ``Linux_gcc_x86_64`` is not found.

How the response is made
------------------------

A simulator builds the analog channel from the IBIS half (the I-V tables, ``C_comp``, the package and the
``[Ramp]`` edge) and filters it with the AMI model. The filter must therefore hold what the transistors do
beyond that half and nothing that the half already has. A word-to-pad run of the lane deck at FFE off
drives a reference load (the pads straight into the bench receiver's 50 Ohm terminations, without the
channel deck's 150 fF pads) for 7 ns. The linear IBIS half of the same corner drives the same load: each
pin is a Thevenin source with the mean small-signal resistance of the pull-up and pull-down tables at
their operating points into that load, a swing that gives the same pin levels there, and a linear edge
of the mean 20 to 80 % time over 0.6, then ``C_comp``, the package and the load. The run's pad voltage is
deconvolved by the half's response and the run's bits at once, by Tikhonov-regularised least squares with
the regularisation chosen by generalised cross-validation (section II of "IBIS-AMI Modeling of Re-driver
Circuits via Deconvolution-based Impulse Response Extraction"). Four rules shape the solution:

- Every sampling phase has the same step response, because a linear time-invariant filter has one. The
  run's own response does not, because its samples on the edges are not linear in the bits.
- The step response is held at 1, so that the half's I-V tables set the level. Left free, the level
  followed the edge samples and came out 4.4 % high at ss_hot.
- The last UI of the response is held at zero, and the penalty is on its second difference. Without
  them the fit put the phases' differences into the last UI (4 % of the peak at tt) and left a ripple
  from sample to sample that the half hides but a simulator on another grid does not.
- The step response is held to straight lines between UI points, except in a window around the edge
  from 1 UI before the run's step response crosses half its final value to 1.5 UI after, where it is
  held straight between 5 ps points.

The last rule is needed because a one-UI hold passes nothing at multiples of the bit rate, so the run's
data leaves the filter free at 25, 50, ... 200 GHz, and the division by the half raises whatever the fit
puts there. Left free, the fit filled those frequencies with the edges' nonlinearity, and the step
response rippled at the UI to the end of the response (see Results). Lines between UI points carry
nothing at the bit rate or above, and the edge window is too short to hold a narrow peak, so the free
frequencies follow their neighbours. The 5 ps points inside the window hold the grid's 200 GHz, where
the fit otherwise raised the gain at ff_cold.

The export as shipped (the half into the reference load, then the normalised filter) must reconvolve the
run within 4 % of its mean absolute pad voltage, the model's own limit. The filter, read from the
impulse table as the model integrates it, must also meet two limits at every corner:

- Its step response ripples by less than 0.5 % of its final value within the UI. The ripple is half the
  peak-to-peak in each whole UI, from 2 UI after the step first reaches 99 % of its final value.
- Its highest gain from 25 GHz to 200 GHz is at or under its lowest gain from 22.5 to 25 GHz, both read
  in 25 MHz steps.

The generator fails when any of these is missed, and the export's tests read the committed table the
same way.

The export's check
------------------

``make ami-check`` runs the export as a simulator does. The channel deck's AC run (each of ``padp``,
``padn``, ``chp`` and ``chn`` driven in turn behind 50 Ohm, 20 MHz to 100 GHz in 20 MHz steps) is written as
the four-port Touchstone file ``build/ami_check/notch_channel.s4p`` against 50 Ohm on every port and read
back. The linear IBIS half drives it, with the far ports in the bench receiver's 50 Ohm terminations. The
far-end impulse response goes through ``AMI_Init`` of the built library at pre 4 and post 8 through
pyibis-ami, and a one-UI hold gives the far-end symbol response. Its noiseless eye over the bits of an
independent transistor run is compared with that run's own: a word-to-pad run of the lane deck at pre 4
and post 8 into the channel deck for 8.6 ns, which plays no part in the export. Both eyes are measured the
same way, as the lowest sample of a 1 less the highest sample of a 0 at each sampling delay in steps of
UI/320, with the height at the best delay and the width where the opening falls to zero. The aim is
3 % in height and in width at every corner.

Results
-------

The export was written by ``python3 -m ami.generate --from-runs`` from the runs that ``doc/runs/ami.csv``
names (schematic transistors, ASAP7 predictive models) and checked by ``make ami-check``. The runs were
made by ``python3 -m ami.generate --slots 3``, the generator that ``make ami`` calls, with three ngspice
at a time, in 51 minutes. The runs other than the calibration searches took 4,402 CPU s. The three
searches record no CPU time and ran for about 6 minutes each, with at most two ngspice. The library was
called through pyibis-ami. Every corner is within 3 % in eye height and width.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output resistance (Ohm)
     - C_comp (fF)
     - Ramp 20 to 80 %, rise and fall (ps)
     - Export reconvolution error (%)
     - Eye height, transistors and export (mV)
     - Eye width, transistors and export (ps)
     - Differences, height and width (%)
   * - tt
     - 50.16
     - 60.5
     - 2.73 and 3.35
     - 0.60
     - 103.3 and 104.4
     - 32.53 and 32.00
     - +1.06 and -1.62
   * - ss_hot
     - 50.85
     - 57.4
     - 3.61 and 4.95
     - 3.11
     - 99.1 and 100.2
     - 33.10 and 32.74
     - +1.11 and -1.09
   * - ff_cold
     - 49.56
     - 62.9
     - 2.40 and 2.80
     - 0.53
     - 109.5 and 109.9
     - 32.60 and 31.97
     - +0.39 and -1.91

The eyes are noiseless, over bits 16 to about 125 of the independent runs' PRBS7, so they prove no error
rate. The export's eyes come out a little narrower than the transistors' at every corner (1.1 to 1.9 %).

The filter's ripple at the UI and its gain ratio (the highest gain from 25 to 200 GHz over the lowest from
22.5 to 25 GHz) are read from the impulse tables. The previous export was deconvolved without the straight
lines from runs at commit 81c97b0. The same deconvolution of the runs above gives the middle figures,
and the shipped export the last.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ripple at the UI, previous, without lines and shipped (%)
     - Gain ratio, previous, without lines and shipped
   * - tt
     - 0.89, 0.77 and 0.035
     - 1.26, 1.25 and 0.9997
   * - ss_hot
     - 5.66, 5.77 and 0.17
     - 63.7, 62.2 and 0.9991
   * - ff_cold
     - 0.86, 1.04 and 0.020
     - 1.22, 1.88 and 0.9998

At ss_hot the previous filter had a notch of 0.03 at 24.25 GHz beside a gain of 1.53 at 25 GHz and 2.0
at 50.3 GHz, and at ff_cold the filter without lines peaked at 200 GHz. The shipped filters fall
steadily through 25 GHz (0.88, 0.81 and 0.90 there at tt, ss_hot and ff_cold). The straight lines cost
reconvolution accuracy at every corner (0.31, 2.36 and 0.18 % without them) and moved the eye check by
no more than 0.2 points (the filter without lines applied in numpy), because a noiseless eye at exactly
25 GBd does not see a ripple at the UI.

.. figure:: img/ami_check_eyes.png

   Noiseless far-end eye opening against the sampling delay at pre 4 and post 8: the schematic transistor
   runs ``build/ami_runs/CORNER/independent`` against the export over the channel deck's Touchstone file.

The driver's own capacitance reads 52.6 to 59.7 fF at the three corners, above its 30 fF budget, which
stands in ``signoff/pending`` (design notes, "Driver capacitance above its 30 fF budget"). ``C_comp``
carries the measured figure, not the budget.

Making the export again
-----------------------

``make ami`` makes every transistor run again, at most four ngspice at a time, each on one thread in its
own folder under ``build/ami_runs/CORNER``: the calibration search (the codes that the logic finds on the
transistor replicas), the I-V sweep, the driver's capacitance, the ramp, the reference run, the
independent run, and the channel deck's AC run. Each run
keeps its reduced results (arrays and figures, never waveforms) in ``build/ami_runs``, and the generated
files name every run with its folder, date, commit and CPU time. Then it writes the files and runs
``make ami-check``.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make ami``
     - All the runs, the files and the check
   * - ``python3 -m ami.generate --slots 3 --no-check``
     - All the runs and the files, with three ngspice at a time instead of four, without the check
   * - ``python3 -m ami.generate --from-runs``
     - The files and the check from the reduced results, without new runs
   * - ``python3 -m ami.generate --from-runs --reduce``
     - The same, after reducing the word-to-pad runs again from the waves left in their folders
   * - ``make ami-check``
     - The check alone, on the built library
