# notch-relay

notch-relay is the transmit half of a board-level retimer, a 25 GBd NRZ source-series-terminated (SST) transmitter in ASAP7 FinFETs that takes a 32-bit word to the pad. It runs from 0.7 V ±5 % over 0 to 105 °C and is a pre-layout design on the kit's predictive models. Because a retimer sits in the middle of a link, the data path is built for a short, fixed latency from word to pad.

The logic takes your 32-bit words at 781.25 MHz and hands the transmitter 16-bit words at 1.5625 GHz. Two ranks of 2:1 latch muxes reduce them to 8 and then 4 lanes, and each lane is retimed by a chain of latches for the pre-cursor, main and post-cursor taps. Six quarter-rate 4:1 muxes make a true and a complement line for each tap at 25 Gb/s, and every line is split into two segments of 15 slices, each driven by its own tap buffer. The 30 SST slices drive the two pads in parallel. Each slice is switched to one tap, so the FFE weights are slice counts (pre 0 to 4, post 0 to 8, main the rest) and the output impedance stays at one slice over 30 whatever the taps. A slice drives padp from the true line of main or the complement line of pre or post, and padn from the opposite lines, through identical selectors. Four 6.25 GHz clock phases come from outside, and a divide-by-two chain makes the 3.125 and 1.5625 GHz clocks and returns the slowest to the logic.

The logic trims the slices to 1.5 kOhm a leg, 50 Ohm for the driver, with separate pull-up and pull-down codes. It first compares a replica of the slice's pull-up leg, loaded by an off-chip 4.5 kOhm reference resistor, with 3/4 VDD, and then a replica pull-down under a copy of that pull-up with VDD/2. The comparator is a StrongARM latch whose inputs are swapped between the two comparisons of each code. A Python model, checked against the transistors, deconvolves the word-to-pad response of a transistor run, cascades it with a fit of the channel, chooses the FFE setting and estimates the eye.

```
 32 b @ 781.25 MHz   16 b @ 1.5625 GHz      8 lanes @ 3.125 Gb/s      4 lanes @ 6.25 Gb/s          12 lines @ 25 Gb/s
 user ──> [logic] ──> [rank 1: 8 x mux2_latch] ──> [rank 2: 4 x mux2_latch] ──> [retime_latch chains] ──> [6 x mux4] ──> [12 x tap_buffer] ──> [30 x sst_slice] ──> padp, padn
             ^             ^ ck1g5625                   ^ ck3g125                  ^ cb0..cb270           ^ cb0..cb270
             |             |                            |                          |
             +── ck1g5625 ─┴──── [div2] <───────────── [div2] <── cb90 ── [4 x clock_buffer] <── ck0, ck90, ck180, ck270
```

## Interface

The IP's ports are listed below. The logic's own ports, registers, bring-up steps and failure codes are given in the Transmitter logic README.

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

## Setting up

On a fresh machine with the tools listed under Running it, two commands do all the set-up. Each first installs the Python packages of `requirements.txt` with pip, once and again only when that file changes, and netlists the leaf cells into `build/netlist/`.

```
make lane CORNER=tt    # the main job: calibration, driver, model and the transistor lane at tt
make test              # unit tests, logic lint and the whole sign-off
```

## Results

The figures below come from the clean-clone CI run of `make test` (`.ci/run`) on commit bbb7cfa, which ended SIGNOFF PASS with all 20 binding rows of the specification met and the four planted faults caught (record `doc/runs/signoff.csv`). Each row gives its limit, the corner at which its margin is least, the figure there and that margin, which is positive inside the limit. Transistor figures are schematic results on the kit's predictive models, and the model's eye figures are estimates at a bit error ratio of 1e-12 with 1 mV rms Gaussian noise and 0.5 ps rms Gaussian jitter. ngspice's devices are silent in transient, so a lane run of a few hundred bits proves no low error rate, and the rows of bits compared give the count of each run.

