"""Logic bench cases around the calibration model"""

import json
import os
import random
from dataclasses import replace

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from bench import prbs
from bench.logic import REPEATS, reference, trace
from model import slice_map
from model.calibration import CODES, RREF, Replicas

PERIOD_PS = 640
SETTLE_CYCLES = 16
COMPARATOR_DELAY_PS = 50
RESET_SYNC_CYCLES = 2
STATUS_POLL_CYCLES = 64
CASE_TIMEOUT_US = 100
STREAM_BITS = 2048

# A bring-up waits past the calibration's default time-out of 65,535 cycles, so that a search that
# never ends shows as the logic's own time-out
BRING_UP_CYCLES = 70000

# Register addresses
CONTROL = 0
TAPS = 1
PATTERN = 2
MANUAL_CODES = 3
STATUS = 4
FOUND_CODES = 5
READY_LIMIT = 6
CAL_LIMIT = 7
FFE_LIMIT = 8
DATA_LIMIT = 9
UNUSED_ADDRESS = 15

# Patterns
USER_DATA = 0
PRBS7 = 1
PRBS31 = 2

# Register bits
START = 1 << 0
MANUAL = 1 << 1
RUNNING = 1 << 0
FAILED = 1 << 1
CAL_DONE = 1 << 2
TAPS_REFUSED = 1 << 12
PATTERN_REFUSED = 1 << 13

# Failure codes
READY_TIME_OUT = 1
CAL_TIME_OUT = 2
FFE_TIME_OUT = 3
DATA_TIME_OUT = 4
PU_OPEN = 5
PU_SHORT = 6
PU_STUCK = 7
PU_ENDS = 8
PD_LOW = 9
PD_HIGH = 10
PD_STUCK = 11
PD_ENDS = 12

# Comparator clocks of a whole calibration: two legs, two end codes and two searches
# of seven steps each, every code compared REPEATS times unswapped and swapped
CAL_COMPARISONS = 2 * (2 + 7 + 7) * 2 * REPEATS

MANUAL_PU_CODE = 47
MANUAL_PD_CODE = 47

CASES = []


def case(function, timeout_us=CASE_TIMEOUT_US):
    CASES.append(function.__name__)
    return cocotb.test(timeout_time=timeout_us, timeout_unit="us")(function)


def failure_code(status):
    return (status >> 4) & 0xF


def code_pair(value):
    return value & 0x7F, (value >> 8) & 0x7F


def stream_bits(words, width=16):
    return [(word >> index) & 1 for word in words for index in range(width)]


