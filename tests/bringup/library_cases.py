"""Bring-up library against the control logic and the plant."""

import ctypes
import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.task import bridge, resume

import ctrl_cases as cases
from chobrel import counting, plant, ramps

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "build" / "bringup" / "libchobrel_bringup.so"
HEADER = ROOT / "bringup" / "chobrel_bringup.h"
FIGURES = ROOT / "tests" / "cases" / "bringup" / "osc_figures.json"

RATIO = 14
POLL_LIMIT = 3000
HOLD_POLLS = 64
LANDING_CYCLES = 2000
RAMP_CYCLES = 3000
OUTAGE_CYCLES = 200

# Status codes as the header numbers them
STATUS = {name: int(value) for name, value in
          re.findall(r"^\s*CHOBREL_([A-Z_]+) = (\d+),?$", HEADER.read_text(), re.M)}
OK = STATUS["OK"]

READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint32))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
REGISTERS = (cases.CONTROL, cases.STATUS, cases.RESULT, cases.GAIN_COUNTS, cases.BAND_COUNTS, 0x14)


class Device(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("context", ctypes.c_void_p),
                ("poll_limit", ctypes.c_uint32), ("ratio", ctypes.c_uint32), ("polls", ctypes.c_uint32),
                ("starts", ctypes.c_uint32)]


class LockInfo(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint32) for name in
                ("lock", "state", "band", "trim", "flags", "count_low", "count_high", "count_band",
                 "count_upper")]

    def describe(self, results=True):
        flags = [name for bit, name in ((cases.SEARCH_FAILED, "search_failed"),
                                        (cases.START_FAILED, "start_failed"),
                                        (cases.REFERENCE_LOST, "ref_lost"),
                                        (cases.LOSS_OF_LOCK, "loss_of_lock"),
                                        (cases.RATIO_ERROR, "ratio_error")) if self.flags & bit]
        state = cases.STATES[self.state] if self.state < len(cases.STATES) else f"state {self.state}"
        found = f", band {self.band}, trim {self.trim}" if results else ""
        return f"lock {self.lock}, {state}{found} [{', '.join(flags) or 'no flags'}]"


def say(text):
    print(f"[bringup] {text}", flush=True)


async def blocking(function, *arguments):
    """Run a library function in a bridge thread, where its bus callbacks can resume the simulation."""
    def run():
        return function(*arguments)

    return await bridge(run)()


def load_library():
    library = ctypes.CDLL(str(LIBRARY))
    device = ctypes.POINTER(Device)
    info = ctypes.POINTER(LockInfo)
    signatures = {
        "chobrel_open": (device, READ, WRITE, ctypes.c_void_p),
        "chobrel_set_poll_limit": (device, ctypes.c_uint32),
        "chobrel_program_ratio": (device, ctypes.c_uint32),
        "chobrel_start": (device, ctypes.c_uint32, ctypes.c_int, info),
        "chobrel_stop": (device,),
        "chobrel_read_status": (device, info),
        "chobrel_check": (device, info),
        "chobrel_hold": (device, ctypes.c_uint32, info),
        "chobrel_relock": (device, info),
        "chobrel_await_reference": (device, info),
    }
    for name, arguments in signatures.items():
        function = getattr(library, name)
        function.argtypes = arguments
        function.restype = ctypes.c_int
    library.chobrel_status_text.argtypes = (ctypes.c_int,)
    library.chobrel_status_text.restype = ctypes.c_char_p
    return library


