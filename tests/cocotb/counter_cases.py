import random

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, First, RisingEdge, FallingEdge, Timer, ValueChange

VDD = 3.3
VDDL = 1.2
IBIAS = 10e-6
MID = VDD / 2

# The transistors stop following a +-100 mV square wave between 250 and 300 MHz at tt, so the
# loops swing +-0.5 V, at which they still followed 27 of 30 periods at 375 MHz.
SWING = 0.5
WINDOW = 32
FULL = 4095

# The window lasts exactly 32 CLK periods, and OUT edges land anywhere within it, so the
# RTL count is the floor or the ceiling of 32 CLK periods times the loop frequency. A
# metastable synchroniser in silicon can add one count at either end; RTL does not model it.
TOLERANCE = 1


class Bench:

    def __init__(self, dut, clk_mhz=40.0):
        self.dut = dut
        self.clk_ps = round(1e6 / clk_mhz)
        self.loop = None
        self.loop_ps = 0
        self.failures = []

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
            self.dut._log.error(message)
        return condition

    def read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.check(False, f"{name} unknown ({value})")
            return None
        return int(value)

    def finish(self):
        self.stop_loop()
        assert not self.failures, "; ".join(self.failures)

    # SUPPLIES, RESET AND ENABLE
    async def start(self):
        dut = self.dut
        dut.vdd.value = VDD
        dut.vddl.value = VDDL
        dut.vss.value = 0.0
        dut.ibias.value = IBIAS
        dut.inn.value = MID
        dut.inp.value = MID - SWING
        dut.en.value = 0
        dut.tm.value = 0
        dut.meas.value = 0
        dut.rst_n.value = 0
        Clock(dut.clk, self.clk_ps, unit="ps").start()

        await ClockCycles(dut.clk, 4)
        dut.rst_n.value = 1
        dut.en.value = 1

        # twice the specification's enable time
        await Timer(2, unit="us")

    # INPUT SQUARE WAVE
    def run_loop(self, freq_mhz, swing=SWING):
        self.stop_loop()
        self.loop_ps = 1e6 / freq_mhz
        self.loop = cocotb.start_soon(self.square(self.loop_ps, swing))

    def stop_loop(self):
        if self.loop is not None:
            self.loop.cancel()
            self.loop = None

    async def square(self, period_ps, swing):
        # Edges are placed on absolute times, so rounding to the picosecond never accumulates.
        start = round(get_sim_time("ps")) + random.randrange(1, round(period_ps))
        edge = 0
        while True:
            target = start + round(edge * period_ps / 2)
            now = round(get_sim_time("ps"))
            if target > now:
                await Timer(target - now, unit="ps")
            self.dut.inp.value = MID + swing if edge % 2 == 0 else MID - swing
            edge += 1

    # ONE WINDOW
    async def pulse_meas(self):
        self.dut.meas.value = 1
        await ClockCycles(self.dut.clk, 4)
        self.dut.meas.value = 0

    async def wait_done(self, label):
        timeout_ps = (WINDOW + 40) * self.clk_ps + 3 * self.loop_ps
        fired = await First(RisingEdge(self.dut.done), Timer(round(timeout_ps), unit="ps"))
        return self.check(isinstance(fired, RisingEdge), f"{label}: DONE never rose")

    async def hold_after_done(self, label, count, ovf):
        # A slow loop may still clock the counter after DONE, so watch for three of its periods.
        hold_ps = round(20 * self.clk_ps + 3 * self.loop_ps)
        dut = self.dut
        timer = Timer(hold_ps, unit="ps")
        fired = await First(ValueChange(dut.count), ValueChange(dut.ovf), FallingEdge(dut.done), timer)
        if fired is not timer:
            self.check(False, f"{label}: COUNT, OVF or DONE changed after DONE rose "
                              f"(COUNT {count} -> {dut.count.value}, OVF {ovf} -> {dut.ovf.value}, "
                              f"DONE {dut.done.value})")

    async def measure(self, label):
        await self.pulse_meas()
        self.check(self.read("done") == 0, f"{label}: DONE still high after MEAS")
        if not await self.wait_done(label):
            return None, None
        count = self.read("count")
        ovf = self.read("ovf")
        await self.hold_after_done(label, count, ovf)
        return count, ovf

    def expect_count(self, label, count, freq_mhz):
        expected = WINDOW * self.clk_ps * 1e-6 * freq_mhz
        self.dut._log.info(f"{label}: COUNT {count}, expected {expected:.2f}")
        if count is None:
            return
        self.check(abs(count - expected) <= TOLERANCE,
                   f"{label}: COUNT {count}, expected {expected:.2f} within {TOLERANCE}")

    async def loop_window(self, label, freq_mhz):
        self.run_loop(freq_mhz)
        await Timer(200, unit="ns")
        count, ovf = await self.measure(label)
        self.expect_count(label, count, freq_mhz)
        self.check(ovf == 0, f"{label}: OVF {ovf}")


# LOOP RATES AT 40 MHZ
@cocotb.test()
@cocotb.parametrize(freq_mhz=[60.0, 97.3, 150.0, 233.6, 300.0, 375.0])
async def loop_count(dut, freq_mhz):
    bench = Bench(dut)
    await bench.start()
    await bench.loop_window(f"{freq_mhz} MHz loop", freq_mhz)
    bench.finish()


