"""Control logic closed around the plant."""

import math
import os
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from chobrel import counting, plant

CASES = Path(__file__).resolve().parents[1] / "cases"

# Registers
CONTROL = 0x00
STATUS = 0x04
RESULT = 0x08
GAIN_COUNTS = 0x0C
BAND_COUNTS = 0x10

# Status bits and states
LOCK = 1 << 0
SEARCH_FAILED = 1 << 1
START_FAILED = 1 << 2
REFERENCE_LOST = 1 << 3
LOSS_OF_LOCK = 1 << 4
RATIO_ERROR = 1 << 5
STATES = ("idle", "bias", "search", "select", "gain_low", "gain_high", "trim", "pull_in", "capture",
          "confirm", "locked", "wait_reference", "search_failed", "start_failed")

T0_TENTHS = round(counting.T0 * 10)
RETRY = 3
QUIET_WINDOWS = counting.QUIET_WINDOWS
PCLK_NS = 10
POLL_CYCLES = 32

# A pulse reaches the hand-over decision through fired's two synchroniser stages and the quiet
# count, and the decision reaches the codes through their register
BLIND_PERIODS = 4

CODE_PORTS = ("en_bias", "en_ring", "en_divider", "en_prescaler", "en_fll", "en_pump", "wide",
              "fired_clear", "preset_low", "preset_mid", "preset_high", "settle")


def say(text):
    print(f"[logic] {text}", flush=True)


def corner(name):
    return plant.load_corner(CASES / f"plant_{name}.json")


def control_word(ratio, start=False, stop=False, t0_tenths=T0_TENTHS, retry=RETRY, quiet_windows=None):
    if quiet_windows is None:
        quiet_windows = QUIET_WINDOWS
    return int(start) | int(stop) << 1 | ratio << 4 | t0_tenths << 10 | retry << 20 | quiet_windows << 23


CONTROL_RESET = control_word(14, quiet_windows=counting.QUIET_WINDOWS)


@dataclass
class HandOver:
    """One hand-over from pull-in to capture, as the plant saw it.

    pull_in counts the reference periods of pull-in, and quiet those at its
    end in which the helper's pulse did not pass the narrow zone. The last
    BLIND_PERIODS periods of pull-in are left out of quiet, because the
    logic cannot have seen a pulse in them when it decided the hand-over.
    drift is the divided edge's mean move a period over the last window,
    and excursion is the edge's largest offset from the reference from
    capture until lock or the end of the attempt.
    """

    cycle: int
    pull_in: int
    quiet: int
    drift_s: float
    excursion_s: float = 0.0

    def describe(self):
        return (f"hand-over after {self.pull_in} periods of pull-in, the last {self.quiet} quiet, "
                f"drift {self.drift_s * 1e12:+.2f} ps a period, capture out to {self.excursion_s * 1e12:.0f} ps")