class Library:
    """The C library, its bus callbacks on the APB master, and a log of what it accessed."""

    def __init__(self, harness, bus):
        self.harness = harness
        self.bus = bus
        self.library = load_library()
        self.accesses = []
        self.states = []
        self.errors = []

        # Hand the library callbacks that run the APB master in the simulation
        @resume
        async def read_word(context, address, value):
            try:
                data, error = await bus.access(address, False)
                value[0] = data
                self.accesses.append(("read", address, data))
                if address == cases.STATUS:
                    self.note_state(data)
                return error
            except Exception as failure:
                self.errors.append(failure)
                return 1

        @resume
        async def write_word(context, address, value):
            try:
                _, error = await bus.access(address, True, value)
                self.accesses.append(("write", address, value))
                return error
            except Exception as failure:
                self.errors.append(failure)
                return 1

        self.read_callback = READ(read_word)
        self.write_callback = WRITE(write_word)
        self.device = Device()
        status = self.library.chobrel_open(ctypes.byref(self.device), self.read_callback, self.write_callback,
                                           None)
        assert status == OK, f"chobrel_open returned {self.text(status)}"
        status = self.library.chobrel_set_poll_limit(ctypes.byref(self.device), POLL_LIMIT)
        assert status == OK, f"chobrel_set_poll_limit returned {self.text(status)}"

    def note_state(self, status):
        state = cases.state_name(status)
        if not self.states or self.states[-1] != state:
            self.states.append(state)

    def text(self, status):
        return self.library.chobrel_status_text(status).decode()

    async def call(self, name, *arguments, quiet=False):
        """Run one library call in a bridge thread and return its status."""
        before = self.harness.cycle
        status = await blocking(getattr(self.library, name), *arguments)
        if self.errors:
            raise self.errors[0]
        if not quiet:
                say(f"  {name}: {self.text(status)} after {self.harness.cycle - before} reference cycles, "
                f"{self.device.polls} polls, {self.device.starts} starts")
        return status

    async def start(self, ratio, retry_search=0):
        info = LockInfo()
        status = await self.call("chobrel_start", ctypes.byref(self.device), ratio, retry_search,
                                 ctypes.byref(info))
        return status, info

    async def hold(self, polls=HOLD_POLLS, quiet=False):
        info = LockInfo()
        status = await self.call("chobrel_hold", ctypes.byref(self.device), polls, ctypes.byref(info),
                                 quiet=quiet)
        return status, info

    async def relock(self):
        info = LockInfo()
        status = await self.call("chobrel_relock", ctypes.byref(self.device), ctypes.byref(info))
        return status, info

    async def await_reference(self):
        info = LockInfo()
        status = await self.call("chobrel_await_reference", ctypes.byref(self.device), ctypes.byref(info))
        return status, info


async def setup(dut, reference_hz=counting.REFERENCE_HZ):
    """Reset, start the clocks and the plant at tt, and open the library."""
    await cases.reset(dut)
    cocotb.start_soon(Clock(dut.pclk, cases.PCLK_NS, unit="ns").start())
    harness = cases.Harness(dut, plant.Plant(cases.corner("tt"), reference_hz))
    cocotb.start_soon(harness.run())
    bus = cases.Bus(dut)
    await harness.cycles(4)
    harness.start_cycle = harness.cycle
    return harness, Library(harness, bus)


async def start_locked(library, ratio=RATIO):
    status, info = await library.start(ratio)
    say(f"  start with N = {ratio}: {info.describe()}")
    assert status == OK and info.lock, f"no lock: {library.text(status)}, {info.describe()}"
    return info


def control_share(harness):
    corner = harness.plant.corner
    low, high = (share * corner.vdd for share in counting.CONTROL_RANGE)
    return (harness.plant.vctrl - low) / (high - low)


def drift_for(harness, band, share, ratio=RATIO):
    """Ring drift that holds a lock on band at a share of the control range, past its ends too."""
    corner = harness.plant.corner
    low, high = (value * corner.vdd for value in counting.CONTROL_RANGE)
    at_low, at_high = plant.frequency(corner, band, low), plant.frequency(corner, band, high)
    ring = at_low + (at_high - at_low) * share
    return ratio * harness.plant.reference_hz / ring - 1


