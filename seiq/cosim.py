"""The logic in Icarus around the loop plant, through cocotb."""
import itertools
import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from .model import DELAYED, PHASES, Fit, Plant

ROOT = Path(__file__).resolve().parents[1]
TOP = "seiq_logic"
CODES = tuple(f"duty_{p}" for p in PHASES) + tuple(f"delay_{p}" for p in DELAYED)
PINS = ("band", "osc_en", "cp_en", "pre", "div_rst_n", "bias_fast", "qed_en", "mode", "chop", "clr",
        "cmp_clk") + CODES
OUTPUTS = PINS + ("lock", "band_err", "cal_err", "rdata")
INPUTS = ("ref_clk", "por_n", "enable", "stby", "cnt_clk", "vlow", "vhigh", "ref_lost", "miss", "cmp",
          "addr", "wdata", "we")
STATES = ("off", "bias", "ring", "search", "close", "acquire", "cal", "locked", "hold", "error", "restart")
REGISTERS = {"ctrl": 0, "status": 1, "band": 2, "duty_i": 3, "duty_ib": 4, "duty_q": 5, "duty_qb": 6,
             "delay_q": 7, "delay_ib": 8, "delay_qb": 9}
CAL_EN, BAND_OVERRIDE, TRIM_OVERRIDE, STBY_REQUEST = 1, 2, 4, 8
# state of seiq_cal in which a comparator clock is a decision of a search
CAL_DECIDE = 2

# refdet raises ref_lost this long after the last ref edge
REF_LOST_DELAY = 100e-9
# lockdet sets a period's miss this long after its reference edge (3.9 ns at ss_hot, make lockdet-clear)
MISS_SET_DELAY = 4e-9
# lock with the ring's mean frequency over one reference period within this of N f_ref
LOCK_PPM = 100


def ps(seconds):
    return int(round(seconds * 1e12))


