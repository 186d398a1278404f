"""cocotb cases of the logic bench, each closing the logic's loops around the plant."""
import copy
import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Edge, RisingEdge
from cocotb.utils import get_sim_time

from seiq.cosim import (BAND_OVERRIDE, CAL_EN, OUTPUTS, REGISTERS, TRIM_OVERRIDE, Harness, best_band,
                        drift_room, locked_in_frequency, residuals)
from seiq.model import TEMP_RANGE, DriftAbsent, Fit, Ring

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ff_cold")
US = 1e-6

# the specification's cold start limit, and the residuals that a 10 mV offset left uncorrected
# would exceed (0.55% of duty and about 1 deg of spacing at the fitted detector gains)
COLD_START_LIMIT = 30 * US
OFFSET_DUTY_PCT = 0.3
OFFSET_SPACING_DEG = 0.75

# the ring's mean frequency over a reference cycle in which the lock flag is up
LOCK_FLAG_ERROR_PPM = 1000


def fit_of(corner):
    return Fit.load(ROOT / "tests" / "cases" / f"fit_{corner}.toml")


def record(name, passed, detail):
    with open(os.environ["SEIQ_RESULTS"], "a") as handle:
        handle.write(json.dumps({"case": name, "pass": bool(passed), "detail": detail}) + "\n")
    assert passed, f"{name}: {detail}"


def in_window(harness):
    return harness.fit.vlow <= harness.cycle.vctrl <= harness.fit.vhigh


async def start(dut, fit, ctrl=CAL_EN, seed=1, balanced_starts=0):
    harness = Harness(dut, fit, seed, balanced_starts)
    await harness.reset()
    if ctrl != CAL_EN:
        await harness.write("ctrl", ctrl)
    dut.enable.value = 1
    harness.enabled_at = harness.plant.t
    return harness


def watch_lock(harness):
    """Hook that keeps whether the lock flag was ever up."""
    harness.ever_locked = False

    def hook(h):
        h.ever_locked = h.ever_locked or bool(h.lock)
    harness.hooks.append(hook)


async def settle_in_lock(harness, limit):
    return await harness.run_until(lambda h: locked_in_frequency(h) or h.output("band_err"), limit)


def watch_ring_enable(harness):
    """Hook that counts the falls of osc_en."""
    harness.ring_stops = 0
    harness.ring_enabled = 0

    def hook(h):
        if h.ring_enabled and not h.pins["osc_en"]:
            h.ring_stops += 1
        h.ring_enabled = h.pins["osc_en"]
    harness.hooks.append(hook)


# cold start at each corner's fit

async def cold_start(dut, corner):
    harness = await start(dut, fit_of(corner))
    ok = await harness.run_until(locked_in_frequency, 2 * COLD_START_LIMIT)
    time = harness.plant.t - harness.enabled_at
    duty, spacing = residuals(harness.fit, harness.codes())
    passed = ok and time <= COLD_START_LIMIT and not harness.output("cal_err") and in_window(harness)
    record(f"cold_start_{corner}", passed,
           f"lock in {time / US:.2f} us, band {harness.output('band')}, vctrl {harness.cycle.vctrl:.3f} V, "
           f"duty error {duty:.2f}%, spacing error {spacing:.2f} deg (model tables)")


@cocotb.test()
async def cold_start_tt(dut):
    await cold_start(dut, "tt")


@cocotb.test()
async def cold_start_ss_hot(dut):
    await cold_start(dut, "ss_hot")


@cocotb.test()
async def cold_start_ff_cold(dut):
    await cold_start(dut, "ff_cold")


# reference across one band step

async def band_step_sweep(dut, corner):
    fit = fit_of(corner)
    ring = Ring(fit)
    band = best_band(fit)
    low = ring.frequency(band, fit.vmid)
    high = ring.frequency(band + 1, fit.vmid)
    bad = []
    points = 0
    ratio = 1.0
    while low * ratio <= high:
        f_ref = low * ratio / fit.n
        ratio *= 1.001
        points += 1
        trial = copy.deepcopy(fit)
        trial.f_ref = f_ref
        harness = await start(dut, trial, ctrl=0)
        ok = await settle_in_lock(harness, 25 * US)
        locked_inside = ok and harness.lock and in_window(harness)
        if not (locked_inside or harness.output("band_err")):
            bad.append(f"{f_ref * fit.n / 1e6:.2f} MHz")
    record(f"band_step_sweep_{corner}", not bad,
           f"{points} references from band {band} to {band + 1} in 0.1% steps; neither lock nor band_err: "
           + (", ".join(bad) if bad else "none"))