async def sweep_drift(harness, start, stop, cycles, trace):
    """Move the plant's drift linearly from start to stop, one reference period at a time."""
    for cycle in range(1, cycles + 1):
        harness.plant.drift = start + (stop - start) * cycle / cycles
        await harness.cycles(1)
        codes = harness.codes
        closed = codes.en_pump and not (codes.preset_low or codes.preset_mid or codes.preset_high)
        trace.append((control_share(harness), harness.offset_s, closed))


async def hold_through(library, task):
    """Poll with chobrel_hold until the task ends or the library reports a change."""
    status, info = OK, LockInfo()
    calls = polls = 0
    began = library.harness.cycle
    while not task.done():
        status, info = await library.hold(quiet=True)
        calls += 1
        polls += library.device.polls
        if status != OK:
            break
    say(f"  chobrel_hold: {calls} calls, {polls} polls over {library.harness.cycle - began} reference cycles, "
        f"the last {library.text(status)}")
    return status, info


@cocotb.test()
async def reference_lost_mid_run(dut):
    """The library reports a missing reference and follows the restart to lock."""
    name = f"reference lost for {OUTAGE_CYCLES} periods while locked at tt, N = 13"
    say(f"case {name}: start")
    harness, library = await setup(dut)
    await start_locked(library, 13)

    # Stop the reference while the library watches the lock
    async def outage():
        await harness.cycles(40)
        harness.reference = False
        await harness.cycles(OUTAGE_CYCLES)
        harness.reference = True

    task = cocotb.start_soon(outage())
    status, info = await hold_through(library, task)
    say(f"  hold reported {library.text(status)} with the reference present {harness.reference}: "
        f"{info.describe(results=False)}")
    assert status == STATUS["REFERENCE_LOST"], "the missing reference was not reported"
    assert not harness.reference, "the report came after the reference returned"

    # Follow the watchdog and the restart
    seen = len(library.states)
    status, info = await library.await_reference()
    states = library.states[seen:]
    say(f"  states read while waiting: {', '.join(states)}")
    say(f"  after the outage: {info.describe()}")
    assert status == OK and info.lock, f"no lock after the reference returned: {library.text(status)}"
    assert harness.reference, "lock reported before the reference returned"
    assert "bias" in states or "search" in states, "no restart was seen"
    assert not info.flags, f"flags left after the restart: {info.describe()}"
    status, info = await library.hold()
    assert status == OK, f"lock not held after the restart: {library.text(status)}, {info.describe()}"
    say(f"case {name}: pass")