class Bench:
    """Clock, reset, register bus and the comparator model around tx_logic."""

    def __init__(self, dut, name, replicas=None):
        self.dut = dut
        self.name = name
        self.replicas = replicas
        self.misses = []
        self.last_change = 0
        self.comparisons = 0
        self.unsettled = 0
        self.clocked_off = 0
        self.clocked = []
        self.checks_file = os.environ.get("LOGIC_CHECKS", "checks.jsonl")

    def check(self, what, passed, detail=""):
        passed = bool(passed)
        record = {"case": self.name, "check": what, "passed": passed, "detail": detail}
        with open(self.checks_file, "a") as handle:
            handle.write(json.dumps(record) + "\n")
        self.dut._log.info("%s: %s: %s %s", self.name, what, "pass" if passed else "MISS", detail)
        if not passed:
            self.misses.append(what)

    def write_trace(self):
        """Leave the search of this case in LOGIC_TRACE, when it is set.

        A trace that can't be written is logged and left out, so that the checks and their count stay
        those of the cases alone.
        """
        path = os.environ.get("LOGIC_TRACE")
        if not path:
            return
        try:
            steps = trace.write(path, self.name, self.clocked)
        except (OSError, ValueError) as error:
            self.dut._log.warning("%s: no calibration trace written: %s", self.name, error)
            return
        self.dut._log.info("%s: calibration trace of %d steps in %s", self.name, steps, path)

    def finish(self):
        assert not self.misses, f"{self.name} missed: {', '.join(self.misses)}"

    @property
    def cycle(self):
        return int(get_sim_time("ps")) // PERIOD_PS

    def number(self, handle):
        value = handle.value
        if not value.is_resolvable:
            self.check(f"{handle._name} is known", False, str(value))
            return -1
        return int(value)

    async def start(self, ready=True):
        dut = self.dut
        dut.reset.value = 1
        dut.analog_ready.value = 0
        dut.cmp_out.value = 0
        dut.user_word.value = 0
        dut.reg_addr.value = 0
        dut.reg_write.value = 0
        dut.reg_wdata.value = 0
        # The clock runs in the simulator's callbacks, because a Python clock made the long calibrations
        # take half as long again
        Clock(dut.clk_word, PERIOD_PS, unit="ps", impl="gpi").start()
        cocotb.start_soon(self.watch_inputs())
        cocotb.start_soon(self.monitor())

        # Release the reset between clock edges. The logic leaves reset two edges later,
        # so the register bus waits for it.
        await ClockCycles(dut.clk_word, 3)
        await FallingEdge(dut.clk_word)
        dut.reset.value = 0
        dut.analog_ready.value = int(ready)
        await ClockCycles(dut.clk_word, RESET_SYNC_CYCLES)

    async def watch_inputs(self):
        """Note the time in ps at which the comparator's inputs last moved."""
        dut = self.dut
        changes = [signal.value_change for signal in (dut.pu_code, dut.pd_code, dut.cmp_swap, dut.cal_pulldown)]
        while True:
            await First(*changes)
            self.last_change = int(get_sim_time("ps"))

    async def monitor(self):
        """Answer each comparator clock from the model, counting clocks on unsettled inputs."""
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_clk)
            await ReadOnly()
            inputs = tuple(str(signal.value) for signal in (dut.pu_code, dut.pd_code, dut.cmp_swap, dut.cal_pulldown))

            # Answer from the model at the codes that the logic drives
            self.comparisons += 1
            if int(get_sim_time("ps")) - self.last_change < SETTLE_CYCLES * PERIOD_PS:
                self.unsettled += 1
            if str(dut.cal_enable.value) != "1":
                self.clocked_off += 1
            decision = 0
            if self.replicas is not None:
                pu_code, pd_code, swap, pulldown = (int(value, 2) for value in inputs)
                decision = self.replicas.decision(pu_code, pd_code, pulldown, swap)
                self.clocked.append((pu_code, pd_code, swap, pulldown, decision))
            await Timer(COMPARATOR_DELAY_PS, unit="ps")
            dut.cmp_out.value = decision

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_word)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_addr.value = address
        await FallingEdge(dut.clk_word)
        return self.number(dut.reg_rdata)

    async def restart(self):
        """Start a new calibration from the start bit and return the status once it has run."""
        self.comparisons = 0
        await self.write(CONTROL, START)
        await ClockCycles(self.dut.clk_word, 4)
        return await self.wait_status()

    async def wait_status(self, cycles=BRING_UP_CYCLES):
        """Status once the sequencer runs or has failed, or None after `cycles`."""
        start = self.cycle
        while self.cycle - start < cycles:
            status = await self.read(STATUS)
            if status >= 0 and status & (RUNNING | FAILED):
                return status
            await Timer(STATUS_POLL_CYCLES * PERIOD_PS, unit="ps")
        return None

    async def manual_bring_up(self):
        """Bring up on the manual codes, which skips the calibration."""
        await self.write(MANUAL_CODES, MANUAL_PD_CODE << 8 | MANUAL_PU_CODE)
        await self.write(CONTROL, MANUAL)
        self.dut.analog_ready.value = 1
        status = await self.wait_status()
        self.check("manual bring-up runs", status is not None and status & RUNNING and not status & CAL_DONE,
                   f"status {status}")
        pins = (self.number(self.dut.pu_code), self.number(self.dut.pd_code))
        self.check("pins carry the manual codes", pins == (MANUAL_PU_CODE, MANUAL_PD_CODE), f"codes {pins}")

    async def check_calibrated(self, status):
        """Check a calibration on replicas without noise and return its codes."""
        dut = self.dut
        self.check("calibration ends running", status is not None and status & RUNNING and status & CAL_DONE
                   and failure_code(status) == 0, f"status {status}")
        pu_code, pd_code = code_pair(await self.read(FOUND_CODES))
        expected = reference.calibration(self.replicas, REPEATS)
        self.check("codes equal the reference search", (pu_code, pd_code) == (expected["pu_code"], expected["pd_code"]),
                   f"codes {pu_code} {pd_code}, reference {expected['pu_code']} {expected['pd_code']}, "
                   f"edges {expected['edges']}")

        balance = self.replicas.balanced_pu_code()
        self.check("pull-up within one step of balance", abs(pu_code - balance) <= 1,
                   f"code {pu_code}, balance {balance:.2f}")
        balance = self.replicas.balanced_pd_code(pu_code)
        self.check("pull-down within one step of balance", abs(pd_code - balance) <= 1,
                   f"code {pd_code}, balance {balance:.2f}")

        pins = (self.number(dut.pu_code), self.number(dut.pd_code))
        self.check("pins carry the found codes", pins == (pu_code, pd_code), f"pins {pins}, found {pu_code} {pd_code}")
        self.check_comparisons(CAL_COMPARISONS)
        self.check("calibration off once done", str(dut.cal_enable.value) == "0", f"cal_enable {dut.cal_enable.value}")
        return pu_code, pd_code

    def check_comparisons(self, expected=None):
        count_ok = self.comparisons > 0 if expected is None else self.comparisons == expected
        self.check("comparator clocked on settled inputs only", count_ok and not self.unsettled and not self.clocked_off,
                   f"{self.comparisons} clocks (expected {expected}), {self.unsettled} within {SETTLE_CYCLES} cycles "
                   f"of a change, {self.clocked_off} with the calibration off")

    async def check_failure(self, status, expected):
        dut = self.dut
        code = failure_code(status) if status is not None else None
        self.check(f"failure code {expected}", status is not None and status & FAILED and code == expected,
                   f"status {status}, code {code}")

        # Data must stay off after a failure
        takes = 0
        words = 0
        for _ in range(8):
            await FallingEdge(dut.clk_word)
            takes += self.number(dut.word_take) != 0
            words += self.number(dut.word) != 0
        self.check("data held off", takes == 0 and words == 0, f"{takes} takes, {words} nonzero words in 8 cycles")
        self.check("calibration off after the failure", str(dut.cal_enable.value) == "0",
                   f"cal_enable {dut.cal_enable.value}")

    async def capture(self, cycles, search=BRING_UP_CYCLES):
        """Words at the transmitter from the cycle after the first word_take."""
        dut = self.dut
        for _ in range(search):
            await FallingEdge(dut.clk_word)
            if str(dut.word_take.value) == "1":
                break
        else:
            return []
        words = []
        for _ in range(cycles):
            await FallingEdge(dut.clk_word)
            words.append(self.number(dut.word))
        return words


