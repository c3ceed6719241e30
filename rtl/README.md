# Transmitter logic

The logic brings the transmitter up, trims the slice impedance, sets the FFE taps and feeds the transmitter 16-bit words taken from your 32-bit words or from a PRBS generator. It is synthesisable SystemVerilog in one clock domain, `clk_word`, the 1.5625 GHz word clock that the transmitter returns. The top is `tx_logic`.

| Module | Function |
|---|---|
| `word_mux` | takes a 32-bit word every other cycle, marks those cycles with `word_take`, sends bits 0-15 and then 16-31 |
| `prbs` | PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1), 32 bits a word, or your data |
| `impedance_cal` | end checks and binary search of the pull-up and then the pull-down code, comparator clock and swap |
| `sequencer` | analog reset release, calibration, FFE load and data enable, each step with its time-out |
| `ffe_taps` | pre and post slice counts to the 30 two-bit slice selects |
| `registers` | register block |
| `tx_pkg` | failure codes, patterns and step numbers |

## Bring-up

When the reset input falls, the logic leaves reset two `clk_word` edges later and releases `analog_reset`. The sequencer then runs its steps in order. Each step counts its cycles and fails when its condition has not come once the count reaches the step's limit register. A limit that you write while its step runs takes effect up to two cycles later.

| Step | Number | Waits for | Limit register, default | Failure code |
|---|---|---|---|---|
| ready | 0 | `analog_ready`, through two flip-flops | `READY_LIMIT`, 1023 | 1 |
| calibrate | 1 | the end of both searches | `CAL_LIMIT`, 65535 | 2, or 5 to 12 from the search |
| FFE load | 2 | the slice selects loaded from the tap setting | `FFE_LIMIT`, 15 | 3 |
| data enable | 3 | the first word at `word` | `DATA_LIMIT`, 15 | 4 |
| run | 4 | nothing, data runs | | |
| fail | 5 | a restart | | |

With `MANUAL` set the calibrate step is skipped and the codes come from `MANUAL_CODES`. Writing 1 to `START` restarts the sequence at the ready step from any step, with data off until it runs again. You use it to recalibrate after the temperature has moved, because the codes drift with the FinFETs' resistance. `analog_reset` stays released on a restart.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk_word` | in | 1 | 1.5625 GHz word clock from the transmitter |
| `reset` | in | 1 | asynchronous reset, active high |
| `word` | out | 16 | to `word0` .. `word15` of the transmitter, `word[0]` leaves first |
| `slice_sel` | out | 60 | `slice_sel[2K+1:2K]` drives `selK_1`, `selK_0` (00 main, 01 pre, 10 post) |
| `pu_code`, `pd_code` | out | 7 each | trim codes of the slices and replicas |
| `analog_reset` | out | 1 | high until the logic leaves reset; never route it to the dividers, which make `clk_word` |
| `analog_ready` | in | 1 | analog blocks settled; asynchronous |
| `cal_enable` | out | 1 | replicas, references and comparator on, only while calibrating |
| `cal_pulldown` | out | 1 | 0 calibrates the pull-up on replica A, 1 the pull-down on replica B |
| `cmp_swap` | out | 1 | comparator input swap |
| `cmp_clk` | out | 1 | comparator clock |
| `cmp_out` | in | 1 | comparator decision, held by its SR latch |
| `user_word` | in | 32 | your word, bit 0 first |
| `word_take` | out | 1 | high in the cycles in which `user_word` is taken |
| `reg_addr` | in | 4 | register address |
| `reg_write` | in | 1 | write strobe |
| `reg_wdata` | in | 16 | write data |
| `reg_rdata` | out | 16 | read data, one cycle after the address |

## Registers

A write takes effect on the clock edge that samples `reg_write`. Read data follows the address one cycle later. Unused bits and addresses read 0.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | `CONTROL` | read and write | 0 `START` (write 1, reads 0), 1 `MANUAL` |
| 1 | `TAPS` | read and write | 2:0 pre (0 to 4), 7:4 post (0 to 8) |
| 2 | `PATTERN` | read and write | 1:0 0 your data, 1 PRBS7, 2 PRBS31 |
| 3 | `MANUAL_CODES` | read and write | 6:0 pull-up code, 14:8 pull-down code |
| 4 | `STATUS` | read only | 0 running, 1 failed, 2 calibration done, 7:4 failure code, 10:8 step, 12 taps refused, 13 pattern refused |
| 5 | `FOUND_CODES` | read only | 6:0 pull-up code, 14:8 pull-down code from the last calibration |
| 6 to 9 | `READY_LIMIT`, `CAL_LIMIT`, `FFE_LIMIT`, `DATA_LIMIT` | read and write | 15:0 time-out in cycles |

A tap request with pre above 4 or post above 8 is refused. The setting and the selects are kept and the taps refused bit is set until a request in range is accepted. A pattern of 3 is refused in the same way.

## Failure codes