@cocotb.test()
async def band_step_sweep_tt(dut):
    await band_step_sweep(dut, "tt")


@cocotb.test()
async def band_step_sweep_ss_hot(dut):
    await band_step_sweep(dut, "ss_hot")


@cocotb.test()
async def band_step_sweep_ff_cold(dut):
    await band_step_sweep(dut, "ff_cold")


# bands at the ends of the dac

async def end_code(dut, code):
    fit = fit_of("tt")
    fit.f_ref = Ring(fit).frequency(code, fit.vmid) / fit.n
    harness = await start(dut, fit, ctrl=0)
    ok = await settle_in_lock(harness, 25 * US)
    passed = ok and harness.lock and harness.output("band") == code and in_window(harness)
    record(f"band_code_{code}", passed,
           f"band {harness.output('band')}, lock {harness.lock}, band_err {harness.output('band_err')}")


@cocotb.test()
async def band_code_0(dut):
    await end_code(dut, 0)


@cocotb.test()
async def band_code_31(dut):
    await end_code(dut, 31)


@cocotb.test()
async def unreachable_reference(dut):
    fit = fit_of("tt")
    fit.f_ref = 1.1 * Ring(fit).frequency(31, fit.vhigh) / fit.n
    harness = await start(dut, fit, ctrl=0)
    watch_lock(harness)
    await harness.run_until(lambda h: h.output("band_err"), 40 * US)
    await harness.periods_for(400)
    passed = harness.output("band_err") and not harness.ever_locked
    record("unreachable_reference", passed,
           f"reference at {fit.f_ref * fit.n / 1e6:.1f} MHz: band_err {harness.output('band_err')}, "
           f"lock flag seen {harness.ever_locked}")


# a loop that cannot lock: one repeated search, then band_err

@cocotb.test()
async def lock_timeout(dut):
    fit = fit_of("tt")
    fit.icp = 1e-9
    harness = await start(dut, fit, ctrl=0)
    watch_lock(harness)
    searches = []

    def count_searches(h):
        if h.slot == 0 and int(h.dut.search_start.value):
            searches.append(h.plant.t)
    harness.hooks.append(count_searches)
    await harness.run_until(lambda h: h.output("band_err"), 40 * US)
    passed = harness.output("band_err") and not harness.ever_locked and len(searches) == 2
    record("lock_timeout", passed,
           f"pump at 1 nA: band_err {harness.output('band_err')}, searches {len(searches)}, "
           f"lock flag seen {harness.ever_locked}")


# calibration that cannot succeed: duty_i's table moved 5% up, beyond its range

@cocotb.test()
async def calibration_out_of_range(dut):
    fit = fit_of("tt")
    fit.duty_code[0] = [value + 5 for value in fit.duty_code[0]]
    harness = await start(dut, fit)
    ok = await settle_in_lock(harness, 2 * COLD_START_LIMIT)
    passed = ok and harness.output("cal_err") == 1 and harness.output("duty_i") == 0
    record("calibration_out_of_range", passed,
           f"cal_err {harness.output('cal_err')}, duty_i {harness.output('duty_i')}, lock {harness.lock}")


# reference stopped for 1 us

async def reference_stop(dut, state):
    fit = fit_of("tt")
    harness = await start(dut, fit)
    harness.ref_lost_status = False

    def hook(h):
        h.ref_lost_status = h.ref_lost_status or bool(h.output("rdata") & 8)
    harness.hooks.append(hook)
    await harness.run_until(lambda h: h.state == state, 2 * COLD_START_LIMIT)
    reached = harness.state == state
    await harness.periods_for(20)
    await harness.stop_reference(1 * US)
    pump_off = harness.output("cp_en") == 0 and harness.output("lock") == 0

    # every reference cycle after the return: pump and flag stay off until the loop is closed again,
    # and the flag is up only with the ring near its target
    target = fit.n * fit.f_ref
    closed, early, worst, ok = False, 0, 0.0, False
    end = harness.plant.t + 2 * COLD_START_LIMIT
    while harness.plant.t < end and not ok:
        cycle = await harness.period()
        closed = closed or harness.state == "close"
        if not closed and (harness.lock or harness.output("cp_en")):
            early += 1
        if harness.lock:
            worst = max(worst, abs(cycle.mean_freq / target - 1) * 1e6)
        ok = locked_in_frequency(harness) or bool(harness.output("band_err"))
    passed = (reached and pump_off and ok and harness.lock and harness.ref_lost_status and not early
              and worst <= LOCK_FLAG_ERROR_PPM)
    record(f"reference_stop_{state}", passed,
           f"stopped in {state if reached else 'never reached'}, pump and flag off while stopped {pump_off}, "
           f"cycles with pump or flag on before the loop closed again {early}, "
           f"worst ring error with the flag up {worst:.0f} ppm (at most {LOCK_FLAG_ERROR_PPM}), "
           f"ref_lost in STATUS {harness.ref_lost_status}, lock after {harness.lock}")