def calibration_case(name, replicas, failure=None, traced=False):
    async def run(dut):
        bench = Bench(dut, name, replicas)
        await bench.start()
        status = await bench.wait_status()
        if failure is None:
            await bench.check_calibrated(status)
        else:
            await bench.check_failure(status, failure)
            bench.check_comparisons()
        if traced:
            bench.write_trace()
        bench.finish()

    run.__name__ = run.__qualname__ = name
    return case(run)


# Calibration that succeeds
cal_nominal = calibration_case("cal_nominal", Replicas(), traced=True)
cal_weak_spread = calibration_case("cal_weak_spread", Replicas(pu_gain=0.75, pd_gain=0.75, spread=1.2))
cal_strong_spread = calibration_case("cal_strong_spread", Replicas(pu_gain=1.2, pd_gain=1.2, spread=0.8))
cal_offset_plus_5mv = calibration_case("cal_offset_plus_5mv", Replicas(offset=0.005))
cal_offset_minus_5mv = calibration_case("cal_offset_minus_5mv", Replicas(offset=-0.005))
cal_offset_plus_15mv = calibration_case("cal_offset_plus_15mv", Replicas(offset=0.015))
cal_offset_minus_15mv = calibration_case("cal_offset_minus_15mv", Replicas(offset=-0.015))
cal_offset_plus_20mv = calibration_case("cal_offset_plus_20mv", Replicas(offset=0.020))
cal_offset_minus_20mv = calibration_case("cal_offset_minus_20mv", Replicas(offset=-0.020))