class Harness:
    """One Plant and the logic under test, stepped one reference period at a time."""

    def __init__(self, dut, fit, seed=1, balanced_starts=0):
        self.dut = dut
        self.fit = fit
        self.plant = Plant(fit, seed)
        self.now = 0
        self.queue = []
        self.pins = {}
        self.cycle = None
        self.periods = 0
        self.reference = True
        self.trace = []
        self.decisions = []
        self.hooks = []
        self.miss_reads = 0
        self.logic_clock = 0
        self.slot = 0
        self.chop = None
        # the ring stays at a balanced point, with no edges, on this many rises of osc_en
        self.balanced_starts = balanced_starts
        self.ring_starts = 0

    # time

    async def _until(self, when):
        if when > self.now:
            await Timer(when - self.now, unit="ps")
            self.now = when

    async def _drain(self, end):
        """Apply queued pin changes up to (not including) end, in time order."""
        self.queue.sort(key=lambda event: event[0])
        while self.queue and self.queue[0][0] < end:
            when, name, value = self.queue.pop(0)
            await self._until(when)
            getattr(self.dut, name).value = value

    def _schedule(self, when, name, value):
        self.queue.append((when, name, value))

    def _count_clock(self, start, cycle):
        """cnt_clk edges of one period; each falls half a count period after it rises."""
        half = 0.5 * self.fit.count_divide / cycle.freq if cycle.freq > 0 else 0.5e-9
        half = min(half, 0.5 / self.plant.f_ref)
        for edge in cycle.count_edges:
            self._schedule(ps(start + edge), "cnt_clk", 1)
            self._schedule(ps(start + edge + half), "cnt_clk", 0)

    # pins

    def apply(self, pins, before):
        self.plant.apply(pins)
        if pins["osc_en"] and not before.get("osc_en"):
            self.ring_starts += 1
            if self.ring_starts <= self.balanced_starts:
                self.plant.ring_on_at = None

    def read_pins(self):
        return {name: int(getattr(self.dut, name).value) for name in PINS}

    def output(self, name):
        return int(getattr(self.dut, name).value)

    @property
    def state(self):
        return STATES[int(self.dut.state.value)]

    @property
    def lock(self):
        return int(self.dut.lock.value)

    # one reference period

    async def period(self):
        start = self.plant.t
        period = 1 / self.plant.f_ref
        edge = ps(start)
        await self._drain(edge)
        await self._until(edge)
        self.dut.ref_clk.value = 1
        if not self.reference:
            self.reference = True
            self._schedule(edge + 1000, "ref_lost", 0)

        # the logic's outputs just after the edge, then the analog blocks' answers
        await self._until(edge + 200)
        before = self.pins
        self.pins = self.read_pins()
        self.apply(self.pins, before)
        # sacmp takes chop just after cmp_clk falls, and holds no known chop before its first clock
        if before.get("cmp_clk") and not self.pins["cmp_clk"]:
            self.chop = self.pins["chop"]
        if self.pins["cmp_clk"] and not before.get("cmp_clk"):
            chop = self.chop if self.chop is not None else int(self.plant.rng.integers(2))
            self.plant.pins["chop"] = chop
            decision = self.plant.comparator()
            self.plant.pins["chop"] = self.pins["chop"]
            self.decisions.append({**{name: self.pins[name] for name in ("mode",) + CODES}, "chop": chop,
                                   "decision": decision, "time": start,
                                   "counted": int(self.dut.cal.state.value) == CAL_DECIDE})
            self._schedule(edge + 1000, "cmp", decision)
        self._schedule(edge + 1000, "miss", int(self.plant.miss))

        # position in the logic cycle, and logic edges that take a miss
        clock = self.output("clk")
        self.slot = 0 if clock and not self.logic_clock else self.slot + 1
        if self.slot == 0 and int(self.dut.miss_s.value):
            self.miss_reads += 1
        self.logic_clock = clock

        for hook in self.hooks:
            hook(self)

        cycle = self.plant.ref_cycle()
        self._schedule(edge + ps(period / 2), "ref_clk", 0)
        self._count_clock(start, cycle)
        self._schedule(edge + ps(MISS_SET_DELAY), "miss", int(cycle.miss))
        late = edge + ps(period) - 300
        self._schedule(late, "vlow", int(cycle.vlow))
        self._schedule(late, "vhigh", int(cycle.vhigh))

        self.cycle = cycle
        self.periods += 1
        state = self.state
        if not self.trace or self.trace[-1][1] != state:
            self.trace.append((start, state))
        return cycle

    async def periods_for(self, count):
        for _ in range(count):
            await self.period()

    async def run_until(self, done, limit):
        """Reference periods until done(self) holds; False if limit (s) passes first."""
        end = self.plant.t + limit
        while self.plant.t < end:
            await self.period()
            if done(self):
                return True
        return False

    async def stop_reference(self, duration):
        """Reference stopped for duration: refdet raises ref_lost, the logic's clock stops."""
        self.reference = False
        await self._idle(REF_LOST_DELAY)
        await self._drain(ps(self.plant.t))
        await self._until(ps(self.plant.t))
        self.dut.ref_lost.value = 1
        await self._until(self.now + 200)
        before = self.pins
        self.pins = self.read_pins()
        self.apply(self.pins, before)
        await self._idle(duration - REF_LOST_DELAY)

    async def _idle(self, duration):
        period = 1 / self.plant.f_ref
        end = self.plant.t + duration
        while self.plant.t < end - 1e-15:
            start = self.plant.t
            await self._drain(ps(start))
            cycle = self.plant.idle(min(period, end - start))
            self._count_clock(start, cycle)

    # reset and registers

    async def reset(self):
        for name in INPUTS:
            getattr(self.dut, name).value = 0
        self.dut.addr.value = REGISTERS["status"]
        await self._until(1000)
        await self.periods_for(4)
        self.dut.por_n.value = 1
        await self.periods_for(4)

    async def write(self, register, value):
        self.dut.addr.value = REGISTERS.get(register, register)
        self.dut.wdata.value = value
        await self.periods_for(4)
        self.dut.we.value = 1
        await self.periods_for(16)
        self.dut.we.value = 0
        await self.periods_for(16)
        self.dut.addr.value = REGISTERS["status"]

    async def read(self, register):
        self.dut.addr.value = REGISTERS.get(register, register)
        await self.periods_for(1)
        value = self.output("rdata")
        self.dut.addr.value = REGISTERS["status"]
        return value

    def codes(self):
        return {name: self.output(name) for name in CODES}