| Row | Limit | Worst corner | Figure there | Margin | Source |
|---|---|---|---|---|---|
| `zout`, output impedance after calibration, pull-up and pull-down of both pins | 45 to 55 Ohm | ss_hot | 53.19 Ohm | 1.807 Ohm | transistors |
| `zout_mismatch`, output impedance over fixed mismatch seeds, 10 mV sigma threshold offset | 45 to 55 Ohm | ff_hot | 48.69 Ohm | 3.691 Ohm | transistors |
| `return_loss`, differential return loss at the pad, worst from 0.1 to 12.5 GHz | at least 8 dB | ss_hot | 12.36 dB | 4.365 dB | transistors |
| `swing`, differential swing with FFE off into 100 Ohm (slow corners) | at least 0.38 Vppd | ss_hot | 0.6629 Vppd | 0.2829 Vppd | transistors |
| `boost`, combined pre- and post-cursor boost | at least 12 dB | ff_hot | 13.86 dB | 1.863 dB | transistors |
| `latency`, 16-bit launch edge to the pad crossing (slow corners), measured from the rising edge at the clock pins of the word flip-flops, which the lane clocks from `ck1g5625` through four kit buffers; from the rising edge of `ck1g5625` at the port it is longer by that chain's delay, about 90 ps (2.25 UI) at tt | at most 48 UI | ss_cold | 24.25 UI | 23.75 UI | transistors |
| `energy`, energy per bit with clock buffers, without synthesised logic (tt) | at most 0.8 pJ/bit | tt | 0.3877 pJ/bit | 0.4123 pJ/bit | transistors |
| `eye_height`, estimated far-end eye height at 1e-12 (slow corners) | at least 30 mVppd | ss_hot | 87.85 mVppd | 57.85 mVppd | model |
| `model_agreement`, noiseless far-end eye height over the lane's PRBS7 bits, model against transistor lane | at most 20 % | ff_cold | 4.396 % | 15.6 % | model |
| `prbs_typical`, PRBS7 bit errors through pads and channel (tt) | at most 0 | tt | 0 | 0 | transistors |
| `prbs_bits_typical`, PRBS7 bits compared (tt) | at least 127 | tt | 157 | 30 | transistors |
| `prbs`, PRBS7 bit errors through pads and channel | at most 0 | tt | 0 | 0 | transistors |
| `prbs_bits`, PRBS7 bits compared | at least 127 | ss_hot | 156 | 29 | transistors |
| `logic_bench`, failed checks of the self-checking logic bench around the model | at most 0 | tt | 0 | 0 | RTL |
| `logic_reset`, output bits unknown after reset in Icarus | at most 0 | tt | 0 | 0 | RTL |
| `flow_setup_slack`, worst setup slack of the routed logic at the slow and fast corners | at least 0 ns | tt | 0.0173 ns | 0.0173 ns | layout |
| `flow_hold_slack`, worst hold slack of the routed logic at the slow and fast corners | at least 0 ns | tt | 0.0141 ns | 0.0141 ns | layout |
| `flow_violations`, routing and design-rule violations of the routed logic | at most 0 | tt | 0 | 0 | layout |
| `ffe_choice`, the model's FFE choice by superposition differs from the lane's held setting (1) or not (0) | at most 0 | tt | 0 | 0 | model |
| `pulse_level`, level of the slices' pulse from the training run over the full driver's static FFE-off swing | 0.85 to 1.3 | ss_hot | 1.169 | 0.1311 | model |

Of the two stretch rows, which gate nothing, the far-end eye width at 1e-12 is met at every corner with 0.1327 UI of margin at ss_hot (model), and the latency of 36 UI is met at every corner with 10.45 UI of margin at ff_cold (transistors). The datasheet (Specification) gives every row at every corner, with the records of the characterisation runs made outside CI.

## Running it

You need on your PATH ngspice 45 with OSDI, xschem, Icarus Verilog 13, Verilator, Yosys with `read_slang`, OpenROAD with its flow scripts under `$FLOW_HOME`, g++ and the project's sign-off command `signoff`, with the ASAP7 kit under `$PDK_ROOT`. Python 3.11 takes its packages from `requirements.txt`.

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