# Calibration that must fail with its code
cal_open_reference = calibration_case("cal_open_reference", Replicas(rref=float("inf")), PU_OPEN)
cal_shorted_reference = calibration_case("cal_shorted_reference", Replicas(rref=0.0), PU_SHORT)
cal_stuck_one = calibration_case("cal_stuck_one", Replicas(mode="stuck1"), PU_STUCK)
cal_stuck_zero = calibration_case("cal_stuck_zero", Replicas(mode="stuck0"), PU_STUCK)
cal_shorted_inputs = calibration_case("cal_shorted_inputs", Replicas(mode="shorted"), PU_STUCK)
cal_range_short_of_offset = calibration_case(
    "cal_range_short_of_offset", Replicas(pu_gain=0.72, pd_gain=0.72, spread=1.2, offset=0.015), PU_ENDS)
cal_pulldown_too_weak = calibration_case("cal_pulldown_too_weak", Replicas(pd_gain=0.3), PD_HIGH)


@case
async def cal_restart(dut):
    bench = Bench(dut, "cal_restart", Replicas())
    await bench.start()
    status = await bench.wait_status()
    await bench.check_calibrated(status)

    # Weaker legs, as after warming up, then a new calibration from the start bit
    bench.replicas = Replicas(pu_gain=0.85, pd_gain=0.9)
    status = await bench.restart()
    await bench.check_calibrated(status)
    bench.finish()


# Slow hot legs, from the replica sweep at ss_hot in the release run on commit 02280e8: weak and
# strong range margins of each leg in % of 1.5 kOhm, with the corner's supply, resistor spread
# and reference resistor. One pull-down step moves replica B's midpoint by 0.52 mV there.
LEG_OHM = 1500.0
SS_HOT_PU_MARGINS = (51.6493, 31.4886)
SS_HOT_PD_MARGINS = (51.1279, 36.3535)
SS_HOT_VDD = 0.665
SS_HOT_RES_SCALE = 1.2
SS_HOT_RREF_SCALE = 1.01


def linear_leg(margins, spread):
    """(base, lsb) of a linear trim that spans the weak and strong range margins of a 1.5 kOhm leg."""
    weak, strong = margins
    weakest = (1 - weak / 100) / LEG_OHM * spread
    strongest = (1 + strong / 100) / LEG_OHM * spread
    return weakest, (strongest - weakest) / (CODES - 1)


SS_HOT_PU_LEG = linear_leg(SS_HOT_PU_MARGINS, SS_HOT_RES_SCALE)
SS_HOT_PD_LEG = linear_leg(SS_HOT_PD_MARGINS, SS_HOT_RES_SCALE)
SS_HOT = Replicas(vdd=SS_HOT_VDD, rref=RREF * SS_HOT_RREF_SCALE, spread=SS_HOT_RES_SCALE,
                  pu_base=SS_HOT_PU_LEG[0], pu_lsb=SS_HOT_PU_LEG[1], pd_base=SS_HOT_PD_LEG[0], pd_lsb=SS_HOT_PD_LEG[1])

# Comparator noise, input-referred, and the restarts that draw it. The 1 mV is a floor for the
# StrongARM, whose own figure may be higher.
NOISE_RMS = 1.0e-3
NOISE_SEEDS = tuple(range(1, 21))
NOISE_BAND_PCT = 1.0
NOISE_TIMEOUT_US = 1000