class Harness:
    """Clocks of the analog IP, made by the plant from the logic's codes."""

    def __init__(self, dut, plant_model):
        self.dut = dut
        self.plant = plant_model
        self.period_ps = 1e12 / plant_model.reference_hz
        self.reference = True
        self.cycle = 0
        self.start_ps = 0
        self.codes = plant.Codes()
        self.lock_cycle = None
        self.offset_s = 0.0
        self.offsets = deque(maxlen=counting.LOCK_WINDOW_CYCLES + 1)
        self.pull_in_start = None
        self.pulses = []
        self.capturing = False
        self.hand_overs = []
        self.settle = plant.SettleWatch()

    def read_codes(self):
        dut = self.dut
        band = sum(int(getattr(dut, f"band{bit}").value) << bit for bit in range(5))
        trim = sum(int(getattr(dut, f"trim{bit}").value) << bit for bit in range(5))
        ratio = sum(int(getattr(dut, f"ratio{bit}").value) << bit for bit in range(3))
        flags = {name: bool(int(getattr(dut, name).value)) for name in CODE_PORTS}
        return plant.Codes(band=band, trim=trim, ratio_code=ratio, **flags)

    async def run(self):
        dut = self.dut
        while True:
            # Raise the reference and read the codes it clocked out
            begin = round(self.cycle * self.period_ps)
            end = round((self.cycle + 1) * self.period_ps)
            length = end - begin
            if self.reference:
                dut.ref_clk.value = 1
            await ReadOnly()
            self.codes = self.read_codes()
            if self.reference:
                self.settle.edge(self.cycle, self.codes)
            if self.lock_cycle is None and int(dut.lock.value):
                self.lock_cycle = self.cycle
            step = self.plant.step(self.codes, reference=self.reference)
            self.offset_s = step.offset_s
            self.watch_hand_over(step, bool(int(dut.lock.value)))

            # Merge this period's edges
            events = []
            for signal, edges in ((dut.count_clk, step.count_clk), (dut.div_clk, step.div_clk),
                                  (dut.fired, step.fired)):
                for time, level in edges:
                    events.append((min(max(round(time * 1e12), 1), length - 1), signal, level))
            if self.reference:
                events.append((length // 2, dut.ref_clk, 0))
            events.sort(key=lambda event: event[0])

            now = 0
            for time, signal, level in events:
                if time > now:
                    await Timer(time - now, unit="ps")
                    now = time
                signal.value = level
            await Timer(length - now, unit="ps")
            self.cycle += 1

    def watch_hand_over(self, step, lock):
        """Follow pull-in and capture from the codes and the helper's pulses."""
        codes = self.codes
        pull_in = codes.en_fll and not codes.en_pump
        capture = codes.en_fll and codes.en_pump and not lock

        # Take the hand-over on the first period with the sampler's pump on
        if capture and self.pull_in_start is not None:
            decided = self.cycle - BLIND_PERIODS
            seen = [cycle for cycle in self.pulses if cycle < decided]
            begin = seen[-1] + 1 if seen else self.pull_in_start
            window = len(self.offsets) - 1
            drift = (self.offsets[-1] - self.offsets[0]) / window if window > 0 else math.nan
            self.hand_overs.append(HandOver(self.cycle, self.cycle - self.pull_in_start, decided - begin, drift))
            self.capturing = True
        self.capturing = self.capturing and capture
        if self.capturing:
            latest = self.hand_overs[-1]
            latest.excursion_s = max(latest.excursion_s, abs(step.offset_s))

        # Note the helper's pulses through pull-in
        if not pull_in:
            self.pull_in_start = None
            return
        if self.pull_in_start is None:
            self.pull_in_start = self.cycle
            self.pulses.clear()
            self.offsets.clear()
        self.offsets.append(step.offset_s)
        if step.pulsed:
            self.pulses.append(self.cycle)

    async def cycles(self, count):
        target = self.cycle + count
        while self.cycle < target:
            await Timer(round(self.period_ps * (target - self.cycle)), unit="ps")


class Bus:
    """APB master on pclk."""

    def __init__(self, dut):
        self.dut = dut

    async def access(self, address, write, data=0):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await ReadOnly()
        value = int(dut.prdata.value) if not write else None
        error = int(dut.pslverr.value)
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        return value, error

    async def write(self, address, data):
        return (await self.access(address, True, data))[1]

    async def read(self, address):
        return (await self.access(address, False))[0]


async def reset(dut):
    dut.presetn.value = 0
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "ref_clk", "div_clk", "count_clk", "fired"):
        getattr(dut, name).value = 0
    await Timer(50, unit="ns")
    dut.presetn.value = 1
    await Timer(50, unit="ns")


async def bring_up(dut, corner_name, ratio, reference_hz=counting.REFERENCE_HZ, quiet_windows=None, **options):
    """Reset, start the clocks and the plant, and write start."""
    await reset(dut)
    cocotb.start_soon(Clock(dut.pclk, PCLK_NS, unit="ns").start())
    harness = Harness(dut, plant.Plant(corner(corner_name), reference_hz, **options))
    cocotb.start_soon(harness.run())
    bus = Bus(dut)
    await harness.cycles(4)
    control = await bus.read(CONTROL)
    assert control == CONTROL_RESET, f"control reads 0x{control:08x} after reset, not 0x{CONTROL_RESET:08x}"
    error = await bus.write(CONTROL, control_word(ratio, start=True, quiet_windows=quiet_windows))
    assert error == 0, f"start with ratio {ratio} was refused"
    harness.start_cycle = harness.written_cycle = harness.cycle
    harness.lock_cycle = None
    return harness, bus


async def wait_status(harness, bus, condition, limit):
    """Poll the status register until condition(status) holds or limit cycles pass."""
    status = await bus.read(STATUS)
    while not condition(status):
        if harness.cycle - harness.start_cycle > limit:
            return status, False
        await harness.cycles(POLL_CYCLES)
        status = await bus.read(STATUS)
    return status, True


def state_name(status):
    code = status >> 8 & 0xF
    return STATES[code] if code < len(STATES) else f"state {code}"


def describe(status):
    flags = [name for bit, name in ((LOCK, "lock"), (SEARCH_FAILED, "search_failed"),
                                    (START_FAILED, "start_failed"), (REFERENCE_LOST, "ref_lost"),
                                    (LOSS_OF_LOCK, "loss_of_lock"), (RATIO_ERROR, "ratio_error"))
             if status & bit]
    return f"{state_name(status)} [{', '.join(flags) or 'no flags'}]"


async def check_results(harness, bus, ratio):
    """Check the search's and trim's arithmetic against the counting rules."""
    result = await bus.read(RESULT)
    band, trim = result & 0x1F, result >> 8 & 0x1F
    gain = await bus.read(GAIN_COUNTS)
    count_low, count_high = gain & 0xFFF, gain >> 16 & 0xFFF
    finals = await bus.read(BAND_COUNTS)
    count_band, count_upper = finals & 0xFFF, finals >> 16 & 0xFFF
    expected_trim = counting.trim_code(count_high - count_low, ratio)
    target = counting.target_count(ratio, counting.FINAL_CYCLES)
    say(f"  band {band}, trim {trim} (rule {expected_trim}), gain counts {count_low} and {count_high}, "
        f"final counts {count_band} and {count_upper} against {float(target):.0f}")
    assert trim == expected_trim, f"trim {trim} against the rule's {expected_trim}"
    nearer_upper = abs(count_upper - target) < abs(count_band - target)
    assert counting.search_failed(count_low, count_high, ratio) is False
    return band, trim, nearer_upper


def check_hand_overs(harness, quiet_windows=None):
    """Print each hand-over and check that the helper was quiet for the windows asked."""
    windows = QUIET_WINDOWS if quiet_windows is None else max(quiet_windows, 1)
    for hand_over in harness.hand_overs:
        say(f"  {hand_over.describe()}")
    assert harness.hand_overs, "no hand-over to capture was seen"
    quiet = min(hand_over.quiet for hand_over in harness.hand_overs)
    assert quiet >= windows * counting.LOCK_WINDOW_CYCLES, \
        f"hand-over after {quiet} quiet periods, not {windows} windows"


def check_settle(harness, cold_starts=1):
    """Print the settle pulses and check them against the bias enables."""
    watch = harness.settle
    for first, length in watch.pulses:
        say(f"  settle high for {length} reference cycles from cycle {first - harness.written_cycle} "
            "after the start was written")
    say(f"  settle low through the other {watch.held_cycles} reference cycles with the bias on")
    for miss in watch.misses[:8]:
        say(f"  {miss}")
    assert not watch.misses, f"settle broke its rule on {len(watch.misses)} reference cycles"
    assert len(watch.cold_starts) == cold_starts, \
        f"{len(watch.cold_starts)} cold starts of the bias, not {cold_starts}"
    assert len(watch.pulses) == cold_starts, f"{len(watch.pulses)} settle pulses for {cold_starts} cold starts"


async def lock_case(dut, corner_name, ratio, reference_hz=counting.REFERENCE_HZ, hold=512, quiet_windows=None,
                    **options):
    name = f"lock {corner_name} N = {ratio}"
    if options.get("sampler_null_cycles"):
        name += f", sampler lock point {options['sampler_null_cycles']:+.2f} ring periods from the divided edge"
    if reference_hz != counting.REFERENCE_HZ:
        name += f", reference {reference_hz / 1e6:.2f} MHz"
    if quiet_windows is not None:
        name += f", {quiet_windows} quiet windows"
    say(f"case {name}: start")
    harness, bus = await bring_up(dut, corner_name, ratio, reference_hz, quiet_windows, **options)
    status, done = await wait_status(harness, bus, lambda s: s & (LOCK | SEARCH_FAILED | START_FAILED), 8000)
    say(f"  after {harness.cycle - harness.start_cycle} reference cycles: {describe(status)}")
    assert done and status & LOCK, f"no lock: {describe(status)}"
    check_hand_overs(harness, quiet_windows)
    cycles = harness.lock_cycle - harness.start_cycle
    say(f"  lock asserted {cycles} reference cycles after the start was written "
        f"({cycles / reference_hz * 1e6:.2f} us)")
    band, trim, _ = await check_results(harness, bus, ratio)

    # Hold lock and check the ring sits on the ratio
    await harness.cycles(hold)
    status = await bus.read(STATUS)
    corner_data = harness.plant.corner
    low, high = (share * corner_data.vdd for share in counting.CONTROL_RANGE)
    share = (harness.plant.vctrl - low) / (high - low)
    ring = plant.frequency(corner_data, harness.codes.band, harness.plant.vctrl)
    say(f"  after {hold} more cycles: {describe(status)}, vctrl {harness.plant.vctrl:.4f} V "
        f"({100 * share:.1f} % of the control range), ring {ring / 1e9:.5f} GHz, "
        f"divided edge {harness.offset_s * 1e12:+.1f} ps from the reference")
    assert status & LOCK and not status & LOSS_OF_LOCK, f"lock not held: {describe(status)}"
    assert int(dut.lock.value) == 1, "lock port is low while the status reads lock"
    assert abs(ring / (ratio * reference_hz) - 1) < 1e-3, "ring is off its ratio in lock"
    check_settle(harness)
    say(f"case {name}: pass")
    return harness, bus


# The sampler's lock point sits up to half a ring period from where the helper parks the
# divided edge (R3), so the lock cases place it 0.45 and 0.25 ring periods away
@cocotb.test()
async def lock_tt_12(dut):
    await lock_case(dut, "tt", 12, sampler_null_cycles=0.45)


@cocotb.test()
async def lock_tt_16(dut):
    await lock_case(dut, "tt", 16, sampler_null_cycles=-0.25)


@cocotb.test()
async def lock_ss_12(dut):
    await lock_case(dut, "ss", 12, sampler_null_cycles=0.45)


@cocotb.test()
async def lock_ss_16(dut):
    await lock_case(dut, "ss", 16, sampler_null_cycles=-0.25)


@cocotb.test()
async def lock_ff_12(dut):
    await lock_case(dut, "ff", 12, sampler_null_cycles=-0.45)


@cocotb.test()
async def lock_ff_16(dut):
    await lock_case(dut, "ff", 16, sampler_null_cycles=0.25)


async def search_failed_case(dut, ratio, reference_hz):
    name = f"target outside the bands, N = {ratio} on {reference_hz / 1e6:.0f} MHz at tt"
    say(f"case {name}: start")
    harness, bus = await bring_up(dut, "tt", ratio, reference_hz)
    status, done = await wait_status(harness, bus, lambda s: s & (LOCK | SEARCH_FAILED | START_FAILED), 4000)
    say(f"  after {harness.cycle - harness.start_cycle} reference cycles: {describe(status)}")
    gain = await bus.read(GAIN_COUNTS)
    say(f"  gain counts {gain & 0xFFF} and {gain >> 16 & 0xFFF} against "
        f"{float(counting.target_count(ratio, counting.GAIN_CYCLES)):.0f}")
    assert done and status & SEARCH_FAILED and not status & LOCK, f"search did not fail: {describe(status)}"
    await harness.cycles(64)
    assert not harness.codes.en_ring and not harness.codes.en_pump, "the sequence did not stop"
    check_settle(harness)
    say(f"case {name}: pass")


@cocotb.test()
async def search_failed_above(dut):
    await search_failed_case(dut, 16, 400e6)


@cocotb.test()
async def search_failed_below(dut):
    await search_failed_case(dut, 12, 200e6)


@cocotb.test()
async def low_in_band0(dut):
    """C4: a target inside band 0's range but below its middle must lock."""
    corner_data = corner("tt")
    middle = plant.frequency(corner_data, 0, corner_data.presets_v[1])
    low = plant.frequency(corner_data, 0, corner_data.presets_v[0])
    target = 0.5 * (low + middle)
    say(f"case target below band 0's middle: {target / 1e9:.4f} GHz between {low / 1e9:.4f} and "
        f"{middle / 1e9:.4f} GHz")
    harness, bus = await lock_case(dut, "tt", 12, reference_hz=target / 12, hold=256)
    assert harness.codes.band == 0, f"band {harness.codes.band} chosen, not band 0"


async def dead_sampler_case(dut, corner_name, ratio, offset_sign):
    """R4 and C3: with no sampler gain lock stays low and start_failed follows."""
    name = f"sampler gain at zero at {corner_name}, N = {ratio}, pump offset sign {offset_sign:+.0f}"
    say(f"case {name}: start")
    harness, bus = await bring_up(dut, corner_name, ratio, sampler_gain=0.0, offset_sign=offset_sign)
    locked_seen = False
    status = await bus.read(STATUS)
    while (not status & (START_FAILED | SEARCH_FAILED) and not locked_seen
           and harness.cycle - harness.start_cycle < 12000):
        await harness.cycles(POLL_CYCLES)
        status = await bus.read(STATUS)
        locked_seen |= bool(status & LOCK)
    say(f"  after {harness.cycle - harness.start_cycle} reference cycles: {describe(status)}, "
        f"lock seen {locked_seen}")
    for hand_over in harness.hand_overs:
        say(f"  {hand_over.describe()}")
    assert not locked_seen, "lock was asserted with no sampler gain"
    assert status & START_FAILED and not status & SEARCH_FAILED, f"no start_failed: {describe(status)}"
    check_settle(harness)
    say(f"case {name}: pass")


@cocotb.test()
async def sampler_gain_zero(dut):
    await dead_sampler_case(dut, "tt", 14, 1.0)


# A dead sampler leaves the phase to the helper's residual error, and at these corners and
# ratios it stays inside the wide zone through the confirmation, so lock is asserted
@cocotb.test()
async def sampler_gain_zero_tt_12(dut):
    await dead_sampler_case(dut, "tt", 12, 1.0)


@cocotb.test()
async def sampler_gain_zero_ss_12(dut):
    await dead_sampler_case(dut, "ss", 12, -1.0)


@cocotb.test()
async def sampler_gain_zero_ff_14(dut):
    await dead_sampler_case(dut, "ff", 14, 1.0)


@cocotb.test()
async def sampler_slip(dut):
    """R4: a slip after lock drops lock and starts a new search."""
    corner_data = corner("tt")
    ratio = 14
    ring_period = 1 / (ratio * counting.REFERENCE_HZ)
    slips = math.ceil(corner_data.wide_zone_s / ring_period) + 1
    harness, bus = await lock_case(dut, "tt", ratio, hold=128)
    name = f"sampler slip of {slips} ring cycles after lock at tt, N = 14"
    say(f"case {name}: start")
    harness.plant.slip(slips)
    states = set()
    lost = False
    for _ in range(40):
        await harness.cycles(8)
        status = await bus.read(STATUS)
        states.add(state_name(status))
        if not status & LOCK:
            lost = True
            break
    say(f"  lock dropped {lost}, {describe(status)}")
    assert lost and status & LOSS_OF_LOCK, f"lock held through the slip: {describe(status)}"
    status, done = await wait_status(harness, bus, lambda s: state_name(s) in ("search", "select"), 12000)
    say(f"  new search: {describe(status)}")
    assert done, "no new search after the loss of lock"
    status, done = await wait_status(harness, bus, lambda s: s & LOCK, 20000)
    say(f"  relocked {bool(done)}: {describe(status)}")
    assert done, "no lock after the new search"
    check_settle(harness)
    say(f"case {name}: pass")


@cocotb.test()
async def quiet_windows_field(dut):
    """The quiet windows written with start set the hand-over."""
    harness, bus = await lock_case(dut, "tt", 14, hold=64, quiet_windows=2)
    control = await bus.read(CONTROL)
    say(f"  control 0x{control:08x}")
    assert control >> 23 & 0x3 == 2, "the quiet windows field does not read back"
    say("case quiet windows field at 2: pass")


@cocotb.test()
async def ratio_out_of_range(dut):
    """A ratio outside 12 to 16 is refused with an error bit and changes nothing."""
    harness, bus = await lock_case(dut, "tt", 14, hold=64)
    name = "ratio out of range while locked at tt, N = 14"
    say(f"case {name}: start")
    before = await bus.read(CONTROL)
    codes_before = harness.codes
    for ratio in (17, 11, 0, 31):
        error = await bus.write(CONTROL, control_word(ratio, start=True))
        await harness.cycles(16)
        status = await bus.read(STATUS)
        after = await bus.read(CONTROL)
        say(f"  ratio {ratio}: pslverr {error}, {describe(status)}, control 0x{after:08x}")
        assert error == 1, f"ratio {ratio} accepted"
        assert status & RATIO_ERROR, "ratio_error not set"
        assert after == before, f"control changed from 0x{before:08x} to 0x{after:08x}"
        assert status & LOCK and not status & LOSS_OF_LOCK, f"lock disturbed: {describe(status)}"
        assert harness.codes.ratio_code == codes_before.ratio_code, "ratio pins changed"
        await bus.write(STATUS, RATIO_ERROR)
        status = await bus.read(STATUS)
        assert not status & RATIO_ERROR, "ratio_error did not clear"
    check_settle(harness)
    say(f"case {name}: pass")


@cocotb.test()
async def reference_lost(dut):
    """The watchdog flags a missing reference and the sequence restarts when it returns."""
    harness, bus = await lock_case(dut, "tt", 13, hold=64)
    name = "reference lost for 200 periods while locked at tt, N = 13"
    say(f"case {name}: start")
    harness.reference = False
    await harness.cycles(200)
    status = await bus.read(STATUS)
    say(f"  reference missing: {describe(status)}, lock port {int(dut.lock.value)}")
    assert status & REFERENCE_LOST, "ref_lost not set"
    assert state_name(status) == "wait_reference", "the status does not show the wait for the reference"
    assert not status & LOCK and int(dut.lock.value) == 0, "lock reads high with no reference"
    harness.reference = True
    harness.start_cycle = harness.cycle
    status, done = await wait_status(harness, bus, lambda s: state_name(s) in ("bias", "search"), 400)
    say(f"  reference back: {describe(status)}")
    assert done, "the sequence did not restart"
    await bus.write(STATUS, REFERENCE_LOST)
    status, done = await wait_status(harness, bus, lambda s: s & LOCK, 8000)
    say(f"  after {harness.cycle - harness.start_cycle} reference cycles: {describe(status)}")
    assert done, "no lock after the reference returned"
    assert not status & REFERENCE_LOST, "ref_lost set again with the reference present"
    check_settle(harness)
    say(f"case {name}: pass")