@cocotb.test()
async def reference_stop_search(dut):
    await reference_stop(dut, "search")


@cocotb.test()
async def reference_stop_cal(dut):
    await reference_stop(dut, "cal")


@cocotb.test()
async def reference_stop_locked(dut):
    await reference_stop(dut, "locked")


@cocotb.test()
async def reference_absent_at_reset(dut):
    fit = fit_of("tt")
    harness = Harness(dut, fit)
    await harness.reset()
    dut.por_n.value = 0
    dut.enable.value = 1
    await harness.periods_for(2)
    await harness.stop_reference(1 * US)
    dut.por_n.value = 1
    await harness.stop_reference(1 * US)
    ok = await settle_in_lock(harness, 2 * COLD_START_LIMIT)
    record("reference_absent_at_reset", ok and harness.lock,
           f"lock {harness.lock}, band_err {harness.output('band_err')}")


# a ring held at a balanced point: no cnt_clk edges until osc_en has been cycled, or never

@cocotb.test()
async def ring_restart(dut):
    harness = await start(dut, fit_of("tt"), balanced_starts=1)
    watch_ring_enable(harness)
    ok = await harness.run_until(locked_in_frequency, 2 * COLD_START_LIMIT)
    time = harness.plant.t - harness.enabled_at
    passed = ok and time <= COLD_START_LIMIT and harness.ring_stops == 1 and not harness.output("band_err")
    record("ring_restart", passed,
           f"ring silent until restarted: osc_en dropped {harness.ring_stops} times, lock in {time / US:.2f} us, "
           f"band {harness.output('band')}, band_err {harness.output('band_err')}")


@cocotb.test()
async def ring_never_starts(dut):
    harness = await start(dut, fit_of("tt"), ctrl=0, balanced_starts=math.inf)
    watch_ring_enable(harness)
    watch_lock(harness)
    await harness.run_until(lambda h: h.output("band_err"), 40 * US)
    time = harness.plant.t - harness.enabled_at
    await harness.periods_for(400)
    restarts = sum(1 for _, state in harness.trace if state == "restart")
    passed = harness.output("band_err") and not harness.ever_locked and restarts >= 1
    record("ring_never_starts", passed,
           f"ring never starts: band_err {harness.output('band_err')} after {time / US:.2f} us, "
           f"restarts {restarts}, osc_en dropped {harness.ring_stops} times (the last into ERROR), "
           f"lock flag seen {harness.ever_locked}")


# enable dropped in lock: back to OFF with every flag cleared, then a whole cold start

@cocotb.test()
async def enable_cycle(dut):
    harness = await start(dut, fit_of("tt"), ctrl=0)
    first = await settle_in_lock(harness, 25 * US)
    dut.enable.value = 0
    await harness.run_until(lambda h: h.state == "off", 1 * US)
    off = harness.state == "off" and not harness.lock and harness.output("osc_en") == 0
    await harness.periods_for(75)
    dut.enable.value = 1
    searches = sum(1 for _, state in harness.trace if state == "search")
    again = await settle_in_lock(harness, 25 * US)
    searched = sum(1 for _, state in harness.trace if state == "search") > searches
    record("enable_cycle", first and off and again and searched and harness.lock,
           f"off with ring and flag off {off}, new search {searched}, lock {harness.lock}")


# band drift after lock (review cases 12 and 19)

