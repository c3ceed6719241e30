# notch-relay

notch-relay is the transmit half of a board-level retimer: a 25 GBd NRZ source-series-terminated (SST) transmitter in ASAP7 FinFETs, from a 32-bit word to the pad. It runs from 0.7 V ±5 % over 0 to 105 °C, and it is a pre-layout design on the kit's predictive models. Because a retimer sits in the middle of a link, the data path aims for a short, fixed latency from word to pad.

The logic takes your 32-bit words at 781.25 MHz and hands the transmitter 16-bit words at 1.5625 GHz. Two ranks of 2:1 latch muxes reduce them to 8 and then 4 lanes. Each lane is retimed by a chain of latches for the pre-cursor, main and post-cursor taps, and six quarter-rate 4:1 muxes make a true and a complement line for each tap at 25 Gb/s. Every line is split into two segments of 15 slices, each driven by its own tap buffer. The 30 SST slices drive the two pads in parallel. Each slice is switched to one tap, so the FFE weights are slice counts (pre 0 to 4, post 0 to 8, main the rest), and the output impedance stays at one slice over 30 whatever the taps. A slice drives padp from the true line of main or the complement line of pre or post, and padn from the opposite lines, through identical selectors. Four 6.25 GHz clock phases come from outside, and a divide-by-two chain makes the 3.125 and 1.5625 GHz clocks and returns the slowest to the logic.

The logic trims the slices to 1.5 kOhm a leg, 50 Ohm for the driver, with separate pull-up and pull-down codes. It first compares a replica of the slice's pull-up leg, loaded by an off-chip 4.5 kOhm reference resistor, with 3/4 VDD, and then a replica pull-down under a copy of that pull-up with VDD/2, on a StrongARM comparator whose inputs are swapped between the two comparisons of each code. A Python model, checked against the transistors, deconvolves the word-to-pad response from a transistor run, cascades it with a fit of the channel, chooses the FFE setting and estimates the eye.

```
 32 b @ 781.25 MHz   16 b @ 1.5625 GHz      8 lanes @ 3.125 Gb/s      4 lanes @ 6.25 Gb/s          12 lines @ 25 Gb/s
 user ──> [logic] ──> [rank 1: 8 x mux2_latch] ──> [rank 2: 4 x mux2_latch] ──> [retime_latch chains] ──> [6 x mux4] ──> [12 x tap_buffer] ──> [30 x sst_slice] ──> padp, padn
             ^             ^ ck1g5625                   ^ ck3g125                  ^ cb0..cb270           ^ cb0..cb270
             |             |                            |                          |
             +── ck1g5625 ─┴──── [div2] <───────────── [div2] <── cb90 ── [4 x clock_buffer] <── ck0, ck90, ck180, ck270
```

## Setting up

On a fresh machine with the tools listed under Running it, two commands do all the set-up. Each first installs the Python packages of `requirements.txt` with pip, once and again only when that file changes, and netlists the leaf cells into `build/netlist/`.

```
make lane CORNER=tt    # the main job: calibration, driver, model and the transistor lane at tt
make test              # unit tests, logic lint and the whole sign-off
```

## Results

Every figure below comes from the clean-clone CI run of `make test` (`.ci/run`) on commit a15955c, which ended SIGNOFF PASS with all 18 specification items met and the four planted faults caught (benches `blocks`, `lane`, `mismatch`, `logic` and `flow`; record `doc/runs/signoff.csv`), unless the text names another run. The datasheet, `doc/datasheet.md`, gives every row at every corner with its margin, from the later clean-clone CI run on commit 266411b (SIGNOFF PASS, 18 of 18 items, faults 4 of 4), whose benches stop the word-to-pad runs at 6.25 ns and measure each driver state with one sweep; its figures match the ones below but for the model's, which follow the shorter runs, the fast corners' driver operating point (below) and the driver's own capacitance, 0.009 fF lower at tt. They are transistor-level schematic results (pre-layout, predictive models) except where a row says model. The model's eye figures are estimates from transistor word-to-pad runs, at a bit error ratio of 1e-12 with 1 mV rms Gaussian noise and 0.5 ps rms Gaussian jitter. ngspice's devices are silent in transient, so a run of a few hundred bits proves no low error rate: each lane figure gives its count of bits.

### Calibration and driver

The calibration is the RTL's own search, run in Icarus on the calibration model filled at each corner from the transistor replica sweep, comparator and level, and then held against the transistor level at both ends of the trim, one code below and at the found codes. The driver figures are measured on the full 30-slice driver at the found codes, in every state that the lane uses: FFE off, the chosen setting and pre 4 with post 8, each with the data at 1 and at 0.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| `pu_code`, `pd_code` found by the logic | 52, 50 | 84, 79 | 77, 74 | 30, 29 | 27, 26 | |
| balance codes of the model, pull-up and pull-down | 51.91, 49.41 | 83.54, 78.67 | 76.36, 73.80 | 29.52, 28.71 | 26.98, 25.47 | |
| calibration failure code | 0 | 0 | 0 | 0 | 0 | |
| level votes judged against the model, differing | 14, 0 | 12, 0 | 10, 0 | 12, 0 | 14, 0 | |
| comparator cases differing from the behavioural comparator | 0 of 16 | 0 of 16 | 0 of 16 | 0 of 16 | 0 of 16 | |
| comparator offset at 3/4 VDD and VDD/2 (mV, ramp resolution 0.04 mV) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | |
| planted 3 mV offset left by the swapped pair (levels not cancelled) | 0 | 0 | 0 | 0 | 0 | |
| pull-up range margin, weak and strong end (% of 1.5 kOhm) | 41.6, 58.3 | 52.5, 25.1 | 51.4, 31.4 | 27.7, 93.1 | 26.5, 99.9 | |
| pull-down range margin, weak and strong end (%) | 40.8, 62.1 | 52.0, 29.7 | 50.7, 34.4 | 27.5, 97.3 | 25.7, 104.1 | |
| largest trim step, pull-up and pull-down (% of the leg) | 0.83, 0.85 | 0.66, 0.67 | 0.68, 0.70 | 1.03, 1.10 | 1.05, 1.19 | at most 1.5 (plan) |
| `zout_ohm`, farthest from 50 Ohm over every state and pin | 51.52 | 53.19 | 52.75 | 49.15 | 49.42 | 45 to 55 |
| zout with FFE off, at the chosen setting and at pre 4 post 8 (Ohm) | 50.28, 51.40, 51.52 | 50.92, 53.06, 53.19 | 50.76, 52.63, 52.75 | 49.15, 50.22, 50.28 | 49.42, 50.24, 50.30 | |
| `return_loss_db`, worst state from 0.1 to 12.5 GHz | 12.74 | 12.36 | 12.47 | 12.89 | 12.80 | at least 8 |
| return loss with FFE off, at the chosen setting and at pre 4 post 8 (dB) | 13.09, 12.78, 12.74 | 12.97, 12.41, 12.36 | 12.98, 12.50, 12.47 | 13.13, 12.92, 12.89 | 12.99, 12.83, 12.80 | |
| driver's own capacitance at 12.5 GHz, its side of the pin inductor (fF) | 57.5 | 52.9 | 55.6 | 57.4 | 60.1 | at most 30 (plan) |
| `swing_vppd`, FFE off into 100 Ohm | 0.701 | 0.663 | 0.663 | 0.740 | 0.739 | at least 0.38 at ss |
| `boost_db`, pre 4 and post 8, and the model's Nyquist-over-DC gain of that setting | 13.91, 13.11 | 13.87, 12.35 | 13.88, 12.64 | 14.84, 13.22 | 14.96, 13.25 | at least 12 |
| replica A pull-up and replica B pull-down at their own operating points (Ohm) | 49.96, 49.73 | 50.32, 50.26 | 50.28, 50.18 | 49.25, 49.17 | 49.49, 49.25 | |
| driver chord against replica A and replica B (%) | +0.00, -0.00 | +0.01, +0.08 | +0.01, +0.09 | +5.11, -7.32 | +12.90, -11.31 | |
| calibration current with `cal_enable` low (uA) | 0.11 | 1.12 | 0.04 | 2.16 | 0.04 | |