| Code | Cause |
|---|---|
| 0 | none |
| 1 | `analog_ready` never rose |
| 2 | calibration time-out |
| 3 | FFE load time-out |
| 4 | data enable time-out |
| 5 | pull-up votes 2 at both end codes, as with an open reference resistor |
| 6 | pull-up votes 0 at both end codes, as with a shorted reference resistor or a leg too weak for the trim |
| 7 | pull-up votes 1 at both end codes, as with a stuck comparator or shorted comparator inputs |
| 8 | pull-up end votes in any other pattern, as with a trim range that does not cover the offset window |
| 9 | pull-down votes 2 at both end codes, as with replica B's midpoint held low |
| 10 | pull-down votes 0 at both end codes, as with the midpoint held high or a leg too weak for the trim |
| 11 | pull-down votes 1 at both end codes, as with a stuck comparator |
| 12 | pull-down end votes in any other pattern |

## Calibration

The replica node is placed on comparator input a and the reference on b. Unswapped, a goes to `inp`, and the comparator output is high when `inp` is above `inn`. A stronger pull-up raises replica A's node, while a stronger pull-down lowers replica B's midpoint, so the leg is too strong when `cmp_out ^ cmp_swap ^ cal_pulldown` is 1. Each code is compared 31 times unswapped and then 31 times swapped. The majority of each swap state is one vote, and the two votes are added.

The search checks code 0 (votes must be 0) and code 127 (votes must be 2) first. It then finds by binary search the lowest code whose votes reach 1 and the lowest whose votes reach 2, seven codes for each, and sets the code halfway between them, rounded down, less a curvature term. Both replica nodes bend with the leg's conductance, so the midpoint of the two edges lies above the balance by about d²/624 codes, where d is the edge spacing in codes. The search subtracts that term, rounded; without it, the plain midpoint landed 1.2 steps off on the pull-up and 3 steps off on the pull-down at 15 mV of comparator offset. With it, an offset of ±20 mV, 3 sigma of the 6.6 mV measured at ff_hot, stays within 0.2 step of the balance on the logic bench's nominal legs. At ss_hot an offset of 20 mV of either sign fails the calibration with failure 12, because replica B's midpoint at the strongest pull-down code, 127, lies only about 19 mV below VDD/2 there (transistor node voltages of the calibration block), and the end check needs both swap states to vote strong at that code. The offset sigma at VDD/2 at ss_hot is 2.85 mV (transistors, the mismatch bench of the sign-off run on commit bbb7cfa), so that margin is over 6 sigma. The pull-up is trimmed first against replica A. The pull-down follows against replica B, with the pull-up held at its new code.

Comparator noise can put the second edge a code or more below the first. The search then takes the plain midpoint of the two edges, with no curvature term. The first logic subtracted the term of a spacing that had wrapped to 127, which set the code 26 steps weak (64 Ohm a pin) and reported no failure.

The majority is there for the comparator's noise. At ss_hot one pull-down step moves replica B's midpoint by only 0.52 mV, so 1 mV rms of input noise is about two steps, and a single comparison in each swap state left the pull-down 1.8 % of the leg off at 3 sigma in the logic bench. With 31 comparisons a vote the logic bench's 20 restarts at ss_hot with 1 mV rms stay within 0.63 step of the balance, and their spread is 0.44 % of the leg on the pull-up and 0.97 % on the pull-down at 3 sigma. The bench's Python reference of the search gives 0.73 % and 0.97 % over 1,000 restarts at other seeds, with 3 of them 1.6 steps off, so the pull-down meets 1 % with no margin. Most of that spread is the code moving between the two codes next to the balance, which averaging removes only slowly when the balance lies near the middle between two codes. The count needed grows with the square of the noise, so a noisier comparator needs more comparisons and a longer time-out than the 16-bit `CAL_LIMIT` allows.

A code and a swap are held at the pins for 16 cycles (10.2 ns) before `cmp_clk` rises. `cmp_clk` stays high for 4 cycles, and the decision is read through two flip-flops at the end of them. Every repeated comparison waits the same 16 cycles, because the comparator's kickback settles slowly on the references (9 to 12 kOhm behind 200 fF). Clocked every 2 or 4 cycles instead, the transistor calibration level at tt raised the references by 0.9 to 1.6 mV within about ten clocks and turned the pull-up's decision at its found code. The majority is taken one cycle after the last comparison of a swap state, the next code follows one cycle after the swapped majority, and the found code of each leg is ready 6 cycles after its last comparison. A whole calibration takes 1,984 comparisons of 21 cycles plus 108 cycles, about 41,800 cycles (26.7 us). The default `CAL_LIMIT` of 65535 cycles leaves a margin of 1.57.

## Data

While data runs, `word_take` is high in every other cycle. A word that you present in a marked cycle leaves on `word` as bits 0-15 in the next cycle and bits 16-31 in the one after. Both PRBS generators restart from the all-ones state whenever data is off, so the first word after bring-up starts the sequence with its seed bits. PRBS7 gives the same bits as the lane bench's stream.

## Checks

`make logic` lints the RTL with `verilator --lint-only -Wall`, synthesises it with Yosys (`read_slang`, `synth`) and fails on any warning, inferred latch, multiple driver or undriven output. It then runs the logic bench, `python3 -m bench.logic`, which is also the sign-off bench `logic`. The bench runs the cases in Icarus under cocotb, closing the calibration loop around the Python model of the replicas and comparator, and holds every calibration's codes against a Python reference of the search on the same model, noise draws included. It prints each noisy restart's distances from the balance, and then `checks`, `failures` and `unknown_outputs`. The last comes from a plain Icarus run that lists every output bit 16 cycles after reset.