Rerun `make group-check` whenever `sst_slice`, `ffe_mux` or the slice map changes. `.ci/run` installs g++ with apt-get when it is missing and the Python packages, checks the tools and calls `make test`.

## Sign-off

The project's sign-off is `signoff run signoff/notch_relay.toml`, a tested command on this machine that the project needs and does not contain. It runs the benches at the five corners of the specification and holds each figure to the locked limits in `signoff/notch_relay.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and the list also holds every part of the specification that is not built yet. `SIGNOFF FAIL`, or any other last line, is not signed off.

No result passes from one bench or run to another. Signoff runs the benches side by side in emptied folders and reruns one alone under a planted fault, so every bench computes what its rows need from its own runs in its own folder, and a fault's copy reruns all that its row needs. The work is kept small by design instead: each bench runs only what its rows need, and CI's budget is given under Run cost below.

`make signoff` starts all 17 bench runs at once (`-j 17`: `blocks`, `lane` and `mismatch` at five corners, `logic` and `flow`). Every ngspice run first takes one of the machine's cores (`bench/cores.py`: one lock file a core in the system's temporary folder, held with `flock` for the run), and the flow takes four together for its four threads, so no more simulators run than there are cores; past that, on this machine, each run cost more CPU and the machine did less in all (design notes, More simulators than cores). The lane's runs take a free core before the others', because its chain is the longest. The lock files are empty and pass nothing between runs.

### Planted faults

Four `[[fault]]` entries in `signoff/notch_relay.toml` plant a designer's slip in a copy of the project, and signoff checks that each turns a passing row into a failing one. For the replica B fault, signoff first runs the command on a clean copy, where it must not print the line that the fault must raise.

| Patch | Slip | Row or command that must fail | In the CI run on d6b1c97 |
|---|---|---|---|
| `tests/faults/post_tap_polarity.patch` | the post tap's true and complement lines swapped in `ffe_mux` | `prbs_typical` (transistor lane at tt) | caught: 18 bit errors in 145 compared bits (schematic), the far-end eye closed at -106.5 mV; aimed at `eye_height` in the CI run on a15955c, it read -201.8 and -180.8 mVppd (model) |
| `tests/faults/replica_b_pulldown_code.patch` | replica B's pull-down leg wired to the pull-up code | `python3 -m bench.blocks --corner tt --calibration-only` | caught: the command exited with 1 and printed "the transistor calibration disagrees with its model" |
| `tests/faults/swap_vote_not_inverted.patch` | the swapped comparator decision counted without inversion | `logic_bench` | caught: 78 failed checks |
| `tests/faults/short_detailed_route.patch` | the detailed router stopped after its second pass | `flow_violations` | caught: 57 violations |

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

The clean-clone CI run on commit bbb7cfa, after the serializer's latch muxes, ended SIGNOFF PASS with 20 of 20 items in 1,346 s and the four faults caught in 654 s, but took 11,448 CPU s, a longest chain of 724 s (the lane at ff_hot, 979 s of wall time with 255 s of it waiting for a core) and 2,053 s, past the 720 s and 30 minutes of the budget. Every bench cost more than on d6b1c97, `mismatch`, whose circuits did not change, 268 to 366 CPU s against 212 to 263, and the lanes 644 to 704 CPU s against 491 to 533. The run time stands in `signoff/pending`.

## Documents

- [notch-relay datasheet](doc/datasheet.md) gives every row of the specification at every corner, the planted faults, the characterisation records and the IBIS-AMI model. `make datasheet` writes it from the records in `doc/runs/`.
- [Design notes](doc/design_notes.rst) describe the blocks, how each bench and the link model work, the figures of earlier runs kept outside the datasheet, and each failure met while building, with its cause and fix.
- [Design review](doc/design_review.rst) lists the findings of the plan's review, with the fix and the run that covers each.
- [IBIS-AMI export](doc/ami_export.rst) tells how the IBIS-AMI model is made from the transistor runs and how it was checked.
- [Transmitter logic](rtl/README.md) describes the logic, its ports, registers, bring-up steps and failure codes.