The impedance and return loss rows are the worst of every state; each state's figure is printed beside them. Every return-loss minimum lies at 12.5 GHz, at pre 4 and post 8. The boost row's figure is the ratio of the static levels at pre 4 and post 8 (the transition over the steady level), and the model's gain of the same setting from the FFE-off pulse response is given beside it. The disabled current at the hot corners is the leakage of replica A's pull-up switches into the reference resistor.

In this run the full driver's operating point at the fast corners was not what the grouped driver gives: at ff_cold it settled at 0.529 and 0.161 V on the pads with data 1, where the grouped driver puts them at 0.552 and 0.182 V, so the chords at ff_hot and ff_cold, the comparison with the replicas and the boost there (14.84 and 14.96 dB, above the ideal 13.98 dB) came from points that are not solutions of the circuit, holding 23.5 mV across a pin inductor at DC. In the CI run on commit 266411b, where each driver state is one S-parameter sweep on one operating point (design notes), both fast corners settle at the grouped driver's point, mirrored between the data states (0.552 and 0.182 V at ff_cold). There the chords read 49.17 to 49.49 Ohm, the replicas agree with the driver within 0.05 %, `boost_db` reads 13.86 and 13.91 dB at ff_hot and ff_cold, and `zout_ohm` 49.16 and 49.42 Ohm (record `doc/runs/signoff.csv`, transistors).

### Model

The model takes each corner's FFE-off word-to-pad run (7 ns in this run, driver grouped, into the channel deck), chooses the FFE setting, and takes the eye from a second run at that setting. The channel fit is within 0.27 dB of ngspice to 25 GHz, and its UI pulse within 0.02 % at the peak of the IFFT of ngspice's transfer.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| FFE setting chosen, pre and post | 1, 8 | 2, 8 | 2, 8 | 1, 8 | 1, 8 | |
| eye height predicted from the FFE-off run (mVppd, model) | 120.2 | 99.3 | 107.7 | 129.4 | 130.0 | |
| `eye_height_mv` at 1e-12 (mVppd, model) | 108.9 | 94.0 | 101.0 | 118.0 | 118.6 | at least 30 at ss |
| `eye_width_ui` at 1e-12 (UI, model) | 0.639 | 0.609 | 0.625 | 0.640 | 0.641 | stretch: at least 0.45 |
| reconvolution error of the untruncated response, FFE off and chosen (%) | 1.16, 0.98 | 2.56, 2.08 | 1.64, 1.20 | 0.93, 0.88 | 0.93, 0.89 | at most 4 |
| energy lost by the 99.9 % truncation, chosen run (%) | 2.39 | 2.20 | 2.08 | 2.32 | 2.31 | |
| model far end against the run's receiver (mV rms) | 3.94 | 3.87 | 3.20 | 4.23 | 4.29 | |
| noiseless far-end eye, model against the run (%) | +4.5 | -0.1 | -0.3 | +4.2 | +4.3 | |

![Statistical eye and bathtub of the model at ss_hot](doc/img/signoff_statistical_eye_ss_hot.png)

### Lane

The lane runs PRBS7 through the pads, the channel and the receiver for 12.9 ns, at the codes that the logic found and the FFE setting that the model chose at the same corner, with the driver grouped by segment and tap.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| bit errors at the receiver | 0 | 0 | 0 | 0 | 0 | 0 |
| bits compared | 218 | 217 | 217 | 218 | 218 | at least 127 |
| FFE setting, pre and post | 1, 8 | 2, 8 | 2, 8 | 1, 8 | 1, 8 | |
| latency, first bit of the word (UI) | 36.95 | 36.03 | 36.20 | 37.39 | 37.51 | at most 48 at ss, stretch 36 |
| latency, last bit of the word (UI) | 51.95 | 51.03 | 51.20 | 52.39 | 52.51 | |
| energy (pJ/bit) | 0.387 | 0.362 | 0.347 | 0.461 | 0.441 | at most 0.8 at tt |
| far-end eye height, noiseless (mVppd) | 145.7 | 129.2 | 135.6 | 155.8 | 155.6 | |
| model's noiseless far-end eye over the same bits (mVppd, model) | 150.7 | 132.5 | 136.1 | 162.8 | 163.3 | |
| `eye_height_error_pct`, size of the difference (%) | 3.47 | 2.53 | 0.36 | 4.46 | 4.95 | at most 20 |
| pad eye height (mVppd) | 280 | 221 | 221 | 295 | 294 | |
| largest pad crossing offset from the UI grid (ps) | 1.4 | 1.3 | 1.5 | 1.4 | 1.3 | |
| ngspice CPU time of the lane run (s) | 1425 | 1389 | 1424 | 1474 | 1511 | |

Energy counts the transmitter's own supply only, the clock buffers included, at the lane's FFE setting. The stretch latency of 36 UI is missed at every corner, by 0.03 UI at ss_hot and up to 1.5 UI at ff_cold (`signoff/pending`). The stretch eye width is met at every corner. The lane bench took the calibration and the FFE-off run from the `blocks` bench of its corner, so its own CPU time is that of its lane run.

![Pad and far-end eyes of the transistor lane at tt](doc/img/signoff_lane_eye_tt.png)

![Pad and far-end eyes of the transistor lane at ss_hot](doc/img/signoff_lane_eye_ss_hot.png)

The eye plots are drawn by `make record` from the CI run's folders, the lane eyes from the lane waveforms and the statistical eyes by the model from the `blocks` bench's `word_to_pad_chosen` run.

### Tap path

The tap-path testbench (`make tap-path CORNER=all`, `bench/tap_path.py`) drives the real clock buffers, `ffe_mux` and the grouped driver at pre 4 and post 8 with PRBS7 on the four lanes for 160 UI, at each corner's own slice codes (the DC sweep's, in `bench/slice_dc_sweep.py`). The figures are transistor-level schematic results from its runs on the stacked slice with the pin inductor, outside CI (record `doc/runs/tap_path.csv`); they did not move from the slice before. A one-UI pulse is measured at the slice's drive node at VDD/2, the drive skew compares each `drive_p` crossing with the opposite `drive_n` crossing in the same slice, and the window spread is the largest less the smallest mean one-UI pulse of the four mux4 windows, over the six mux4 outputs and the twelve tap lines. Setup slack of a retiming latch runs from the last change of its input to its closing edge, and window slack from the last change of its outputs to the opening of the mux4 window that selects them. Hold slack runs from the closing edge or window to the next change.