async def band_drift(dut, corner):
    fit = fit_of(corner)
    ring = Ring(fit)
    band = best_band(fit)
    low, high = ring.frequency(band, fit.vmid), ring.frequency(band + 1, fit.vmid)
    count = 1 / 512
    # half a step plus a count above the lower band, so the kept band is about half a step away
    fit.f_ref = low * (1 + (high / low - 1) / 2 + count) / fit.n
    harness = await start(dut, fit, ctrl=0)
    ok = await settle_in_lock(harness, 25 * US)
    kept = harness.output("band")
    searches = sum(1 for _, state in harness.trace if state == "search")

    # drift the table away from the reference, 0.25% a step, 1 us a step
    sign = 1 if ring.frequency(kept, fit.vmid) > fit.n * fit.f_ref else -1
    drift, first_loss = 0.0, None
    while drift < 0.10 and not harness.output("band_err"):
        drift += 0.0025
        harness.plant.ring.f = ring.f * (1 + sign * drift)
        for _ in range(75):
            await harness.period()
            if first_loss is None and harness.state != "locked":
                first_loss = drift
        if first_loss is not None and harness.lock:
            break
    ok = ok and harness.lock and not harness.output("band_err")
    again = sum(1 for _, state in harness.trace if state == "search") > searches
    passed = ok and again and first_loss is not None and first_loss > 0.026
    room = drift_room(fit, kept, fit.n * fit.f_ref)
    record(f"band_drift_{corner}", passed,
           f"kept band {kept}, first loss at {100 * (first_loss or math.nan):.2f}% of drift "
           f"(the table's static room {100 * room:.2f}%), "
           f"new search {again}, lock {harness.lock}, band_err {harness.output('band_err')}")


@cocotb.test()
async def band_drift_tt(dut):
    await band_drift(dut, "tt")


@cocotb.test()
async def band_drift_ss_hot(dut):
    await band_drift(dut, "ss_hot")


@cocotb.test()
async def band_drift_ff_cold(dut):
    await band_drift(dut, "ff_cold")


# temperature ramp in lock (design review, third round, finding 23)

# The ramp crosses the junction range in 20 us. A type-II loop follows a frequency ramp with a time
# error of about (d ln f / dt) / wn^2, 31 ps at the 2.5% allowed over the range with fn at 1 MHz, so
# the case judges the fine window rather than the loop's tracking.
RAMP_C_PER_S = (TEMP_RANGE[1] - TEMP_RANGE[0]) / (20 * US)


def searches_in(harness):
    return sum(1 for _, state in harness.trace if state == "search")


def static_span(fit, band):
    """Temperatures either side of the fit's own over which the drift term keeps the band's lock
    point inside vlow and vhigh, read from the table's straight pieces."""
    ring = Ring(fit)
    f_vco = fit.n * fit.f_ref
    rise, fall = f_vco / ring.frequency(band, fit.vlow) - 1, 1 - f_vco / ring.frequency(band, fit.vhigh)

    def inside(temp):
        return -fall <= fit.drift(temp) <= rise

    span = []
    for sign, end in ((-1, TEMP_RANGE[0]), (1, TEMP_RANGE[1])):
        temp = fit.drift_temp
        while temp != end and inside(min(max(temp + sign * 0.1, TEMP_RANGE[0]), TEMP_RANGE[1])):
            temp = min(max(temp + sign * 0.1, TEMP_RANGE[0]), TEMP_RANGE[1])
        span.append(temp)
    return span


async def temperature_ramp(dut, corner):
    name = f"temperature_ramp_{corner}"
    fit = fit_of(corner)
    try:
        fit.drift(fit.drift_temp if fit.drift_temp is not None else 27.0)
    except DriftAbsent as error:
        record(name, False, f"not judged: {error}")
        return

    harness = await start(dut, fit, ctrl=0)
    if not (await settle_in_lock(harness, 25 * US) and harness.lock):
        record(name, False, f"no lock before the ramp: state {harness.state}, band_err {harness.output('band_err')}")
        return
    searches = searches_in(harness)

    # from the corner's temperature to the nearer end of the range, then to the other end
    low, high = TEMP_RANGE
    ends = (low, high) if fit.drift_temp - low <= high - fit.drift_temp else (high, low)
    step = RAMP_C_PER_S / harness.plant.f_ref
    temp, fault = fit.drift_temp, None
    lowest = highest = harness.cycle.vctrl
    for end in ends:
        while temp != end and fault is None:
            temp = min(temp + step, end) if end > temp else max(temp - step, end)
            harness.plant.set_temperature(temp)
            cycle = await harness.period()
            lowest, highest = min(lowest, cycle.vctrl), max(highest, cycle.vctrl)
            if cycle.miss:
                fault = f"a lockdet miss at {temp:.1f} C"
            elif harness.state != "locked":
                fault = f"state {harness.state} at {temp:.1f} C"
    again = searches_in(harness) > searches
    passed = fault is None and not again and harness.lock

    # the ramp's own tracking error at the steepest point of the term, and the static window
    band = harness.output("band")
    slope = max(abs(fit.drift_per_c + 2 * fit.drift_per_c2 * (t - fit.drift_temp)) for t in TEMP_RANGE)
    tracking = slope * RAMP_C_PER_S / (2 * math.pi * fit.loop(band).natural_frequency_hz()) ** 2
    span = static_span(fit, band)
    record(name, passed,
           f"held band {band}, drift {100 * fit.drift_per_c:.4f}%/C and {1e6 * fit.drift_per_c2:.3g} ppm/C^2 "
           f"from {fit.drift_temp:g} C (model bench, band {fit.drift_band}), ramp {fit.drift_temp:g} to "
           f"{ends[0]:g} to {ends[1]:g} C at {RAMP_C_PER_S * US:.2f} C/us (tracking error about "
           f"{tracking * 1e12:.0f} ps): " + (fault or "no miss") + f", new search {again}, lock {harness.lock}, "
           f"vctrl {lowest:.3f} to {highest:.3f} V against vlow {fit.vlow:.3f} and vhigh {fit.vhigh:.3f} V; "
           f"the window holds the drift from {span[0]:.1f} to {span[1]:.1f} C")