async def ramp_case(dut, start, direction, steep):
    sized = ramps.size(ramps.load(FIGURES)[1])
    kind = "steep" if steep else "absorbed"
    name = f"{kind} ramp from the {start} landing, temperature {direction}, tt, N = {RATIO}"
    say(f"case {name}: start")
    harness, library = await setup(dut)
    info = await start_locked(library)
    band = info.band
    natural = control_share(harness)

    # Move the lock to the landing through the drift
    landing = sized.lowest_landing if start == "lowest" else sized.highest_landing
    first = drift_for(harness, band, landing)
    trace = []
    task = cocotb.start_soon(sweep_drift(harness, 0.0, first, LANDING_CYCLES, trace))
    status, info = await hold_through(library, task)
    await task
    say(f"  lock moved from {100 * natural:.1f} % to {100 * control_share(harness):.1f} % of the control range "
        f"(landing {100 * landing:.1f} %) by a drift of {100 * first:+.3f} %")
    assert status == OK, f"lock lost on the way to the landing: {library.text(status)}"
    assert abs(control_share(harness) - landing) < 0.01, "the lock did not reach the landing"

    # Ramp: a rising temperature speeds the ring up, so vctrl falls
    share = sized.steep_share if steep else sized.absorbed_share
    sign = -1 if direction == "up" else 1
    target = landing + sign * share
    last = drift_for(harness, band, target)
    step = (1 + last) / (1 + first) - 1
    tt = next(corner for corner in ramps.load(FIGURES)[1] if corner.name == "tt")
    degrees = step / (tt.drift_ppm_per_c * 1e-6)
    say(f"  ramp of {100 * share:.1f} % of the control range toward {100 * target:.1f} %: "
        f"ring drift {100 * step:+.3f} % over {RAMP_CYCLES} reference periods, "
        f"{degrees:+.0f} C at the tt drift of {tt.drift_ppm_per_c:g} ppm/C")
    trace = []
    task = cocotb.start_soon(sweep_drift(harness, first, last, RAMP_CYCLES, trace))
    status, info = await hold_through(library, task)
    shares = [entry[0] for entry in trace]
    offset = max(abs(entry[1]) for entry in trace)

    if not steep:
        await task
        status_after, info = await library.hold()
        say(f"  held through the ramp: vctrl from {100 * shares[0]:.1f} % to {100 * shares[-1]:.1f} % "
            f"of the control range, divided edge within {offset * 1e12:.1f} ps, {info.describe(results=False)}")
        assert status == OK and status_after == OK, f"lock lost in the absorbed ramp: {library.text(status)}"
        assert 0 < min(shares) and max(shares) < 1, "vctrl left the control range"
        assert abs(shares[-1] - target) < 0.01, "vctrl did not follow the ramp"
        say(f"case {name}: pass")
        return

    # The steep ramp must run out of range, be reported and followed by a new search
    closed = [entry[0] for entry in trace[:next((index for index, entry in enumerate(trace) if not entry[2]),
                                                len(trace))]]
    reached = min(closed) if direction == "up" else max(closed)
    say(f"  hold reported {library.text(status)} after {len(trace)} of {RAMP_CYCLES} periods, "
        f"{info.describe(results=False)}; vctrl reached {100 * reached:.1f} % of the control range in lock")
    assert status == STATUS["LOSS_OF_LOCK"], f"no loss of lock reported: {library.text(status)}"
    assert not 0 <= reached <= 1, "lock was lost inside the control range"
    seen = len(library.states)
    status, info = await library.relock()
    states = library.states[seen:]
    say(f"  states read while relocking: {', '.join(states)}")
    say(f"  relocked with the ramp {'over' if task.done() else 'still running'}: {info.describe()}, "
        f"vctrl at {100 * control_share(harness):.1f} %")
    assert status == OK and info.lock, f"no lock after the new search: {library.text(status)}"
    assert "search" in states, "no new band search was seen"
    await task
    status, info = await library.hold()
    assert status == OK, f"the new lock was not held: {library.text(status)}, {info.describe()}"
    say(f"case {name}: pass")


@cocotb.test()
async def absorbed_ramp_lowest_up(dut):
    await ramp_case(dut, "lowest", "up", steep=False)


@cocotb.test()
async def absorbed_ramp_lowest_down(dut):
    await ramp_case(dut, "lowest", "down", steep=False)


@cocotb.test()
async def absorbed_ramp_highest_up(dut):
    await ramp_case(dut, "highest", "up", steep=False)


@cocotb.test()
async def absorbed_ramp_highest_down(dut):
    await ramp_case(dut, "highest", "down", steep=False)


@cocotb.test()
async def steep_ramp_lowest_up(dut):
    await ramp_case(dut, "lowest", "up", steep=True)


@cocotb.test()
async def steep_ramp_lowest_down(dut):
    await ramp_case(dut, "lowest", "down", steep=True)


@cocotb.test()
async def steep_ramp_highest_up(dut):
    await ramp_case(dut, "highest", "up", steep=True)


@cocotb.test()
async def steep_ramp_highest_down(dut):
    await ramp_case(dut, "highest", "down", steep=True)