| Figure (ps) | tt | ss_hot | ss_cold | ff_hot | ff_cold | Budget |
|---|---|---|---|---|---|---|
| one-UI pulse, main slice, `drive_p` / `drive_n` | 39.25 / 39.24 | 37.75 / 37.72 | 38.27 / 38.23 | 39.52 / 39.50 | 39.62 / 39.62 | |
| one-UI pulse, pre slice, `drive_p` / `drive_n` | 39.71 / 39.76 | 38.30 / 38.35 | 38.83 / 38.92 | 39.69 / 39.67 | 39.67 / 39.66 | |
| one-UI pulse, post slice, `drive_p` / `drive_n` | 39.59 / 39.56 | 38.26 / 38.21 | 38.68 / 38.63 | 39.84 / 39.83 | 39.86 / 39.83 | |
| narrowest one-UI pulse | 39.24 | 37.72 | 38.23 | 39.50 | 39.62 | at least 34 |
| worst padp to padn drive skew | 0.65 | 0.77 | 1.08 | 0.46 | 0.36 | at most 2 |
| mux4 window spread | 0.16 | 1.09 | 0.52 | 0.08 | 0.04 | at most 2 |
| retiming setup slack, latch / window | 93.2 / 52.6 | 77.6 / 36.9 | 83.0 / 42.3 | 97.9 / 57.4 | 100.0 / 59.5 | |
| retiming hold slack, latch / window | 23.4 / 23.9 | 32.5 / 33.2 | 30.8 / 31.7 | 12.5 / 19.2 | 13.8 / 18.1 | |

### Grouped driver

`make group-check` runs the lane deck over its first 2.5 ns at tt with the 30-slice and with the grouped driver. On the stacked slice with the pin inductor the largest difference of `padp - padn` is 0.0189 mV with FFE off and 0.0212 mV at pre 4 and post 8 under the lane's own step control, above the check's 0.01 mV, and 0.000014 and 0.0000085 mV with `python3 -m bench.group_check --fixed-step`, which puts both runs on one time grid. The circuits match, and the two runs' time steps part them (design notes, `signoff/pending`). The grouped runs took 0.32 and 0.38 of the full runs' CPU time.

### Logic

The logic bench (bench `logic` in the same run, RTL in Icarus 13 under cocotb around the calibration model) made 230 checks with no failure, among them 20 restarts with 1 mV rms of comparator noise at the ss_hot legs and offsets of ±20 mV, and the reset test found no unknown output bit after reset. `make logic` lints the RTL with Verilator and synthesises it with Yosys with no warning.

### Mismatch

The `mismatch` bench (`bench/mismatch.py`) draws a threshold offset (`delvtrand`, 10 mV sigma) for every FinFET of the calibration path and of the driver from 8 fixed seeds a corner, named in the bench. For each seed it sweeps that seed's replica legs, measures its comparator's offset, runs the RTL's search in Icarus on the model filled from them, and measures the full 30-slice driver, every slice with its own offsets, at the codes found. The sign-off runs this at every corner (`python3 -m bench.mismatch --without-skew`). `make mismatch` also runs one tap-line segment of 15 ungrouped slices through the real retiming latch, mux4 pair and tap buffers with each seed's offsets, and gives the padp to padn drive skew and the narrowest one-UI pulse; it is a longer sweep, kept out of CI, and its record is `doc/runs/mismatch.csv`.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| `zout_ohm`, the seed with the least margin (Ohm) | 50.51 | 51.27 | 51.13 | 48.69 | 48.91 | 45 to 55 |
| comparator offset sigma at 3/4 VDD and VDD/2 over the 8 seeds (mV) | 4.33, 2.94 | 2.86, 2.85 | 4.55, 4.10 | 6.65, 5.16 | 6.27, 5.39 | at most 5 (plan) |
| CPU time of the bench in the sign-off's form (s) | 1586 | 1425 | 1605 | 2105 | 2115 | |
| drive skew sigma over the seeds (ps) | | | 1.74 | | | |
| narrowest one-UI pulse less the nominal skew and 3 sigma (ps) | | | 32.96 | | | at least 34 (plan) |
| narrowest one-UI pulse of any seed (ps) | | | 31.40 | | | |

The first three rows come from the CI run; the drive skew rows from the bench with the drive skew at ss_cold (`doc/runs/mismatch.csv`, 3,464 CPU s).

Every seed calibrates with failure code 0, and the impedance stays well inside its row. Two of the plan's budgets are missed and stand in `signoff/pending`. At ss_cold the one-UI pulse at nominal skew plus 3 sigma is 32.96 ps against 34 ps (`signoff sim` of the bench with the drive skew on the stacked slice, 3,464 CPU s, record `doc/runs/mismatch.csv`), because the true and complement chains of a segment carry 1.74 ps sigma of skew, twice the plan's estimate of 0.8 ps; on the slice before the stacked legs ss_hot gave 32.89 ps, and the skew was not rerun at the other corners on the final slice. The comparator's offset sigma at the fast corners is above the plan's 5 mV, which the trim range still absorbs at these seeds. Eight seeds give a sigma to within about a quarter of its value, so these are estimates.

### Wire-load rerun

Nothing analog is drawn on ASAP7, so `make wireload` (`bench/wireload.py`) stands in for the extracted layout. At tt, ss_hot, ss_cold and ff_cold it calibrates and chooses the FFE setting once, then reruns the transistor lane, the tap-path testbench and the full driver's return loss over every state that the lane uses with the wire capacitors of the six mux4 outputs, the tap-line segments, the driver's nets and the pads doubled, and prints each margin's shift against the plain run of the same corner. The record, `doc/runs/wireload.csv`, holds tt, ss_cold and ff_cold, whose runs all finished, from runs outside CI on the stacked slice with the pin inductor (`python3 -m bench.wireload --record --corner tt,ss_cold,ff_cold`). The tt and ss_cold runs were made before the word-to-pad runs were cut to 6.25 ns; the ff_cold runs were made on commit 8df1920 (`python3 -m bench.wireload --corner ff_cold --jobs 3`), with the FFE-off run at 6.25 ns and each driver state on one sweep. The two eye estimates at 1e-12 come from the model, which deconvolves each lane run, and every other figure from the transistor runs.

| Margin, plain and doubled (shift) | tt | ss_cold | ff_cold | Limit |
|---|---|---|---|---|
| far-end eye height, noiseless (mVppd) | 145.7, 144.4 (-1.3) | 135.6, 130.9 (-4.7) | 155.6, 154.8 (-0.8) | |
| pad eye height (mVppd) | 279.7, 279.9 (+0.1) | 220.8, 221.1 (+0.3) | 294.1, 294.1 (+0.0) | |
| bit errors, bits compared | 0, 0 of 218 | 0, 0 of 217 | 0, 0 of 218 | 0 |
| latency (UI) | 36.95, 37.05 (+0.10) | 36.20, 36.36 (+0.15) | 37.51, 37.58 (+0.06) | at most 48 at ss |
| energy (pJ/bit) | 0.387, 0.397 (+0.011) | 0.347, 0.359 (+0.012) | 0.441, 0.451 (+0.010) | at most 0.8 at tt |
| eye height at 1e-12 (mVppd, model) | 109.1, 107.3 (-1.9) | 101.5, 95.7 (-5.8) | 119.3, 119.0 (-0.3) | at least 30 at ss |
| return loss, worst state (dB) | 12.74, 12.21 (-0.53) | 12.47, 11.88 (-0.59) | 12.80, 12.36 (-0.44) | at least 8 |
| narrowest one-UI pulse (ps) | 39.24, 38.56 (-0.67) | 38.23, 36.76 (-1.47) | 39.62, 39.24 (-0.38) | at least 34 |
| worst drive skew (ps) | 0.65, 1.22 (+0.57) | 1.08, 1.98 (+0.90) | 0.36, 0.75 (+0.40) | at most 2 |
| mux4 window spread (ps) | 0.16, 0.22 (+0.06) | 0.52, 1.07 (+0.55) | 0.04, 0.05 (+0.00) | at most 2 |