@cocotb.test()
async def temperature_ramp_tt(dut):
    await temperature_ramp(dut, "tt")


@cocotb.test()
async def temperature_ramp_ss_hot(dut):
    await temperature_ramp(dut, "ss_hot")


@cocotb.test()
async def temperature_ramp_ff_cold(dut):
    await temperature_ramp(dut, "ff_cold")


# the count read at the top band's rate (design review, fourth round, finding 43)

# half of 1661.67 MHz, the top band's highest frequency at ff_cold on the schematic's band table
TOP_COUNT_HZ = 831e6
# seiq_search's state in which it reads the count once busy is back low
DRAINING = 3


def edges_in(edges, rise, fall):
    """cnt_clk rises inside a gate window, and those that fall on one of its ends: the synchronizer
    takes the gate at one of these, and either is a true count."""
    inside = sum(1 for t in edges if rise < t < fall)
    return inside, sum(1 for t in edges if t in (rise, fall))


@cocotb.test()
async def count_top_rate_ff_cold(dut):
    # every band at the top band's rate, so that each of the search's windows, the long ones with
    # counts above 1024 too, is counted at 831 MHz; the search then ends in band_err
    fit = fit_of("ff_cold")
    fit.band_freq = [[TOP_COUNT_HZ * fit.count_divide] * len(fit.band_vctrl) for _ in fit.band_freq]
    edges, gate, reads = [], [], []

    async def watch_count_clock():
        while True:
            await RisingEdge(dut.cnt_clk)
            edges.append(get_sim_time("ps"))

    async def watch_gate():
        while True:
            await Edge(dut.gate)
            gate.append((get_sim_time("ps"), int(dut.gate.value)))

    # the count as the search's flip-flops take it, at the clk edge where busy has come back low
    async def watch_reads():
        while True:
            await RisingEdge(dut.clk)
            search = dut.search
            if (int(search.state.value) == DRAINING and int(search.seen.value)
                    and not int(search.busy.value)):
                reads.append((get_sim_time("ps"), int(search.count.value)))

    watchers = [cocotb.start_soon(watch()) for watch in (watch_count_clock, watch_gate, watch_reads)]
    harness = await start(dut, fit, ctrl=0)
    await harness.run_until(lambda h: h.output("band_err"), 40 * US)
    for watcher in watchers:
        watcher.cancel()

    wrong, rates = [], []
    for when, count in reads:
        rise = max(t for t, value in gate if value and t < when)
        fall = min(t for t, value in gate if not value and t > rise)
        inside, ends = edges_in(edges, rise, fall)
        if not inside <= count <= inside + ends:
            wrong.append(f"{count} read against {inside}")
        counted = [t for t in edges if rise < t < fall]
        span = (counted[-1] - counted[0]) * 1e-12 if len(counted) > 1 else math.inf
        rates.append((len(counted) - 1) / span)
    slowest = min(rates, default=math.nan)
    passed = len(reads) >= 10 and not wrong and slowest >= 0.995 * TOP_COUNT_HZ
    record("count_top_rate_ff_cold", passed,
           f"{len(reads)} counts read with cnt_clk at {slowest / 1e6:.1f} MHz ({1e9 / slowest:.3f} ns) or faster, "
           f"counts {[count for _, count in reads]}; wrong reads: " + (", ".join(wrong) if wrong else "none")
           + f", band_err {harness.output('band_err')}")


