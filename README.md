# notch-relay

notch-relay is the transmit half of a board-level retimer: a 25 GBd NRZ source-series-terminated (SST) transmitter in ASAP7 FinFETs, from a parallel word to the pad. It runs from 0.7 V ±5 % over 0 to 105 °C, and it is a pre-layout design on the kit's predictive models. Because a retimer sits in the middle of a link, the data path aims for a short, fixed latency from word to pad.

The logic takes 16-bit words at 1.5625 GHz. Two ranks of 2:1 latch muxes reduce them to 8 and then 4 lanes, and three quarter-rate 4:1 muxes make the pre-cursor, main and post-cursor bit streams at 25 Gb/s. These drive 30 SST slices in parallel on the two pads. Each slice is switched to one tap, so the FFE weights are slice counts (pre 0 to 4, post 0 to 8, main the rest), and the output impedance stays at one slice over 30 whatever the taps. Four 6.25 GHz clock phases come from outside, and a divide-by-two chain makes the 3.125 and 1.5625 GHz clocks and returns the slowest to the logic.

```
 16 b @ 1.5625 GHz      8 lanes @ 3.125 Gb/s      4 lanes @ 6.25 Gb/s        pre, main, post @ 25 Gb/s
 word ──> [rank 1: 8 x mux2_latch] ──> [rank 2: 4 x mux2_latch] ──> [retiming latches] ──> [3 x mux4] ──> [30 x sst_slice] ──> padp, padn
               ^ ck1g5625                   ^ ck3g125                  ^ cb0..cb270          ^ cb0..cb270
               |                            |                          |
 ck1g5625 <────┴──── [div2] <───────────── [div2] <── cb90 ── [4 x clock_buffer] <── ck0, ck90, ck180, ck270
```

## Results

The lane figures come from one run of `signoff run signoff/notch_relay.toml` (bench `lane`) by `.ci/run` on commit abf2543 in a clean clone, which ended SIGNOFF OPEN. They are transistor-level schematic results (pre-layout, predictive models), with PRBS7 through the pads, the channel and the receiver, at FFE pre 2 and post 8, and at each corner on the slice codes that the DC sweep of one slice leg finds there (see Sign-off). ngspice's devices are silent in transient, so a run of a few hundred bits proves no low error rate: each figure gives its count of bits.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| bit errors at the receiver | 0 | 9 (missed) | 0 | 0 | 0 | 0 |
| bits compared | 218 | 217 | 217 | 218 | 218 | at least 127 |
| latency, first bit of the word (UI) | 37.0 | 36.1 | 36.3 | 37.4 | 37.5 | at most 48 at ss |
| latency, last bit of the word (UI) | 52.0 | 51.1 | 51.3 | 52.4 | 52.5 | |
| energy (pJ/bit) | 0.334 | 0.290 | 0.288 | 0.366 | 0.353 | at most 0.8 at tt |
| far-end eye height, noiseless (mVppd) | 96 | -46 | 59 | 109 | 115 | |
| pad eye height (mVppd) | 233 | 153 | 221 | 244 | 244 | |
| largest pad crossing offset from the UI grid (ps) | 4.0 | 20.0 | 4.7 | 3.5 | 3.3 | |
| slice codes, pull-up and pull-down | 47, 47 | 74, 73 | 70, 70 | 25, 26 | 23, 24 | |

At ss_hot the lane misses the `prbs` row: nine isolated bits of lanes 1 and 2 are lost at the pad, where the tap lines carry one-UI pulses of only 32 to 35 ps and the slice's complement path lags its true path by up to 10 ps. The row stays in `signoff/pending` after three recorded attempts, which `doc/design_notes.rst` describes under "Far-end eye closed at ss_hot". Energy counts the transmitter's own supply only, the clock buffers included. The stretch latency of 36 UI is missed by up to 1.5 UI.

![Pad and far-end eyes of the transistor lane at tt](doc/img/lane_eye_tt.png)

![Pad and far-end eyes of the transistor lane at ss_hot, where the far-end eye is closed](doc/img/lane_eye_ss_hot.png)

`doc/img/lane_eye_tt.png`, `doc/img/lane_eye_ss_cold.png` and `doc/img/lane_eye_ss_hot.png` are drawn by `python3 -m bench.plot_eye RUN_FOLDER --corner CORNER --output FILE` from the lane folders of that CI run.

Block figures come from the block testbenches, each a transistor-level schematic run except the channel, which is a passive deck and the same at every corner.

| Figure | Value | Testbench |
|---|---|---|
| channel differential insertion loss at 12.5 GHz | 14.01 dB (3.01 dB at 1 GHz, 23.2 dB at 25 GHz) | `bench/channel_ac_tb.sp` |
| pull-up and pull-down codes for 1.5 kOhm legs | 47 and 47 at tt, 74 and 73 at ss_hot, 70 and 70 at ss_cold, 25 and 26 at ff_hot, 23 and 24 at ff_cold | `bench/slice_dc_sweep.py`, every corner |
| slice leg trim range at tt | 2501 to 890 Ohm (2.81:1) | `bench/slice_dc_sweep.py`, tt |
| largest trim step | 1.30 % of the leg | `bench/slice_dc_sweep.py`, ff_cold |
| driver impedance on the tt codes | 49.9 Ohm at tt, 61.6 at ss_hot, 39.7 at ff_cold | `bench/slice_dc_sweep.py` |
| tap buffer into 60 fF, 84 UI of PRBS7 | 0 errors, 12 ps edges at tt, 18 ps at ss_hot | `bench/tap_buffer_tb.sp`, tt and ss_hot |
| serializer, lane change after ck0 | 123 ps at tt (7 words, 0 errors), 153 ps at ss_hot (the check matched only 1 word there) | `bench/serializer_tb.sp` with `bench/serializer_check.py` |