ss_hot is not in the record. At ss_hot (codes 84 and 79, pre 2 post 8) the return loss is 12.37 dB plain and 11.79 dB doubled, the tap path gives 37.72 and 35.93 ps of narrowest pulse, 0.77 and 1.40 ps of skew and 1.09 and 1.99 ps of window spread, and the plain lane made no error in 217 bits at 36.03 UI of latency; the doubled lane made no error in 216 bits, but its response reconvolves the run with 4.34 % error, above the model's 4 % limit, so it gives no model figure (design notes, `signoff/pending`). These come from the runs' own figures in `build/runs/wireload_ss_hot/`, outside the record. At ff_cold (codes 27 and 26, pre 1 post 8), which had the lowest return loss before the pin inductor, both lanes made no error in 218 bits, and each lane's response reconvolves its run with 1.23 and 1.24 % error.

With the wires doubled every row of the specification still holds where it was run, and return loss keeps about 3.8 dB at its worst. The drive skew reaches 1.98 ps of its 2 ps budget and the window spread 1.99 ps at the slow corners, so a drawn layout must keep the tap lines near the estimates.

### Crossed corners

`make crossed` (`bench/crossed.py`) runs each block's shortest testbench once at five corners that cross the locked ones within the specification's ranges, defined in `bench/crossed_corners.toml`: the calibration with the RTL's search, the full driver at the found codes over the lane's states (FFE off and pre 4 with post 8, each at data 1 and 0) with the pin inductance also 10 % low and high, the clock buffer, divider, latch and serializer testbenches, and the tap path. The record is `doc/runs/crossed.csv`, transistor runs outside CI on the stacked slice with the pin inductor. The driver steps were rerun on their own after the first crossed run, in which they stopped on a clash between two driver states' seed files, since fixed.

| Corner | Devices, supply, temperature, R and C | Codes | Smallest step, pull-up and pull-down (%) | zout (Ohm) | Return loss, nominal and with L -10 % and +10 % (dB) | Own capacitance (fF) | Swing (Vppd) | Boost (dB) | Pulse, skew, spread (ps) |
|---|---|---|---|---|---|---|---|---|---|
| `cross_ss_cold_rc_low` | ss, 0.665 V, 0 °C, -20 % | 38, 35 | 0.810, 0.821 | 53.13 | 12.07, 11.57, 12.59 | 63.1 | 0.673 | 13.66 | 38.90, 0.68, 0.30 |
| `cross_ss_hot_rc_low` | ss, 0.665 V, 105 °C, -20 % | 45, 40 | 0.755, 0.762 | 53.68 | 12.04, 11.55, 12.56 | 62.4 | 0.674 | 14.66 | 38.34, 0.65, 0.67 |
| `cross_ff_hot_low_supply` | ff, 0.665 V, 105 °C, -20 % | 32, 31 | 0.887, 0.869 | 48.96 | 12.78, 12.21, 13.39 | 66.8 | 0.669 | 14.78 | 39.33, 0.60, 0.10 |
| `cross_ff_hot_rc_high` | ff, 0.665 V, 105 °C, +20 % | 69, 68 | 0.658, 0.662 | 51.28 | 12.76, 12.20, 13.36 | 58.9 | 0.663 | 13.94 | 38.92, 0.94, 0.18 |
| `cross_ff_cold_rc_high` | ff, 0.735 V, 0 °C, +20 % | 65, 64 | 0.702, 0.715 | 50.70 | 12.91, 12.32, 13.55 | 62.5 | 0.735 | 13.95 | 39.23, 0.76, 0.10 |

No block stops working. Every step of both replica legs rises at every crossed corner, and the calibration ends with failure code 0 and no vote differing from the model at each of them, with range margins of at least 28.3 % and a largest step of at most 1.05 %. The serializer compares 7 words with no error at each corner. The driver's own capacitance is above the plan's 30 fF everywhere (`signoff/pending`), and its impedance is taken at the FFE-off and pre 4 post 8 states only, since the crossed bench makes no FFE choice.

### Code drift

`make drift` (`bench/drift.py`) finds the codes at 0 °C and at 105 °C for each process, at its locked supply and passives, and measures the driver's impedance at the other temperature with them. You should recalibrate (write `START`) after a large change of temperature. Record `doc/runs/drift.csv`, transistor runs outside CI on the slice before the stacked low weights and the pin inductor (commit 02280e8); it was not rerun on the final slice, so its codes are those of that slice.

| Process | Codes at 0 °C | Codes at 105 °C | zout at 105 °C on the cold codes (Ohm) | zout at 0 °C on the hot codes (Ohm) |
|---|---|---|---|---|
| tt, 0.70 V | 48, 46 | 52, 50 | 51.80 | 48.19 |
| ss, 0.665 V | 71, 69 | 78, 74 | 53.27 | 48.50 |
| ff, 0.735 V | 25, 24 | 27, 26 | 50.77 | 48.19 |

### Logic flow

`make flow` (`bench/flow.py`, bench `flow` in CI) runs the kit's stock OpenROAD flow on the logic with `flow/config.mk` and `flow/constraint.sdc`: synthesis at the slow Liberty corner, `clk_word` at 640 ps, timing at the slow and fast corners with a 5 % derate, and the repair after the clock tree that the flow's notes advise. The bench reads the flow's own reports and fails when one of them or a section is missing.

| Figure | Value | Limit |
|---|---|---|
| setup slack, slow and fast corner (ns) | 0.0173, 0.2329 | at least 0 |
| hold slack, slow and fast corner (ns) | 0.0342, 0.0141 | at least 0 |
| routing and antenna violations | 0 | 0 |
| standard cells, core area | 3,200, 782 um² | |
| flow run time on four threads | 791 s (1,708 CPU s) | |

These come from the `flow` bench of the CI run (record `doc/runs/flow.csv`), a routed layout of the logic. The register-bus inputs, with their 200 ps input delay, set the worst setup slack.

### IBIS-AMI export

You can run the transmitter in your own channel with an IBIS-AMI simulator. `make` builds `build/ami/notch_tx.so` from the committed `ami/notch_tx.cpp` and its generated table `ami/notch_tx_tables.h`, and copies `ami/notch_tx.ibs` and `ami/notch_tx.ami` beside it. Point your simulator at `build/ami/notch_tx.ibs`: its `[Algorithmic Model]` names the library and the `.ami` file. The IBIS model holds the calibrated 30-slice driver (I-V tables, `[Ramp]` into 50 Ohm, `C_comp`), with typ, min and max from tt, ss_hot and ff_cold. The AMI model holds the rest of the transmitter's response at each corner as an impulse response, with the FFE set by `pre_slices` (0 to 4) and `post_slices` (0 to 8), by default pre 2 and post 8, the lane's setting at tt. Its `corner` parameter has format Corner, so the simulator sends the response that matches its IBIS column. Give your channel from the pads onwards, with their pad and ESD capacitance. `doc/ami_export.rst` tells how the files are made from transistor runs (`make ami`, outside CI) and how they were checked. In Python, pyibis-ami loads them like this:

```python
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
```

The export was checked as a simulator runs it (`make ami-check`, record `doc/runs/ami.csv`): the IBIS half drives a four-port Touchstone file of the channel deck, the far-end response goes through `AMI_Init` of the built library through pyibis-ami, and the noiseless far-end eye at pre 4 and post 8 is compared with an independent transistor word-to-pad run into the channel deck over the same bits, which played no part in building the export.

| Corner | Eye height, transistors and export | Eye width, transistors and export | Differences, height and width |
|---|---|---|---|
| tt | 103.3 and 104.4 mV | 32.53 and 32.00 ps | +1.06 % and -1.62 % |
| ss_hot | 99.1 and 100.2 mV | 33.10 and 32.74 ps | +1.11 % and -1.09 % |
| ff_cold | 109.5 and 109.9 mV | 32.60 and 31.97 ps | +0.39 % and -1.91 % |

Every corner is within the 3 % aim. The exported filter's gain above 25 GHz stays at or under its gain just below (0.9991 to 0.9998 of it), and its step response ripples at the UI by 0.035, 0.17 and 0.020 % of its final value at tt, ss_hot and ff_cold, under the 0.5 % that `tests/test_ami_export.py` holds (the export before read 0.89, 5.66 and 0.86 %). The export's transistor runs were made with the kit's extracted launch flops, which the lane deck has since replaced by their netlist without parasitics; the launch is stimulus, and the export's response is taken from the measured launch edges. The eyes are noiseless and cover about 110 bits of PRBS7, so they prove no error rate.