# comparator offset of 10 mV (review case 14)

@cocotb.test()
async def comparator_offset(dut):
    fit = fit_of("tt")
    fit.comparator_offset = 0.010
    harness = await start(dut, fit)
    ok = await settle_in_lock(harness, 2 * COLD_START_LIMIT)
    duty, spacing = residuals(fit, harness.codes())
    passed = ok and duty <= OFFSET_DUTY_PCT and spacing <= OFFSET_SPACING_DEG
    record("comparator_offset", passed,
           f"duty error {duty:.2f}% (at most {OFFSET_DUTY_PCT}), spacing error {spacing:.2f} deg "
           f"(at most {OFFSET_SPACING_DEG}), codes {harness.codes()}")


# lockdet handshake: a miss in each of the four reference cycles of a logic cycle is read once

@cocotb.test()
async def lockdet_handshake(dut):
    harness = await start(dut, fit_of("tt"), ctrl=0)
    await settle_in_lock(harness, 25 * US)
    await harness.periods_for(64)
    reads = []
    for slot in range(4):
        injected = []

        def inject(h, slot=slot, injected=injected):
            if not injected and h.slot == slot:
                h.plant.miss = True
                injected.append(h.periods)
        harness.hooks.append(inject)
        before = harness.miss_reads
        await harness.periods_for(64)
        harness.hooks.remove(inject)
        reads.append(harness.miss_reads - before)
    passed = reads == [1, 1, 1, 1] and harness.lock
    record("lockdet_handshake", passed,
           f"reads of one miss put in reference cycle 0, 1, 2, 3 of a logic cycle: {reads}, "
           f"lock {harness.lock}")


# registers

@cocotb.test()
async def registers(dut):
    harness = Harness(dut, fit_of("tt"))
    await harness.reset()
    problems = []
    names = [name for name in REGISTERS if name != "status"]
    before = {name: await harness.read(name) for name in names}
    await harness.write(12, 0xFF)
    if await harness.read(12) != 0:
        problems.append("address 12 reads nonzero")
    after = {name: await harness.read(name) for name in names}
    changed = [name for name in names if before[name] != after[name]]
    if changed:
        problems.append("a write to address 12 changed " + ", ".join(changed))

    await harness.write("band", 0xFF)
    await harness.write("duty_q", 0xE7)
    await harness.write("ctrl", 0xF0 | BAND_OVERRIDE | TRIM_OVERRIDE)
    if harness.output("band") != 31 or await harness.read("band") != 0x1F:
        problems.append("band override not taken as written with bits 7:5 reading 0")
    if harness.output("duty_q") != 7 or await harness.read("duty_q") != 7:
        problems.append("duty_q override not taken as written with bits 7:5 reading 0")
    if await harness.read("ctrl") != BAND_OVERRIDE | TRIM_OVERRIDE:
        problems.append("CTRL bits 7:4 do not read 0")
    record("registers", not problems, "; ".join(problems) if problems else "every register check met")


# standby pin: synchronized, holds the codes

@cocotb.test()
async def standby_holds_codes(dut):
    fit = fit_of("tt")
    harness = await start(dut, fit)
    await settle_in_lock(harness, 2 * COLD_START_LIMIT)
    before = {**harness.codes(), "band": harness.output("band")}
    dut.stby.value = 1
    await harness.periods_for(150)
    after = {**harness.codes(), "band": harness.output("band")}
    dut.stby.value = 0
    record("standby_holds_codes", before == after and harness.lock, f"codes {after}, lock {harness.lock}")


# reset test: no unknown output with por_n low and no clock, nor after release

@cocotb.test()
async def reset_outputs(dut):
    from cocotb.triggers import Timer
    for name in ("por_n", "enable", "stby", "vlow", "vhigh", "ref_lost", "miss", "cmp", "we", "ref_clk",
                 "cnt_clk"):
        getattr(dut, name).value = 0
    dut.addr.value = REGISTERS["status"]
    dut.wdata.value = 0
    await Timer(1000, unit="ns")
    unknown = {name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable}
    harness = Harness(dut, fit_of("tt"))
    harness.now = 1000 * 1000
    harness.plant.t = 1e-6
    dut.por_n.value = 1
    await harness.periods_for(40)
    unknown |= {name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable}
    with open(os.environ["SEIQ_RESULTS"], "a") as handle:
        handle.write(json.dumps({"reset": sorted(unknown)}) + "\n")