def step_pct(replicas, pulldown):
    """One code step of a linear leg in % of the 1.5 kOhm leg."""
    lsb, gain = (replicas.pd_lsb, replicas.pd_gain) if pulldown else (replicas.pu_lsb, replicas.pu_gain)
    return gain * lsb / replicas.spread * LEG_OHM * 100


def noise_figures(distances, steps):
    """rms distance from balance, standard deviation and 3 sigma in % of the leg, for one leg's restarts."""
    distances = np.asarray(distances, dtype=float)
    if distances.size < 2 or not np.all(np.isfinite(distances)):
        raise ValueError("the noise figures need two finite distances at least")
    sigma = float(np.std(distances, ddof=1))
    return {"rms_steps": float(np.sqrt(np.mean(distances ** 2))), "sigma_steps": sigma,
            "three_sigma_pct": 3 * sigma * steps}


def write_noise(rows, summary):
    """Leave the restarts and their figures in LOGIC_NOISE, when it is set."""
    path = os.environ.get("LOGIC_NOISE")
    if path:
        with open(path, "w") as handle:
            json.dump({"restarts": rows, "summary": summary}, handle)


async def cal_noise_ss_hot(dut):
    bench = Bench(dut, "cal_noise_ss_hot", SS_HOT)
    await bench.start()
    status = await bench.wait_status()
    quiet = await bench.check_calibrated(status)
    bands = [NOISE_BAND_PCT / step_pct(SS_HOT, pulldown) for pulldown in (0, 1)]
    rows, differ = [], []

    # Restart with the noise at each seed, against the band and the reference search
    for seed in NOISE_SEEDS:
        bench.replicas = replace(SS_HOT, noise=NOISE_RMS, seed=seed)
        status = await bench.restart()
        pu_code, pd_code = code_pair(await bench.read(FOUND_CODES))
        distances = (pu_code - SS_HOT.balanced_pu_code(), pd_code - SS_HOT.balanced_pd_code(pu_code))
        expected = reference.calibration(replace(SS_HOT, noise=NOISE_RMS, seed=seed), REPEATS)
        if (pu_code, pd_code) != (expected["pu_code"], expected["pd_code"]):
            differ.append(seed)
        crossed = sum(edges is not None and edges[1] < edges[0] for edges in expected["edges"])
        rows.append({"seed": seed, "pu_code": pu_code, "pd_code": pd_code, "pu_steps": distances[0],
                     "pd_steps": distances[1], "crossed": crossed})
        ran = status is not None and status & RUNNING and failure_code(status) == 0
        inside = all(abs(distance) <= band for distance, band in zip(distances, bands))
        bench.check(f"seed {seed} within {NOISE_BAND_PCT:g} % of the leg", ran and inside,
                    f"status {status}, codes {pu_code} {pd_code}, {distances[0]:+.2f} and {distances[1]:+.2f} steps "
                    f"from balance, band {bands[0]:.2f} and {bands[1]:.2f} steps, {crossed} crossed")
    bench.check("every restart equals the reference search", not differ, f"seeds {differ} differ")

    # Spread of each leg over the restarts
    summary = {"noise_mv": NOISE_RMS * 1e3, "repeats": REPEATS, "quiet_codes": list(quiet)}
    for leg, column, pulldown in (("pull_up", "pu_steps", 0), ("pull_down", "pd_steps", 1)):
        figures = noise_figures([row[column] for row in rows], step_pct(SS_HOT, pulldown))
        summary[leg] = figures
        bench.check(f"{leg} 3 sigma under {NOISE_BAND_PCT:g} % of the leg", figures["three_sigma_pct"] < NOISE_BAND_PCT,
                    f"rms {figures['rms_steps']:.2f} steps, sigma {figures['sigma_steps']:.2f} steps, "
                    f"3 sigma {figures['three_sigma_pct']:.2f} %")
    write_noise(rows, summary)
    bench.finish()


cal_noise_ss_hot = case(cal_noise_ss_hot, NOISE_TIMEOUT_US)


