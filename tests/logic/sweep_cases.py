"""Lock sweep around the plant."""

import os

import cocotb

import ctrl_cases as cases
from chobrel import logic

CORNERS = ("tt", "ss", "ff")
RATIOS = (12, 14, 16)
LIMIT_CYCLES = 12000
HOLD_CYCLES = 600

# Sampler lock points from the divided edge in ring periods, up to the half period of R3
NULLS = (0.0, 0.25, -0.25, 0.45, -0.45)

# Write the quiet windows that chobrel.logic sweep was given, else the reset value
if logic.QUIET_VARIABLE in os.environ:
    cases.QUIET_WINDOWS = int(os.environ[logic.QUIET_VARIABLE])

results = []


async def sweep_run(dut, corner_name, ratio, sampler_gain, offset_sign, null):
    harness, bus = await cases.bring_up(dut, corner_name, ratio, sampler_gain=sampler_gain,
                                        offset_sign=offset_sign, sampler_null_cycles=null)

    # Wait for lock or a failure, then hold a locked run a while
    locked_at = None
    status = await bus.read(cases.STATUS)
    while (not status & (cases.START_FAILED | cases.SEARCH_FAILED)
           and harness.cycle - harness.start_cycle < LIMIT_CYCLES):
        await harness.cycles(cases.POLL_CYCLES)
        status = await bus.read(cases.STATUS)
        if locked_at is None and status & cases.LOCK:
            locked_at = harness.lock_cycle - harness.start_cycle
        if locked_at is not None and harness.cycle - harness.start_cycle > locked_at + HOLD_CYCLES:
            break

    held = locked_at is not None and status & cases.LOCK and not status & cases.LOSS_OF_LOCK
    hand_overs = harness.hand_overs
    results.append((sampler_gain, corner_name, ratio, offset_sign, null, locked_at, bool(held), hand_overs))
    print(f"sweep gain {sampler_gain:g} {corner_name} N = {ratio} offset {offset_sign:+.0f} "
          f"lock point {null:+.2f}: lock at {locked_at}, held {bool(held)}, {cases.describe(status)}",
          flush=True)
    for hand_over in hand_overs:
        print(f"  {hand_over.describe()}", flush=True)


def add(name, *arguments):
    async def run(dut):
        await sweep_run(dut, *arguments)

    run.__name__ = run.__qualname__ = name
    globals()[name] = cocotb.test()(run)


# List the dead and the working runs
for corner in CORNERS:
    for ratio in RATIOS:
        for sign in (1.0, -1.0):
            add(f"dead_{corner}_{ratio}_{'plus' if sign > 0 else 'minus'}", corner, ratio, 0.0, sign, 0.0)
for corner in CORNERS:
    for ratio in RATIOS:
        for index, null in enumerate(NULLS):
            add(f"working_{corner}_{ratio}_{index}", corner, ratio, 1.0, 1.0, null)


@cocotb.test()
async def summary(dut):
    dead = [row for row in results if row[0] == 0.0]
    working = [row for row in results if row[0] != 0.0]
    false_locks = [row for row in dead if row[5] is not None]
    missed = [row for row in working if not row[6]]
    times = [row[5] for row in working if row[6]]
    print(f"quiet_windows = {cases.QUIET_WINDOWS}", flush=True)
    print(f"dead_runs = {len(dead)}", flush=True)
    print(f"dead_runs_locked = {len(false_locks)}", flush=True)
    print(f"working_runs = {len(working)}", flush=True)
    print(f"working_runs_not_held = {len(missed)}", flush=True)
    if times:
        print(f"working_lock_cycles = {min(times)} to {max(times)}", flush=True)

    # Hand-overs of the working runs
    hand_overs = [hand_over for row in working for hand_over in row[7]]
    if hand_overs:
        print(f"working_hand_overs = {len(hand_overs)}", flush=True)
        print(f"working_least_quiet_periods = {min(item.quiet for item in hand_overs)}", flush=True)
        print(f"working_largest_drift_ps = {max(abs(item.drift_s) for item in hand_overs) * 1e12:.2f}",
              flush=True)
        print(f"working_largest_excursion_ps = {max(item.excursion_s for item in hand_overs) * 1e12:.0f}",
              flush=True)