@cocotb.test()
async def search_failed_retry(dut):
    """A target above band 31 fails the search, once alone and twice with a retry."""
    name = "target outside the bands, N = 16 on 400 MHz at tt"
    say(f"case {name}: start")
    harness, library = await setup(dut, reference_hz=400e6)
    for retry, starts in ((0, 1), (1, 2)):
        before = len(library.accesses)
        status, info = await library.start(16, retry)
        written = sum(1 for kind, address, value in library.accesses[before:]
                      if kind == "write" and address == cases.CONTROL and value & 1)
        say(f"  retry {retry}: {library.text(status)}, {written} start writes, {info.describe()}")
        assert status == STATUS["SEARCH_FAILED"], f"the failed search was not reported: {library.text(status)}"
        assert info.flags & cases.SEARCH_FAILED and not info.lock
        assert library.device.starts == starts and written == starts, f"{written} starts, not {starts}"
    await harness.cycles(64)
    assert not harness.codes.en_ring and not harness.codes.en_pump, "the sequence did not stop"
    say(f"case {name}: pass")


@cocotb.test()
async def bad_arguments(dut):
    """Bad ratios and null pointers are refused before any bus access."""
    name = "bad ratios and null pointers at tt"
    say(f"case {name}: start")
    harness, library = await setup(dut)
    lib = library.library
    device = ctypes.byref(library.device)
    status = await library.call("chobrel_program_ratio", device, 13)
    assert status == OK, "ratio 13 was not programmed"

    # Read every register before the bad calls
    before = [await library.bus.read(address) for address in REGISTERS]
    say(f"  registers before: {' '.join(f'0x{value:08x}' for value in before)}")
    accesses = len(library.accesses)
    unopened = Device()
    spare = Device()
    info = LockInfo()
    calls = [(f"chobrel_start ratio {ratio}", lib.chobrel_start, (device, ratio, 0, ctypes.byref(info)))
             for ratio in (11, 17, 0, 31, 0xFFFFFFFF)]
    calls += [
        ("chobrel_program_ratio ratio 17", lib.chobrel_program_ratio, (device, 17)),
        ("chobrel_program_ratio ratio 11", lib.chobrel_program_ratio, (device, 11)),
        ("chobrel_start retry 2", lib.chobrel_start, (device, 14, 2, ctypes.byref(info))),
        ("chobrel_start null device", lib.chobrel_start, (None, 14, 0, ctypes.byref(info))),
        ("chobrel_start unopened device", lib.chobrel_start, (ctypes.byref(unopened), 14, 0, None)),
        ("chobrel_read_status null info", lib.chobrel_read_status, (device, None)),
        ("chobrel_hold no polls", lib.chobrel_hold, (device, 0, None)),
        ("chobrel_set_poll_limit zero", lib.chobrel_set_poll_limit, (device, 0)),
        ("chobrel_open null device", lib.chobrel_open, (None, library.read_callback, library.write_callback, None)),
        ("chobrel_open null read", lib.chobrel_open, (ctypes.byref(spare), READ(), library.write_callback, None)),
        ("chobrel_open null write", lib.chobrel_open, (ctypes.byref(spare), library.read_callback, WRITE(), None)),
        ("chobrel_stop null device", lib.chobrel_stop, (None,)),
        ("chobrel_check null device", lib.chobrel_check, (None, None)),
        ("chobrel_relock null device", lib.chobrel_relock, (None, None)),
        ("chobrel_await_reference null device", lib.chobrel_await_reference, (None, None)),
    ]
    for label, function, arguments in calls:
        status = await blocking(function, *arguments)
        say(f"  {label}: {library.text(status)}")
        assert status == STATUS["BAD_ARGUMENT"], f"{label} returned {library.text(status)}"
    assert len(library.accesses) == accesses, f"{len(library.accesses) - accesses} bus accesses by bad calls"
    assert library.device.ratio == 13 and library.device.poll_limit == POLL_LIMIT, "the device was changed"

    # Read every register after them
    await harness.cycles(16)
    after = [await library.bus.read(address) for address in REGISTERS]
    say(f"  registers after:  {' '.join(f'0x{value:08x}' for value in after)}")
    assert after == before, "a register changed"
    assert before[0] >> 4 & 0x1F == 13, "the programmed ratio does not read back"
    say(f"case {name}: pass")