def time_out_case(name, limit_register, limit, failure, ready=True):
    async def run(dut):
        bench = Bench(dut, name, Replicas())
        await bench.start(ready=False)
        if limit_register is not None:
            await bench.write(limit_register, limit)
        start = bench.cycle
        dut.analog_ready.value = int(ready)
        status = await bench.wait_status()
        await bench.check_failure(status, failure)
        if limit_register is None:
            waited = bench.cycle - start
            bench.check("ready time-out after its default limit", waited > 1023 and str(dut.analog_reset.value) == "0",
                        f"failed within {waited} cycles, analog_reset {dut.analog_reset.value}")
        bench.finish()

    run.__name__ = run.__qualname__ = name
    return case(run)


# Every sequencer time-out
time_out_ready = time_out_case("time_out_ready", None, None, READY_TIME_OUT, ready=False)
time_out_calibration = time_out_case("time_out_calibration", CAL_LIMIT, 200, CAL_TIME_OUT)
time_out_ffe = time_out_case("time_out_ffe", FFE_LIMIT, 0, FFE_TIME_OUT)
time_out_data = time_out_case("time_out_data", DATA_LIMIT, 0, DATA_TIME_OUT)


@case
async def word_alignment(dut):
    bench = Bench(dut, "word_alignment")
    await bench.start(ready=False)
    await bench.manual_bring_up()

    # Launch a word in every marked cycle and other values in between
    generator = random.Random(7)
    launched = {}
    outputs = []
    for cycle in range(64):
        await FallingEdge(dut.clk_word)
        outputs.append(bench.number(dut.word))
        value = generator.getrandbits(32)
        if str(dut.word_take.value) == "1":
            launched[cycle] = value
        dut.user_word.value = value

    takes = sorted(launched)
    spacing = {later - earlier for earlier, later in zip(takes, takes[1:])}
    bench.check("word_take marks every other cycle", len(takes) == 32 and spacing == {2},
                f"{len(takes)} marked cycles in 64, spacing {sorted(spacing)}")

    # Bits 0-15 leave in the next cycle, 16-31 in the one after
    late = [cycle for cycle, value in launched.items() if cycle + 2 < len(outputs)
            and (outputs[cycle + 1], outputs[cycle + 2]) != (value & 0xFFFF, value >> 16)]
    bench.check("bits 0-15 then 16-31 of each marked word", takes and not late,
                f"{len(takes) - len(late)} of {len(takes)} words in order")
    bench.finish()


async def stream_case(dut, name, pattern, cycles):
    bench = Bench(dut, name)
    await bench.start(ready=False)
    await bench.write(PATTERN, pattern)
    capture = cocotb.start_soon(bench.capture(cycles))
    await bench.manual_bring_up()
    words = await capture
    return bench, stream_bits(words)