def locked_in_frequency(harness):
    """Lock flag up and the ring's mean frequency over the last period within LOCK_PPM of N f_ref."""
    if not harness.lock or harness.cycle is None:
        return False
    target = harness.fit.n * harness.plant.f_ref
    return abs(harness.cycle.mean_freq - target) <= LOCK_PPM * 1e-6 * target


def residuals(fit, codes):
    """Largest duty error from 50% (%) and largest deviation from 90 deg of the four rising-edge
    intervals I-Q-Ib-Qb-I (deg), from the fit's trim tables at the given codes."""
    period = sum(fit.interval_uncal)
    duty = {p: fit.duty_code[k][codes[f"duty_{p}"]] for k, p in enumerate(PHASES)}
    rise = dict(zip(("i", "q", "ib", "qb"), [0.0, *itertools.accumulate(fit.interval_uncal[:3])]))
    for k, p in enumerate(DELAYED):
        rise[p] += fit.delay_code[k][codes[f"delay_{p}"]] - fit.delay_code[k][16]
    # a duty code widens the pulse about its centre, as in the plant
    for k, p in enumerate(PHASES):
        rise[p] -= (duty[p] - fit.duty_code[k][16]) / 100 * period / 2
    edges = [rise["i"], rise["q"], rise["ib"], rise["qb"], rise["i"] + period]
    intervals = [360 * (b - a) / period for a, b in zip(edges, edges[1:])]
    return max(abs(d - 50) for d in duty.values()), max(abs(d - 90) for d in intervals)


def best_band(fit, f_ref=None):
    """Band whose frequency at vmid is nearest N f_ref."""
    from .model import Ring
    ring = Ring(fit)
    target = fit.n * (f_ref or fit.f_ref)
    return min(range(32), key=lambda band: abs(ring.frequency(band, fit.vmid) - target))


def drift_room(fit, band, f_vco):
    """Fraction by which the band table can drift away from f_vco before the band meets f_vco at vlow
    or vhigh, read from the table's straight pieces. A band above f_vco at vmid sits below vmid, so
    the table's rise takes it to vlow, and a band below f_vco goes to vhigh as the table falls."""
    from .model import Ring
    ring = Ring(fit)
    if ring.frequency(band, fit.vmid) > f_vco:
        return f_vco / ring.frequency(band, fit.vlow) - 1
    return 1 - f_vco / ring.frequency(band, fit.vhigh)


# jobs run inside the simulator for run_cold_start and run_calibration

def _job():
    with open(os.environ["SEIQ_JOB"]) as handle:
        return json.load(handle)


def _finish(job, result):
    Path(job["result"]).write_text(json.dumps(result))


@cocotb.test()
async def cold_start_job(dut):
    job = _job()
    harness = Harness(dut, Fit.load(job["fit"]), job["seed"])
    await harness.reset()
    dut.enable.value = 1
    start = harness.plant.t
    ok = await harness.run_until(locked_in_frequency, job["limit"])
    _finish(job, {"time": harness.plant.t - start if ok else None,
                  "trace": [(t - start, state) for t, state in harness.trace if t >= start],
                  "band": harness.output("band"), "codes": harness.codes(),
                  "band_err": harness.output("band_err"), "cal_err": harness.output("cal_err")})