`make longrun` (record `doc/runs/longrun.csv`, the link model's estimate) sends 999,972 counted bits of PRBS31 through `AMI_GetWave` at pre 1 and post 8 and through the model's channel fit, with 1 mV rms of Gaussian noise and 0.5 ps rms of sampling jitter (seeds 31001 and 31002), and counts the errors of a 0 V slicer at 129 phases over two UI. At the centre of the eye no error was counted at any corner. The counted eye at 1e-5 is 0.729, 0.741 and 0.727 UI wide at tt, ss_hot and ff_cold, against 0.758, 0.774 and 0.755 UI for the statistical eye of the same response. The bathtubs agree closely down to about 1e-3, and on the early edge of the eye the count then runs above the statistical bathtub, by up to 1.3 to 1.9 decades at 1e-5 and 0.4 to 0.6 decades where 100 or more errors were counted. The same count of independent random bits (seed 31003) stays within 0.02 to 0.17 decades of the statistical bathtub, so the difference comes from PRBS31 and not from the model. Within its first 10^6 bits from the all-ones register, PRBS31 holds nine runs of 26 to 30 equal bits (from bits 31, 2,047, 262,143, 262,174, 264,190, 524,286, 524,317, 526,333 and 786,429), where as many independent bits would hold one with a chance of about 1.5 %, and the early edge suffers most after long runs: at 0.39 UI before the centre at tt, 12 of the 15 errors of a recount fall within 3,000 bits after one of them. This record was made from the export before its ripple repair, at that export's default of pre 1 and post 8, and `make longrun` was not rerun on the repaired export.

![Counted and statistical bathtubs of the PRBS31 long run at tt](doc/img/longrun_bathtub.png)

### Planted faults

Four `[[fault]]` entries in `signoff/notch_relay.toml` plant a designer's slip in a copy of the project, and signoff checks that each turns a passing row into a failing one.

| Patch | Slip | Row or command that must fail | In the CI run on d6b1c97 |
|---|---|---|---|
| `tests/faults/post_tap_polarity.patch` | the post tap's true and complement lines swapped in `ffe_mux` | `prbs_typical` (transistor lane at tt) | caught: 18 bit errors in 145 compared bits (schematic), the far-end eye closed at -106.5 mV; aimed at `eye_height` in the CI run on a15955c, it read -201.8 and -180.8 mVppd (model) |
| `tests/faults/replica_b_pulldown_code.patch` | replica B's pull-down leg wired to the pull-up code | `python3 -m bench.blocks --corner tt --calibration-only` | caught: the command exited with 1 and printed "the transistor calibration disagrees with its model" |
| `tests/faults/swap_vote_not_inverted.patch` | the swapped comparator decision counted without inversion | `logic_bench` | caught: 78 failed checks |
| `tests/faults/short_detailed_route.patch` | the detailed router stopped after its second pass | `flow_violations` | caught: 57 violations |

The post-tap fault is caught by the transistor lane at tt, one run, rather than by rerunning the `blocks` bench at both slow corners for `eye_height`; the lane then prints its bit errors and leaves the model's agreement unmeasured, since a closed eye has nothing to agree with. The replica B fault is caught by the calibration at tt, which holds the transistor level to the model, rather than by rerunning the `mismatch` bench at five corners, so CI plants all four faults. Signoff runs its command on a clean copy first, where it must not print that line.

### Block testbenches

Block figures come from block testbenches, each a transistor-level schematic run except the channel, which is a passive deck and the same at every corner.

| Figure | Value | Testbench |
|---|---|---|
| channel differential insertion loss at 12.5 GHz | 14.01 dB (3.01 dB at 1 GHz, 23.2 dB at 25 GHz) | `bench/channel_ac_tb.sp` |
| slice codes nearest 1.5 kOhm, pull-up and pull-down | 48 and 46 at tt, 79 and 74 at ss_hot, 72 and 69 at ss_cold, 26 and 25 at ff_hot, 24 and 22 at ff_cold | `bench/slice_dc_sweep.py`, every corner, on the stacked slice (runs in `build/runs/slice_dc_tb_CORNER`, outside CI) |
| slice leg trim range at tt | pull-up 2519 to 901 Ohm (2.80:1), pull-down 2486 to 879 Ohm (2.83:1) | `bench/slice_dc_sweep.py`, tt |
| largest trim step | 1.18 % of the leg (pull-down) | `bench/slice_dc_sweep.py`, ff_cold |
| driver impedance on the tt codes | 50.0 Ohm at tt, 62.8 at ss_hot, 39.7 at ff_cold | `bench/slice_dc_sweep.py` |
| serializer, lane change after ck0 | 123 ps at tt (7 words, 0 errors), 153 ps at ss_hot, where the check then matched only 1 word because it keyed on the first word clock edge after reset (design notes) | `bench/serializer_tb.sp` with `bench/serializer_check.py`, run on the first lane's cells |

The tap-path, grouped-driver and DC-sweep figures come from runs outside CI, each named with its command above.

![Channel insertion loss](doc/img/channel_loss.png)

## Blocks

| Cell | Level | Source | Function |
|---|---|---|---|
| clock_buffer | leaf | `xschem/clock_buffer.sch` | non-inverting buffer for one 6.25 GHz phase |
| div2 | leaf | `xschem/div2.sch` | static divide-by-two with asynchronous reset |
| dlatch | leaf | `xschem/dlatch.sch` | clocked CMOS D latch, transparent while `ck` is high |
| mux2 | leaf | `xschem/mux2.sch` | clocked 2:1 selector |
| retime_latch | leaf | `xschem/retime_latch.sch` | lvt D latch with `q` and `qb`, its complement clock made inside, transparent while `ck` is high |
| mux4 | leaf | `xschem/mux4.sch` | quarter-rate 4:1 selector, each 1-UI window a NAND3 and a NOR3 of the data and two adjacent phases onto one shared output stage |
| tap_buffer | leaf | `xschem/tap_buffer.sch` | two-inverter buffer from a mux4 onto one 15-slice segment of a tap line |
| sst_slice | leaf | `xschem/sst_slice.sch` | identical tap selectors on both pins, predriver, trimmed legs in which each sub-leg is a pull-up and a pull-down switch into one resistor, every switch 30 % of its coded sub-leg, with one-fin devices stacked below weight 3; `mult` sets the number of parallel slices |
| replica_leg | leaf | `xschem/replica_leg.sch` | one slice's pull-up and pull-down legs, the same sub-legs and predriver gates, each leg enabled on its own, in series with 30 times the pin inductor's resistance |
| input_swap | leaf | `xschem/input_swap.sch` | transmission-gate swap of the comparator inputs |
| strongarm | leaf | `xschem/strongarm.sch` | StrongARM latch with an SR latch on its output, each input device 16 parallel 2-fin units |
| calibration_select | leaf | `xschem/calibration_select.sch` | selects replica A and 3/4 VDD or replica B and VDD/2 onto the comparator, and switches off the reference string |
| mux2_latch | SPICE | `spice/mux2_latch.sp` | flip-flop on one input, flip-flop and half-cycle latch on the other, then mux2 |
| serializer | SPICE | `spice/serializer.sp` | clock buffers, dividers, ranks 1 and 2 |
| ffe_mux | SPICE | `spice/ffe_mux.sp` | retiming latch chains, a true and a complement mux4 for each tap, twelve segment tap buffers |
| driver | SPICE | `spice/driver.sp` | 30 sst_slice on the two pad buses, 15 on each tap-line segment, and a 200 pH pin inductor from each bus to its pad |
| transmitter_core | SPICE | `spice/transmitter.sp` | serializer and ffe_mux, out to the twelve segment lines |
| calibration | SPICE | `spice/calibration.sp` | replica A against the off-chip reference, replica B (a pull-up over two 1.5 kOhm resistors over a pull-down), the 3/4 VDD and VDD/2 reference string, the selection, swap and comparator |
| transmitter | SPICE | `spice/transmitter.sp` | the IP top: transmitter_core, driver and calibration |
| logic | SystemVerilog | `rtl/` | word mux, PRBS7 and PRBS31, impedance calibration, bring-up sequencer, FFE taps, registers (top `tx_logic`, described in `rtl/README.md`) |

Leaf cells are xschem schematics drawn with the project's own ASAP7 device symbols (`xschem/asap7/`), which write the junction areas and perimeters from the fin count and a multiplier `m`. Every leaf schematic but `xschem/dlatch.sch` is written by a script in `xschem/generate/` through one schematic writer, so you edit the script, not the `.sch` file. The D latch is drawn by hand. Every local net carries 0.15 fF, and every level above the leaf cells carries one estimated wire capacitor on each net between cells. Resistors and capacitors are ideal and follow the corner through `res_scale` and `cap_scale`. The channel (`bench/channel.sp`) and the AC-coupled receiver (`bench/receiver.sp`) belong to the testbench, not to the IP.

Every element line of `sst_slice` carries `m={mult}`, because ngspice applies an `m=` on the X line to the plain resistors and capacitors but not to the OSDI FinFETs. Slices on the same segment and tap are the same circuit on the same nodes, so a transistor run that carries data uses the driver grouped by segment and tap (`grouped` in `spice/generate/driver.py`, from the slice map in `model/slice_map.py`): two instances of 15 with FFE off, four at pre 4 and post 8. The IP's driver keeps its 30 slices.

### Transmitter ports

| Port | Direction | Function |
|---|---|---|
| `word0` .. `word15` | in | 16-bit word, `word0` leaves first, launched on the rising edge of `ck1g5625` |
| `ck0`, `ck90`, `ck180`, `ck270` | in | four 6.25 GHz phases, 40 ps apart |
| `reset` | in | asynchronous reset of the dividers, active high |
| `ck1g5625` | out | 1.5625 GHz word clock returned to the logic |
| `selK_1`, `selK_0` (K = 0 .. 29) | in | tap of slice K: 00 main, 01 pre, 10 post |
| `pu_code6` .. `pu_code0` | in | pull-up trim code, shared by all slices |
| `pd_code6` .. `pd_code0` | in | pull-down trim code, shared by all slices |
| `rref` | inout | the off-chip 4.5 kOhm 1 % reference resistor to ground |
| `cal_enable` | in | replicas, reference string and comparator on, only while calibrating |
| `cal_pulldown` | in | 0 compares replica A with 3/4 VDD, 1 replica B with VDD/2 |
| `cmp_swap` | in | swaps the comparator inputs |
| `cmp_clk` | in | comparator clock; the decision is taken on its rise |
| `cmp_out` | out | comparator decision, 1 when the replica node lies above the reference with `cmp_swap` low |
| `padp`, `padn` | out | the two pads |
| `vdd`, `vss` | supply | 0.7 V supply and ground |

## Running it

You need the machine's tools on your PATH: ngspice 45 with OSDI, xschem, Icarus Verilog 13, Verilator, Yosys with `read_slang`, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the ASAP7 kit under `$PDK_ROOT`, and the project's sign-off command `signoff`. Python 3.11 takes its packages from `requirements.txt` (NumPy, SciPy, scikit-rf, cocotb and pyibis-ami among them), and the IBIS-AMI model needs g++.

| Command | What it does |
|---|---|
| `make` | netlists every leaf cell into `build/netlist/` and builds the IBIS-AMI model library `build/ami/notch_tx.so` |
| `make ami-model` | builds `build/ami/notch_tx.so` with g++ from `ami/notch_tx.cpp` and its committed table, and copies `ami/notch_tx.ami` and, once it is written, `ami/notch_tx.ibs` beside it |
| `make ami` | runs the export's transistor runs at tt, ss_hot and ff_cold (about 1.8 CPU hours, four ngspice at a time), writes `ami/notch_tx.ibs`, `ami/notch_tx.ami` and the response tables from them, and then runs `make ami-check`; `python3 -m ami.generate --from-runs` rewrites the files from the runs it kept in `build/ami_runs` |
| `make ami-check` | checks the export as a simulator runs it, over a Touchstone file of the channel deck, against the independent transistor runs at each corner, and writes `doc/runs/ami.csv` and `doc/img/ami_check_eyes.png` |
| `make longrun` | sends 10^6 bits of PRBS31, and as many random bits, through `AMI_GetWave` and the channel fit at tt, ss_hot and ff_cold with seeded noise and jitter, and writes `doc/runs/longrun.csv` and `doc/img/longrun_bathtub.png` (about 2 minutes) |
| `make blocks CORNER=tt` | runs the `blocks` bench at one corner; `CORNER=ss` or `ff` runs both corners of that kind |
| `make model CORNER=ss` | calibrates, then runs the word-to-pad runs and the model alone, here at both slow corners |
| `make lane CORNER=tt` | runs the `lane` bench at one corner, or at both of a kind |
| `make tap-path CORNER=tt` | runs the tap-path testbench at one corner, or at the five with `CORNER=all` |
| `make group-check` | runs the grouped and the 30-slice driver over the first 2.5 ns of the lane at tt, at FFE off and at pre 4 and post 8, and prints the largest difference of `padp - padn` and the ratio of CPU times; `python3 -m bench.group_check --fixed-step` does the same with both runs on one time grid |
| `make calibration CORNER=tt` | runs the replica sweep, the comparator check, the logic's search and the level held to the model, the first steps of `blocks` |
| `make comparator-noise CORNER=tt` | estimates the comparator's input-referred noise from a `.noise` run of its input stage and a seeded count of decisions, alone and with the calibration path in front |
| `make logic` | lints the RTL with Verilator, synthesises it with Yosys, and runs the logic bench |
| `make test` | builds everything, runs the unit tests and the logic lint, prints `signoff/pending`, runs `signoff run -j 17 signoff/notch_relay.toml` and prints the run cost of every bench and fault |
| `make mismatch CORNER=tt` | runs the mismatch bench with the drive skew at one corner, or at both of a kind; the sign-off runs it without the drive skew |
| `make flow` | runs the logic through the stock OpenROAD flow on four threads and prints its slack and violations |
| `make wireload` | reruns the lane, the tap path and the return loss at every driver state with doubled wires at tt, ss_hot, ss_cold and ff_cold, and writes `doc/runs/wireload.csv` |
| `make crossed` | runs each block's shortest testbench at the five crossed corners and writes `doc/runs/crossed.csv` |
| `make drift` | finds the codes at each temperature end and measures the impedance at the other, and writes `doc/runs/drift.csv` |
| `make record RUN=FOLDER LABEL=TEXT` | writes `doc/runs/signoff.csv` and the eye, bathtub and search-trace plots from a sign-off run folder |
| `make datasheet` | writes `doc/datasheet.md` and its margin plots from the records in `doc/runs/` |
| `python3 -m bench.calibration --corner tt` | sweeps the replica legs, checks the comparator and runs the calibration level at the balance codes |
| `python3 -m bench.driver_bench --corner tt --pu-code 52 --pd-code 49 --pre 2 --post 8` | measures the full driver's impedance and return loss at FFE off, at the given setting and at pre 4 with post 8, its own pad capacitance, swing and boost, at the given codes |
| `python3 bench/slice_dc_sweep.py` | sweeps one slice leg over its codes at the five corners |
| `python3 -m bench.run_deck bench/NAME_tb.sp --corner tt` | runs one block testbench with the corner header |
| `python3 -m bench.channel_check` | runs the channel's AC bench and draws `doc/img/channel_loss.png` |

Rerun `make group-check` whenever `sst_slice`, `ffe_mux` or the slice map changes. `.ci/run` installs g++ with apt-get when it is missing and the Python packages, checks the tools and calls `make test`.

Earlier run times, kept as history (the budget is met since, under Run cost below): in the clean-clone CI run on commit 266411b, a whole `make test` took 90.5 minutes (5,429 s) on 8 cores with nothing else running and ended SIGNOFF PASS: all 18 specification items passed in 4,357 s, and the four planted faults were caught in 1,002 s. The run before, on a15955c, took 103.6 minutes (5,046 s and 1,102 s). Against it, each full-driver state solves one operating point instead of two and gives the driver's own capacitance from the same sweep, the mismatch impedance sweeps both pins at once, the word-to-pad runs stop at 6.25 ns, and the lane bench leaves the planted offset to `blocks`, so `blocks` took 2,724 to 3,163 CPU s a corner (3,378 to 3,908 before) and `mismatch` 955 to 1,465 (1,425 to 2,115). That is under CI's limit of 120 minutes but twice the 45 minutes set for this stage and three times the specification's aim of 30 minutes. The benches' runs start in the order of the specification's rows, eight at a time, so the five lanes, about 1,460 to 1,570 CPU s each, start only after the `blocks` and `mismatch` runs, about 45 minutes in, and set the end of the benches. The `replica_b_pulldown_code` fault's calibration at tt and the `eye_height` fault's `blocks` rerun at both slow corners set the end of the faults. A second clean-clone CI run of the same benches, on commit 750cc92, took 103.7 minutes (benches 4,884 s, faults 1,270 s) and ended SIGNOFF PASS with all four faults caught. The cuts tried after 266411b, none kept, and why 45 minutes is out of reach are in the design notes (Run time: cuts tried after the CI run on 266411b).

## Sign-off

The project's sign-off is `signoff run signoff/notch_relay.toml`, a tested command on this machine that the project needs and does not contain. It runs the benches at the five corners of the specification and holds each figure to the locked limits in `signoff/notch_relay.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and the list also holds every part of the specification that is not built yet.

No result passes from one bench or run to another. Signoff runs the benches side by side in emptied folders and reruns one alone under a planted fault, so every bench computes what its rows need from its own runs in its own folder, and a fault's copy reruns all that its row needs. The work is kept small by design instead: each bench runs only what its rows need, and CI's budget is given under Run cost below.

`make signoff` starts all 17 bench runs at once (`-j 17`: `blocks`, `lane` and `mismatch` at five corners, `logic` and `flow`). Every ngspice run first takes one of the machine's cores (`bench/cores.py`: one lock file a core in the system's temporary folder, held with `flock` for the run), and the flow takes four together for its four threads, so no more simulators run than there are cores; past that, on this machine, each run cost more CPU and the machine did less in all (design notes, More simulators than cores). The lane's runs take a free core before the others', because its chain is the longest. The lock files are empty and pass nothing between runs.