@case
async def prbs7_stream(dut):
    bench, bits = await stream_case(dut, "prbs7_stream", PRBS7, STREAM_BITS // 16)
    expected = reference.prbs7_bits(STREAM_BITS)
    matched = sum(bit == want for bit, want in zip(bits, expected))
    bench.check("PRBS7 equals the reference", bits == expected, f"{matched} of {len(expected)} bits match")
    lane = [int(bit) for bit in prbs.prbs7(STREAM_BITS)]
    bench.check("PRBS7 equals the lane's stream", bits == lane, f"{len(bits)} bits")
    bench.finish()


@case
async def prbs31_stream(dut):
    bench, bits = await stream_case(dut, "prbs31_stream", PRBS31, STREAM_BITS // 16)
    expected = reference.prbs31_bits(STREAM_BITS)
    matched = sum(bit == want for bit, want in zip(bits, expected))
    bench.check("PRBS31 equals the reference", bits == expected, f"{matched} of {len(expected)} bits match")
    bench.finish()


def slice_selects(bench):
    value = bench.number(bench.dut.slice_sel)
    return [((value >> (2 * k + 1)) & 1, (value >> (2 * k)) & 1) for k in range(slice_map.SLICES)]


@case
async def ffe_taps_map(dut):
    bench = Bench(dut, "ffe_taps_map")
    await bench.start(ready=False)
    await bench.manual_bring_up()

    # Every setting in range
    for pre in range(slice_map.PRE_MAX + 1):
        for post in range(slice_map.POST_MAX + 1):
            await bench.write(TAPS, post << 4 | pre)
            await ClockCycles(dut.clk_word, 2)
            selects = slice_selects(bench)
            readback = await bench.read(TAPS)
            expected = slice_map.tap_selects(pre, post)
            wrong = [k for k in range(slice_map.SLICES) if selects[k] != expected[k]]
            bench.check(f"pre {pre} post {post}", not wrong and readback == post << 4 | pre,
                        f"slices {wrong} differ, readback {readback}")

    # Requests out of range are refused and the setting kept
    await bench.write(TAPS, 8 << 4 | 2)
    await ClockCycles(dut.clk_word, 2)
    kept = slice_selects(bench)
    for pre, post in ((5, 3), (1, 9), (7, 15)):
        await bench.write(TAPS, post << 4 | pre)
        await ClockCycles(dut.clk_word, 2)
        status = await bench.read(STATUS)
        readback = await bench.read(TAPS)
        bench.check(f"pre {pre} post {post} refused", status & TAPS_REFUSED and readback == 8 << 4 | 2
                    and slice_selects(bench) == kept, f"status {status}, readback {readback}")

    await bench.write(TAPS, 0)
    await ClockCycles(dut.clk_word, 2)
    status = await bench.read(STATUS)
    bench.check("refusal cleared by a request in range", not status & TAPS_REFUSED
                and slice_selects(bench) == slice_map.tap_selects(0, 0), f"status {status}")
    bench.finish()


@case
async def registers_readback(dut):
    bench = Bench(dut, "registers_readback")
    await bench.start(ready=False)

    # Values after reset
    defaults = {CONTROL: 0, TAPS: 0, PATTERN: USER_DATA, MANUAL_CODES: 0, FOUND_CODES: 0,
                READY_LIMIT: 1023, CAL_LIMIT: 65535, FFE_LIMIT: 15, DATA_LIMIT: 15, UNUSED_ADDRESS: 0}
    found = {address: await bench.read(address) for address in defaults}
    bench.check("values after reset", found == defaults, f"read {found}")

    # Write and read back, each with two values
    writable = {CONTROL: (0x0002, 0x0000), TAPS: (0x0084, 0x0043), PATTERN: (0x0001, 0x0002),
                MANUAL_CODES: (0x2A55, 0x552A), READY_LIMIT: (0x5A5A, 0xA5A5), CAL_LIMIT: (0x5A5A, 0xA5A5),
                FFE_LIMIT: (0x5A5A, 0xA5A5), DATA_LIMIT: (0x5A5A, 0xA5A5)}
    for address, values in writable.items():
        for value in values:
            await bench.write(address, value)
            readback = await bench.read(address)
            bench.check(f"register {address} holds 0x{value:04x}", readback == value, f"read 0x{readback:04x}")

    # Pattern 3 is refused and the pattern kept
    await bench.write(PATTERN, PRBS31)
    await bench.write(PATTERN, 3)
    status = await bench.read(STATUS)
    readback = await bench.read(PATTERN)
    bench.check("pattern 3 refused", status & PATTERN_REFUSED and readback == PRBS31, f"status {status}, pattern {readback}")
    await bench.write(PATTERN, PRBS7)
    status = await bench.read(STATUS)
    bench.check("refusal cleared by a valid pattern", not status & PATTERN_REFUSED, f"status {status}")

    # Read-only registers ignore writes
    before = {address: await bench.read(address) for address in (STATUS, FOUND_CODES, UNUSED_ADDRESS)}
    for address in before:
        await bench.write(address, 0xFFFF)
    after = {address: await bench.read(address) for address in before}
    bench.check("read-only registers ignore writes", after == before, f"before {before}, after {after}")
    bench.finish()
