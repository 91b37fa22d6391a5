# ----------------------------------------------------------------------------
# search_bench.py  cocotb testbench of gp_logic around the channel model
# ----------------------------------------------------------------------------
import json
import os

import cocotb
from cocotb.triggers import ClockCycles, Event, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from gourdpulse.enc_search import load_table
from gourdpulse.model import Channel, load_params
from gourdpulse.search import SETTLE_PEAKING_TIMES, STEP_LIMIT, excess_pct, load_peaking, longest_peaking

CLOCK_NS = 100                      # search_top.sv
ADC_LATENCY = 4
AFTER_SETTLED_FRAMES = 16

CASES = json.loads(os.environ.get("SEARCH_CASES", "[]"))
COMPRESSION = int(os.environ["SEARCH_COMPRESSION"])
START_CODE = int(os.environ["SEARCH_START_CODE"])
# the model's parameter set fitted at each leakage of the search
PARAMS = {name: load_params(path) for name, path in json.loads(os.environ["SEARCH_PARAMS"]).items()}
# the schematic's ENC of every code at each leakage, from the enc_search bench
SCHEMATIC_ENCS = load_table()
RECORD = os.environ["SEARCH_RECORD"]
ENCS = {}

# Longest peaking time of each code over the sign-off corners, in this
# bench's cycles, which are the product's shortened by COMPRESSION.
PEAKING_CYCLES = [value / COMPRESSION / (CLOCK_NS * 1e-9) for value in longest_peaking(load_peaking())]


def cycles():
    return get_sim_time("ns") / CLOCK_NS


def level(signal):
    value = signal.value
    return int(value) if value.is_resolvable else None


class Checker:
    """Watches the sequencer's outputs and plays the ADC."""

    def __init__(self, dut, channel, log):
        self.dut = dut
        self.channel = channel
        self.log = log
        self.failures = 0
        self.tests = 0
        self.trace = []
        self.code = START_CODE
        self.code_changed = 0.0
        self.pd_rst_rose = 0.0
        self.frame_code = None
        self.test_frame = False
        self.converting = False
        self.limit = Event()

    def fail(self, text):
        self.failures += 1
        if self.failures <= 20:
            self.log.error("check failed at cycle %d: %s", cycles(), text)

    # ---- code range and settling wait ----
    async def watch_code(self):
        while True:
            await self.dut.code.value_change
            await ReadOnly()
            code = level(self.dut.code)
            if code is None or not 1 <= code <= 63:
                self.fail(f"code {self.dut.code.value} outside 1 to 63")
                continue
            self.code = code
            self.code_changed = cycles()

    # ---- detector reset and release ----
    async def watch_reset(self):
        while True:
            await FallingEdge(self.dut.pd_rst)
            wait = cycles() - self.code_changed
            needed = SETTLE_PEAKING_TIMES * PEAKING_CYCLES[self.code - 1]
            if wait < needed:
                self.fail(f"frame released {wait:.0f} cycles after the change to code {self.code}, "
                          f"under {SETTLE_PEAKING_TIMES} peaking times ({needed:.1f})")
            self.frame_code = self.code
            self.test_frame = False
            await RisingEdge(self.dut.pd_rst)
            self.pd_rst_rose = cycles()

    # ---- test charge ----
    async def watch_test(self):
        while True:
            await self.dut.tp.value_change
            await ReadOnly()
            if level(self.dut.tp) == 1:
                if level(self.dut.pd_rst) != 0:
                    self.fail("tp raised while pd_rst is high")
                self.test_frame = True
                continue
            if level(self.dut.pd_rst) != 1 or self.pd_rst_rose >= cycles():
                self.fail("tp fell while pd_rst was low")
            if self.converting or level(self.dut.adc_start) == 1:
                self.fail("tp fell during a conversion")

    # ---- ADC ----
    # Inputs change half a cycle away from the clock edge, so the logic
    # samples them at the next edge without a race.
    async def convert(self):
        while True:
            await RisingEdge(self.dut.adc_start)
            self.converting = True
            code = level(self.dut.code)
            if code != self.frame_code:
                self.fail(f"code moved from {self.frame_code} to {code} during a frame")
            if level(self.dut.mode) != int(self.test_frame):
                self.fail(f"mode is {self.dut.mode.value} in a {'test' if self.test_frame else 'baseline'} frame")
            reading = self.channel.adc(self.channel.frame(self.frame_code, self.test_frame))
            if self.test_frame:
                self.tests += 1
                self.trace.append(self.frame_code)
                if self.tests > 2 * STEP_LIMIT:
                    self.limit.set()
            await Timer((ADC_LATENCY - 0.5) * CLOCK_NS, unit="ns")
            self.dut.adc_data.value = reading
            self.dut.adc_done.value = 1
            await Timer(CLOCK_NS, unit="ns")
            self.dut.adc_done.value = 0
            self.converting = False


async def reset(dut):
    dut.rst_n.value = 0
    dut.adc_done.value = 0
    dut.adc_data.value = 0
    await ClockCycles(dut.clk, 5)
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)


def least_encs(channel, leakage):
    if leakage not in ENCS:
        ENCS[leakage] = [channel.enc(code) for code in range(1, 64)]
    return ENCS[leakage]


@cocotb.test()
@cocotb.parametrize(case=CASES)
async def search(dut, case):
    await reset(dut)

    channel = Channel(PARAMS[case["leakage_name"]], case["leakage"], rest_shift=case["rest_shift"],
                      seed=case["seed"])
    checker = Checker(dut, channel, dut._log)
    if level(dut.code) != START_CODE:
        checker.fail(f"code {dut.code.value} after reset, not {START_CODE}")
    checker.code_changed = cycles()
    for watch in (checker.watch_code, checker.watch_reset, checker.watch_test, checker.convert):
        cocotb.start_soon(watch())

    # ---- search ----
    await First(RisingEdge(dut.settled), checker.limit.wait())
    steps = checker.tests // 2
    await ReadOnly()
    settled = level(dut.settled) == 1
    code = level(dut.code)

    # ---- code held after settling ----
    if settled:
        tests = checker.tests
        for _ in range(AFTER_SETTLED_FRAMES):
            await RisingEdge(dut.adc_done)
        if checker.code != code or checker.tests != tests or level(dut.settled) != 1:
            checker.fail("code, test frames or settled moved after settling")

    excess = excess_pct(least_encs(channel, case["leakage"]), code)
    schematic = excess_pct(SCHEMATIC_ENCS[case["leakage_name"]], code)
    record = dict(case, steps=steps, settled=settled, code=code, excess_pct=excess, schematic_excess_pct=schematic,
                  failures=checker.failures, trace=checker.trace)
    with open(RECORD, "a") as handle:
        handle.write(json.dumps(record) + "\n")
    dut._log.info("%s: start %d, code %d after %d steps, settled %s, excess %.2f%% (schematic %.2f%%), "
                  "%d failed checks", case["name"], case["start"], code, steps, settled, excess, schematic,
                  checker.failures)

    # A seed that does not settle fails rows search_steps and search_bench
    # through its record, and the bench carries on, so that a planted fault
    # in the search is judged on the printed figures and not on a void run.
    assert checker.failures == 0, f"{checker.failures} failed checks"