![Channel insertion loss](doc/img/channel_loss.png)

## Blocks

| Cell | Level | Source | Function |
|---|---|---|---|
| clock_buffer | leaf | `xschem/clock_buffer.sch` | non-inverting buffer for one 6.25 GHz phase |
| div2 | leaf | `xschem/div2.sch` | static divide-by-two with asynchronous reset |
| dlatch | leaf | `xschem/dlatch.sch` | clocked CMOS D latch, transparent while `ck` is high |
| mux2 | leaf | `xschem/mux2.sch` | clocked 2:1 selector |
| mux4 | leaf | `xschem/mux4.sch` | quarter-rate 4:1 selector, 1-UI windows from two adjacent phases |
| tap_buffer | leaf | `xschem/tap_buffer.sch` | two-inverter buffer from a mux4 onto the 30 slice tap inputs |
| sst_slice | leaf | `xschem/sst_slice.sch` | tap select, predriver, trimmed pull-up and pull-down legs on both pins |
| mux2_latch | SPICE | `spice/mux2_latch.sp` | flip-flop on one input, flip-flop and half-cycle latch on the other, then mux2 |
| serializer | SPICE | `spice/serializer.sp` | clock buffers, dividers, ranks 1 and 2 |
| ffe_mux | SPICE | `spice/ffe_mux.sp` | lane sampling and retiming latches, three mux4 and their tap buffers |
| driver | SPICE | `spice/driver.sp` | 30 sst_slice on the two pads |
| transmitter | SPICE | `spice/transmitter.sp` | the IP top |

Leaf cells are xschem schematics drawn with the project's own ASAP7 device symbols (`xschem/asap7/`), which write the junction areas and perimeters from the fin count. Every local net carries 0.15 fF, and every level above the leaf cells carries one estimated wire capacitor on each net between cells. Resistors and capacitors are ideal and follow the corner through `res_scale` and `cap_scale`. The channel (`bench/channel.sp`) and the AC-coupled receiver (`bench/receiver.sp`) belong to the testbench, not to the IP.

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
| `padp`, `padn` | out | the two pads |
| `vdd`, `vss` | supply | 0.7 V supply and ground |

## Running it

You need the machine's tools on your PATH: ngspice 45 with OSDI, xschem, the ASAP7 kit under `$PDK_ROOT`, and the project's sign-off command `signoff`. Python 3.11 takes its packages from `requirements.txt`.

| Command | What it does |
|---|---|
| `make` | netlists every leaf cell into `build/netlist/` |
| `make lane CORNER=tt` | runs the transistor lane at one corner; `CORNER=ss` runs both slow corners |
| `make test` | builds everything, runs the unit tests, prints `signoff/pending` and runs `signoff run signoff/notch_relay.toml` |
| `python3 -m bench.run_deck bench/NAME_tb.sp --corner tt` | runs one block testbench with the corner header |
| `python3 -m bench.channel_check` | runs the channel's AC bench and draws `doc/img/channel_loss.png` |

`.ci/run` installs the Python packages and calls `make test`. A whole `make test` takes about 55 minutes on 8 cores, almost all of it in the five lane runs, which signoff runs side by side (2,840 to 3,140 s each in the CI run on commit abf2543).

## Sign-off

The project's sign-off is `signoff run signoff/notch_relay.toml`, a tested command on this machine that the project needs and does not contain. It runs the benches at the five corners of the specification and holds each figure to the locked limits in `signoff/notch_relay.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and the list also holds every part of the specification that is not built yet.

The lane bench (`bench/lane.py`) builds the lane deck from the sign-off's corner header and leaf netlist and the SPICE levels. Kit flip-flops clocked by the returned `ck1g5625` through four kit buffers launch PRBS7 words into the transmitter, the pads drive the channel, and the receiver's differential voltage is sampled and compared with the bits sent. The impedance calibration is not built yet, so in its place the slices run at each corner on the pull-up and pull-down codes that a DC sweep of one slice leg finds nearest 1.5 kOhm at that corner (`python3 bench/slice_dc_sweep.py`: 47 and 47 at tt, 74 and 73 at ss_hot, 70 and 70 at ss_cold, 25 and 26 at ff_hot, 23 and 24 at ff_cold), and on a fixed FFE setting of pre 2 and post 8, which opens the far-end eye.

## Documents

- `doc/design_review.rst`: the findings of the plan's review, with the fix and the run that covers each.
- `doc/design_notes.rst`: each design failure met while building, with its cause and fix.