@cocotb.test()
async def slow_clock(dut):
    bench = Bench(dut, clk_mhz=5.0)
    await bench.start()
    await bench.loop_window("375 MHz loop, 5 MHz CLK", 375.0)
    bench.finish()


@cocotb.test()
async def saturation(dut):
    bench = Bench(dut, clk_mhz=2.5)
    await bench.start()
    bench.run_loop(375.0)
    await Timer(200, unit="ns")
    count, ovf = await bench.measure("375 MHz loop, 2.5 MHz CLK")
    bench.check(count == FULL, f"COUNT {count}, expected {FULL} held")
    bench.check(ovf == 1, f"OVF {ovf}, expected 1")
    bench.finish()


# SEQUENCES
@cocotb.test()
async def two_windows(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.loop_window("first window, 100 MHz", 100.0)
    await bench.loop_window("second window, 300 MHz", 300.0)
    bench.finish()


@cocotb.test()
async def meas_within_window(dut):
    bench = Bench(dut)
    await bench.start()
    bench.run_loop(200.0)
    await Timer(200, unit="ns")

    await bench.pulse_meas()
    await ClockCycles(dut.clk, 12)
    restart = get_sim_time("ps")
    await bench.pulse_meas()
    if await bench.wait_done("second MEAS"):
        elapsed = (get_sim_time("ps") - restart) / bench.clk_ps
        bench.check(elapsed >= WINDOW, f"DONE {elapsed:.1f} CLK cycles after the second MEAS")
        count = bench.read("count")
        bench.expect_count("second MEAS", count, 200.0)
        await bench.hold_after_done("second MEAS", count, bench.read("ovf"))
    bench.finish()


@cocotb.test()
async def reset_within_window(dut):
    bench = Bench(dut)
    await bench.start()
    bench.run_loop(200.0)
    await Timer(200, unit="ns")

    await bench.pulse_meas()
    await ClockCycles(dut.clk, 12)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    bench.check(bench.read("count") == 0, "COUNT not cleared by RST_N")
    bench.check(bench.read("ovf") == 0, "OVF not cleared by RST_N")
    bench.check(bench.read("done") == 0, "DONE not cleared by RST_N")
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1

    await ClockCycles(dut.clk, WINDOW + 20)
    bench.check(bench.read("count") == 0, "COUNT moved after RST_N with no MEAS")
    bench.check(bench.read("done") == 0, "DONE rose after RST_N with no MEAS")
    await bench.loop_window("window after RST_N", 200.0)
    bench.finish()


@cocotb.test()
async def dead_loop(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.loop_window("live loop before, 300 MHz", 300.0)

    dut.en.value = 0
    await Timer(100, unit="ns")
    bench.check(bench.read("out") == 0, "OUT not low with EN low")
    count, ovf = await bench.measure("EN low")
    bench.check(count == 0, f"EN low: COUNT {count}, expected 0")
    bench.check(ovf == 0, f"EN low: OVF {ovf}")
    bench.finish()


# A loop that stops after returning the flag leaves a count that a restart would still move.
@cocotb.test()
async def stalled_loop(dut):
    bench = Bench(dut)
    await bench.start()
    bench.run_loop(200.0)
    await Timer(200, unit="ns")

    await bench.pulse_meas()
    await ClockCycles(dut.clk, 12)
    dut.en.value = 0
    await ClockCycles(dut.clk, WINDOW + 40)
    bench.check(bench.read("done") == 0, "DONE rose over a loop that stopped inside the window")

    dut.en.value = 1
    await Timer(2, unit="us")
    await bench.loop_window("window after the loop restarted", 200.0)
    bench.finish()


# Below CLK/2 the returned flag can fall later than the four-cycle timeout.
@cocotb.test()
@cocotb.parametrize(freq_mhz=[15.0, 7.0, 3.0, 1.1])
async def slow_loop(dut, freq_mhz):
    bench = Bench(dut)
    await bench.start()
    await bench.loop_window(f"{freq_mhz} MHz loop", freq_mhz)
    await bench.loop_window(f"{freq_mhz} MHz loop, second window", freq_mhz)
    bench.finish()


# TEST MODE
# COUNT read by the transistors' testmode bench at tt, 40 MHz CLK: signoff sim at commit f0506e0, extracted core.
TRANSISTOR_COUNT = 129

# The specification holds the model's delay to within 15 % of the transistors'. COUNT goes as
# the inverse of the loop's half-period, so the same agreement allows 129 / 1.15 to 129 / 0.85.
AGREEMENT = 0.15


@cocotb.test()
async def test_mode(dut):
    bench = Bench(dut)
    await bench.start()
    dut.inn.value = MID
    dut.inp.value = MID
    dut.tm.value = 1
    await Timer(500, unit="ns")
    count, ovf = await bench.measure("test mode")
    low, high = TRANSISTOR_COUNT / (1 + AGREEMENT), TRANSISTOR_COUNT / (1 - AGREEMENT)
    dut._log.info(f"test mode: COUNT {count}, transistors {TRANSISTOR_COUNT}, "
                  f"allowed {low:.1f} to {high:.1f}")
    if count is not None:
        bench.check(low <= count <= high,
                    f"test mode: COUNT {count}, transistors {TRANSISTOR_COUNT}, allowed {low:.1f} to {high:.1f}")
    bench.check(ovf == 0, f"test mode: OVF {ovf}")
    bench.finish()