@cocotb.test()
async def calibration_job(dut):
    job = _job()
    fit = Fit.load(job["fit"])
    harness = Harness(dut, fit, job["seed"])
    await harness.reset()
    # the band is written so that the run spends its time on the calibration
    await harness.write("band", best_band(fit))
    await harness.write("ctrl", CAL_EN | BAND_OVERRIDE)
    dut.enable.value = 1
    ok = await harness.run_until(lambda h: h.lock or h.output("band_err"), job["limit"])
    _finish(job, {"finished": bool(ok and harness.lock), "codes": harness.codes(),
                  "decisions": harness.decisions, "cal_err": harness.output("cal_err")})


# the simulator, built once a process

@dataclass
class ColdStart:
    time: float
    trace: list = field(default_factory=list)
    band: int = 0
    codes: dict = field(default_factory=dict)
    band_err: int = 0
    cal_err: int = 0


@dataclass
class Calibration:
    codes: dict
    decisions: list
    cal_err: int
    finished: bool


_built = {}


def folder():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    path = base / "cosim" / str(os.getpid())
    path.mkdir(parents=True, exist_ok=True)
    return path


def runner(build_dir):
    from cocotb_tools.runner import get_runner
    simulator = get_runner("icarus")
    key = str(build_dir)
    if key not in _built:
        simulator.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel=TOP,
                        build_dir=build_dir, build_args=["-g2012"], timescale=("1ps", "1ps"),
                        always=True, log_file=Path(build_dir) / "build.log")
        _built[key] = simulator
    return _built[key]


def simulate(module, testcase, job, work, paths=(), env=None):
    """Run one cocotb test module (or one of its tests) in Icarus; the log goes to work/<testcase>.log."""
    work = Path(work)
    build_dir = work / "sim_build"
    simulator = runner(build_dir)
    name = testcase if isinstance(testcase, str) else "cases" if testcase else "all"
    env = {"SEIQ_JOB": str(work / f"{name}.job.json"), **(env or {})}
    Path(env["SEIQ_JOB"]).write_text(json.dumps(job))
    # the runner hands its own sys.path to the simulator's Python
    for path in (str(ROOT),) + tuple(str(p) for p in paths):
        if path not in sys.path:
            sys.path.insert(0, path)
    simulator.test(test_module=module, hdl_toplevel=TOP, testcase=testcase, build_dir=build_dir,
                   test_dir=work, extra_env=env, seed=1, log_file=work / f"{name}.log",
                   results_xml=str(work / f"{name}.xml"))


def _fit_file(fit, work):
    path = Path(work) / f"fit_{fit.corner}.toml"
    fit.dump(path, "fit passed to the logic co-simulation")
    return path


def _run_job(testcase, fit, seed, limit):
    work = folder()
    result = work / f"{testcase}.result.json"
    result.unlink(missing_ok=True)
    job = {"fit": str(_fit_file(fit, work)), "seed": seed, "limit": limit, "result": str(result)}
    simulate("seiq.cosim", testcase, job, work)
    if not result.exists():
        raise RuntimeError(f"{testcase} wrote no result; see {work / (testcase + '.log')}")
    return json.loads(result.read_text())


def run_cold_start(fit, seed=1, limit=60e-6):
    """Enable to lock flag with the ring within 100 ppm, in s (nan if not within limit), and the states."""
    result = _run_job("cold_start_job", fit, seed, limit)
    time = math.nan if result["time"] is None else result["time"]
    return ColdStart(time, [tuple(row) for row in result["trace"]], result["band"], result["codes"],
                     result["band_err"], result["cal_err"])


def run_calibration(fit, seed=1, limit=40e-6):
    """Offset measurement and the seven trim searches from mid-code against the fit's trim tables."""
    result = _run_job("calibration_job", fit, seed, limit)
    return Calibration(result["codes"], result["decisions"], result["cal_err"], result["finished"])