The `blocks` bench (`bench/blocks.py`) works at one corner from the sign-off's corner header and leaf netlist and the SPICE levels, in this order:

1. The calibration search (`link_setup.search`): the replica legs are swept over their codes with VDD/4 across each, the transistor `input_swap` and `strongarm` are clocked in both swap states against the behavioural comparator of the logic bench, which gives each level's offset, the calibration level gives the references as the comparator sees them, and the RTL runs its bring-up in Icarus under cocotb on the calibration model filled from these (`bench/logic/calibrate.py`). The bench prints `pu_code`, `pd_code` and `cal_failure_code`, the range margins and the largest step, and fails if the calibration fails.
2. The held calibration (`link_setup.calibrate`): the transistor calibration level against the model at both end codes, one code below and at the found codes, and a planted 3 mV comparator offset that the swapped pair must cancel. The bench fails if a transistor vote differs from the model's (`cal_vote_mismatches`).
3. One training run, beside steps 2 and 4: a word-to-pad run (the lane deck, 6.25 ns, driver grouped, into the channel deck) at the FFE setting that the lane holds for the corner (`SETTINGS` in `bench/lane.py`). The model deconvolves the run's response (the run fails if the untruncated window reconvolves the bits with more than 4 % error) and gives `eye_height_mv` and `eye_width_ui` at that setting from the untruncated window, so the truncated tail's level stays in the eye; the eye from the truncated response is printed beside it. The model then takes one FFE-off pulse out of the run's taps by least squares, chooses a setting by superposition over pre 0 to 4 and post 0 to 8, and prints `ffe_choice_differs`, 1 when its choice is not the lane's setting (row `ffe_choice`). The level of that pulse over the full driver's static FFE-off swing is `pulse_level_ratio` (row `pulse_level`). A flipped tap hides from the reconvolution, because least squares folds it into a short filter, but it moves this level: a flipped post reads 2.6 and 3.0 times at the slow corners' settings, and a flipped pre 1.4 and 1.75 times.
4. The full 30-slice driver at the found codes is biased into its 100 Ohm load at FFE off, at the lane's setting and at pre 4 with post 8, each with the data at 1 and at 0. Each state gives `zout_ohm` (the small-signal impedance of each pin at 10 MHz, farthest from 50 Ohm over every state) and `return_loss_db` (the lowest differential return loss against 100 Ohm from 0.1 to 12.5 GHz, with the channel deck's 150 fF pad on each pin), each with every state's figure beside it. Each state is one S-parameter sweep at the pins and the pad buses on one operating point. `pad_capacitance_ff` is the driver's own capacitance at 12.5 GHz, taken on the driver's side of the pin inductors at FFE off from the same sweep. `swing_vppd` comes from the FFE-off states, and `boost_db`, the transition level over the steady level at pre 4 and post 8, has the model's Nyquist-over-DC gain of the same setting beside it. The driver's chords under its load are compared with replica A into the reference resistor and replica B at its own midpoint.

The `lane` bench (`bench/lane.py`) runs its own calibration search (step 1) and channel fit, and no training run: it runs at the FFE setting that it holds for the corner, the setting that `blocks` trains at and holds its model's choice to, so a change that moves the choice fails `ffe_choice` at once and the setting is then updated in `bench/lane.py`. Kit flip-flops clocked by the returned `ck1g5625` through four kit buffers launch PRBS7 words into `transmitter_core`, whose tap lines drive the grouped driver, the pads drive the channel, and the receiver's differential voltage is sampled and compared with the bits sent. The model then deconvolves the lane's own run and prints `eye_height_error_pct`, the size of the difference between its noiseless far-end eye over the lane's compared bits and the lane's own. The calibration and training steps are in `bench/link_setup.py`, and the lane deck with its ngspice runner is in `bench/lane_deck.py`, which both benches and the driver bench import.

The `mismatch` bench (`python3 -m bench.mismatch --without-skew` in the sign-off) runs at every corner over 8 fixed seeds, two at a time, as the Mismatch results above describe, and prints `zout_ohm` for the row `zout_mismatch` with each seed's figures beside it. The drive skew over the seeds, which needs a tap-line run for every seed, is a longer sweep: `make mismatch` runs it and its figures are recorded in `doc/runs/mismatch.csv`. The `flow` bench (`bench/flow.py`, no corners) runs `flow/run_flow.sh` in its own folder on four threads and prints `setup_slack_ns`, `hold_slack_ns` and `route_violations` from the flow's reports. The four planted faults are applied by signoff to copies of the project, and each must fail its row.

`signoff run signoff/notch_relay.toml --release` was run on commit a15955c in a clean clone outside CI, after the CI run above and with nothing else running, and ended SIGNOFF PASS in 91.6 minutes on 8 cores: all 18 specification items passed in 4,615 s, and the four planted faults, the replica B fault among them, were caught in 878 s. It plants no fault that CI leaves out. The release run before it, on commit 02280e8, ended SIGNOFF FAIL, because the replica B fault, then planted only at a release and aimed at the mismatch bench, stopped that bench at ss_cold and was not counted as caught (design notes). After commit a15955c the record and datasheet writers, the records and the documents changed, and `bench/blocks.py` gained one helper for its shared steps, which keeps their names and keys; no transistor run was made since, and the unit tests pass on the last commit.

The logic bench (`python3 -m bench.logic`, bench `logic`, no corners) runs the RTL in Icarus under cocotb and closes the calibration loop around the Python model of the replica legs and the comparator, which it gives its own parameters for each case. It counts every check and prints `checks` and `failures`. A plain Icarus run of `tx_logic` then lists every output bit after reset and prints `unknown_outputs`, the count of bits that are x or z.

### Run cost

`make test` ends by printing what each bench and each planted fault cost at each corner, as the benches report it on their `run cost:` line (CPU seconds of the bench and every ngspice, Icarus or OpenROAD run under it, and its wall time), the total, the longest chain and the wall time of `make test` (`bench/run_cost.py`). CI's budget is 14,400 CPU s, 12 minutes for each bench's chain and 30 minutes of wall time on 8 cores.

| Clean-clone `.ci/run` on commit d6b1c97 | CPU s | Chain s (wall s) |
|---|---|---|
| `blocks`, a corner | 553 to 602 | 378 to 495 (794 to 1,035) |
| `lane`, a corner | 491 to 533 | 497 to 539 (520 to 696) |
| `mismatch`, a corner | 212 to 263 | 198 to 222 (939 to 970) |
| `flow` | 599 | 263 (263) |
| `logic` | 46 | 47 (47) |
| faults: post-tap (lane at tt) | 544 | 518 |
| faults: flow | 596 | 252 |
| faults: replica B command and its clean run | 220 and 216 | 139 and 133 |
| faults: logic | 5 | 5 |
| total | 8,851 | longest chain 539 (lane at ff_cold); `.ci/run` 1,602 s (26.7 minutes) |

A bench's chain is its wall time less the time in which it waited for a core while holding none. That run ended SIGNOFF PASS with 20 of 20 items in 1,038 s and the four faults caught in 521 s, and meets the budget on all three counts: 8,851 of 14,400 CPU s, 539 of 720 s and 26.7 of 30 minutes. The first attempt, on 7969f69, took 25,490 CPU s and 88.6 minutes with eight benches at a time, each starting its own runs side by side; the second, on 49d92fe, with the core tokens and the post-tap fault on the lane, took 9,086 CPU s but 1,911 s of wall time, over the 30 minutes, because signoff started the lanes 7 to 9 minutes in. The design notes give each change with its cost (Run cost of the sign-off; More simulators than cores).

### The link model

The model (`model/`) works from a word-to-pad run. `response.py` solves the pad's symbol response by Tikhonov-regularised least-squares deconvolution on a 2.5 ps grid, with the regularisation chosen by generalised cross-validation, reconvolves the run's bits with the whole deconvolved window to check it, failing the run above 4 % (the mean absolute error as a percentage of the mean absolute pad voltage), and then truncates it to the shortest span that holds 99.9 % of its energy, printing that cut's own loss as `truncation_loss_pct`. `channel.py` fits the channel from the pad voltage to the receiver voltage, from the channel deck's AC run, with scikit-rf's vector fit after the bulk delay is taken out, and checks the fit within 0.5 dB of ngspice to 25 GHz and its UI pulse against the IFFT of the data. `ffe.py` builds the response of any setting from the FFE-off one by superposition of slices and chooses the setting with the tallest statistical eye. `eye.py` gives the statistical eye at 1e-12 with 1 mV rms Gaussian noise and 0.5 ps rms Gaussian jitter, its bathtub, and the noiseless eye over a given bit sequence. Rates from the model are estimates under that noise and jitter. `slice_map.py` is the FFE slice map that the model and the driver generator share, and `sampling.py` holds the bit sampling and phase choice that the lane measurement also uses. The model imports nothing from `bench/`, and a unit test holds it to that and keeps `bench/` free of import cycles.

## Documents

- `doc/datasheet.md`: the datasheet, written by `make datasheet` from the records of the last runs.
- `doc/design_review.rst`: the findings of the plan's review, with the fix and the run that covers each.
- `doc/design_notes.rst`: each design failure met while building, with its cause and fix.
- `doc/ami_export.rst`: the IBIS-AMI export, how it is made from the transistor runs and how it was checked.
- `rtl/README.md`: the logic, its ports, registers, bring-up steps and failure codes.
