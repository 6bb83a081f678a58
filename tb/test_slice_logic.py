"""slice_logic in Icarus with its loops closed around the model of the corner's blocks."""

import os
import pickle
import sys
from collections import deque
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.types import LogicArray
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from channel import LANES, SAMPLERS, Faults, Lanes  # noqa: E402
from model import slice as slice_model  # noqa: E402
from model.eye import UNIT  # noqa: E402
from model.decision import offsets as drawn_offsets  # noqa: E402
from reference import bit_code, expected, search_setting  # noqa: E402

# CLOCKS, ps
CYCLE = round(2 * UNIT / 1e-12)  # forwarded clock
WORD = 4 * CYCLE  # ck200 and the TX word clock
REFERENCE = 10010  # clk_ref, 0.1 % slow against ck200
REFERENCE_START = 3300
RX_LAG = 15000  # TX word edge to the RX edge of the same bits, past the channel's reach
DESER_DELAY = 220  # rx_deser's outputs after the ck200 edge
SETTLE = 16000  # clock path after a sideband write at slow: first edge at tap 8, then the coupling

# LOGIC
STATES = {"RESET": 0, "OFFSET": 1, "DESKEW": 2, "ALIGN": 3, "VERIFY": 4, "DONE": 5, "FAIL": 6}
REASONS = {"NONE": 0, "OFFSET_RANGE": 1, "SKEW_RANGE": 2, "ALIGN": 3, "VERIFY": 4, "MODE_TIMEOUT": 5,
           "CLOCK_LOST": 6, "STATE_TIMEOUT": 7}
PATTERN_DATA, PATTERN_CLOCK = 0, 2
MODE_TIMEOUT_CYCLES = 4096
CLOCK_LOST_CYCLES = 16
SETTLE_CYCLES = 32
TRAINING_LIMIT = 400_000_000  # ps of simulated time for a whole training
MISSION_WORDS = 32

# REGISTERS
CTRL, STATUS, SETTING, BIT_OK, SKEW_RANGE, OFFSET_RANGE, LINK_FAIL = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
LANE_CODES, LANE_FLIPS, LANE_ERRORS = 0x40, 0x80, 0xC0

# SEEDS
SKEW_SEED = 16
OFFSET_SEED = 7
NOISE_SEED = 1600
SIDEBAND_SEED = 25


def field(value, low, width):
    return (value >> low) & ((1 << width) - 1)


def now():
    return int(get_sim_time("ps"))


def resolved(handle):
    """A port's value as a whole number, None while any bit is X or Z."""
    value = handle.value
    if not value.is_resolvable:
        return None
    return value.to_unsigned() if isinstance(value, LogicArray) else int(value)


class Bench:
    """The slice around the logic: both dies' clocks, the sideband that writes the TX modes, and the
    sixteen lanes of the model. Every code the logic drives is watched for steps (finding C2) and
    every counted word for the settling time after a mode change (finding M4)."""

    def __init__(self, dut, lanes, divider_phase=0, sideband="prompt"):
        self.dut = dut
        self.lanes = lanes
        self.divider_phase = divider_phase
        self.sideband_kind = sideband
        self.sideband_rng = np.random.default_rng(SIDEBAND_SEED)
        self.origin = None
        self.clock_on = False
        self.clock_stopped = False  # forced by a case
        self.park = False
        self.setting = (0, 0)
        self.written = -SETTLE
        self.writes = []
        self.unsettled = deque(maxlen=4)  # edge times of words drawn before the clock path settled
        self.steps = []  # code steps that break the walking rule
        self.early = []  # counted words from before the settling time
        self.counted_after_write = []
        self.sent = [[] for _ in range(LANES)]
        self.received = [[] for _ in range(LANES)]
        self.feeding = False
        self.traced = []  # lanes whose codes and decisions are kept at every word clock
        self.trace = []

    # START

    async def start(self):
        dut = self.dut
        for name in ("tx_word", "tx_pattern", "tx_data_en", "tx_vreg_en", "rx_r", "mode_ready", "reg_en", "reg_we",
                     "reg_addr", "reg_wdata"):
            getattr(dut, name).value = 0
        dut.tx_pattern.value = 4
        dut.ck200.value = 0
        dut.rst_n.value = 0
        dut.rst_tx_n.value = 0
        Clock(dut.ck200_tx, WORD, unit="ps").start()
        await Timer(REFERENCE_START, unit="ps")
        Clock(dut.clk_ref, REFERENCE, unit="ps").start()
        await RisingEdge(dut.ck200_tx)
        self.origin = now()
        for coroutine in (self.tx_words(), self.rx_clock(), self.sideband()):
            cocotb.start_soon(coroutine)
        for _ in range(4):
            await RisingEdge(dut.clk_ref)
        dut.rst_tx_n.value = 1
        dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(dut.clk_ref)
        cocotb.start_soon(self.code_watch())

    # TX DIE

    async def tx_words(self):
        dut = self.dut
        rng = np.random.default_rng(NOISE_SEED + 1)
        while True:
            await RisingEdge(dut.ck200_tx)
            index = round((now() - self.origin) / WORD)
            await ReadOnly()
            data, enabled = resolved(dut.tx_d), resolved(dut.tx_drv_en)
            take = resolved(dut.tx_word_take)
            if data is None or enabled is None:
                words, lines = [0] * LANES, [0] * LANES
            else:
                words = [field(data, 8 * lane, 8) for lane in range(LANES)]
                lines = [field(enabled, lane, 1) for lane in range(LANES)]
            self.lanes.send(index, words, lines)
            if self.feeding and take:
                await Timer(1, unit="ps")
                word = [int(value) for value in rng.integers(0, 1 << 16, LANES)]
                dut.tx_word.value = sum(value << (16 * lane) for lane, value in enumerate(word))
                for lane in range(LANES):
                    self.sent[lane].append(word[lane])

    # RX DIE

    def codes(self):
        dut = self.dut
        dsk, even, odd = resolved(dut.dsk_code), resolved(dut.trim_even), resolved(dut.trim_odd)
        if None in (dsk, even, odd):
            raise AssertionError("a deskew or trim code is unknown while the forwarded clock runs")
        return ([field(dsk, 5 * lane, 5) for lane in range(LANES)],
                [[field(even, 6 * lane, 6), field(odd, 6 * lane, 6)] for lane in range(LANES)])

    async def rx_clock(self):
        """ck200 from rx_clkdiv: four forwarded clock cycles a period, at one of four phases. It stops
        with the clock lanes and stretches by a cycle at each park; rx_r moves after each edge."""
        dut = self.dut
        edge = self.origin + RX_LAG + CYCLE // 2 + self.divider_phase * CYCLE
        while True:
            await Timer(edge - now(), unit="ps")
            if not self.clock_on or self.clock_stopped:
                edge += WORD
                continue
            if self.park:
                self.park = False
                edge += CYCLE
                continue
            dut.ck200.value = 1
            last_cycle = (edge - self.origin - RX_LAG) // CYCLE
            codes, trims = self.codes()
            self.lanes.applied(self.setting, codes, trims)
            settled = edge >= self.written + SETTLE
            if not settled:
                self.unsettled.append(edge)
            words = self.lanes.word(last_cycle, settled)
            if self.traced:
                self.trace.append(self.trace_point(edge, codes, words))
            await Timer(DESER_DELAY, unit="ps")
            dut.rx_r.value = sum(word << (8 * lane) for lane, word in enumerate(words))
            await Timer(WORD // 2 - DESER_DELAY, unit="ps")
            dut.ck200.value = 0
            await ReadOnly()
            if resolved(dut.meas_active) == 1:
                self.counted(edge)
            if resolved(dut.rx_word_valid) == 1:
                words = resolved(dut.rx_word)
                if words is not None:
                    for lane in range(LANES):
                        self.received[lane].append(field(words, 16 * lane, 16))
            edge += WORD

    def trace_point(self, edge, codes, words):
        """Time (ns), setting, TX pattern, and for each traced lane its code and the ones of its
        even and odd sampler in the word."""
        lanes = [[codes[lane], bin(words[lane] & 0x55).count("1"), bin(words[lane] & 0xAA).count("1")] for lane in self.traced]
        return [round((edge - self.origin) / 1000, 3), list(self.setting), resolved(self.dut.tx_pattern), lanes]

    def counted(self, edge):
        """A counted word may come from this edge or the one before."""
        if any(edge - WORD <= moment <= edge for moment in self.unsettled):
            self.early.append(edge)
        if self.writes and (not self.counted_after_write or self.counted_after_write[-1][0] != self.writes[-1]):
            self.counted_after_write.append((self.writes[-1], edge - self.writes[-1]))

    # SIDEBAND

    async def sideband(self):
        """Writes the mode that train_seq asks for into the TX die, then answers mode ready."""
        dut = self.dut
        while True:
            if resolved(dut.mode_req) != 1:
                await RisingEdge(dut.mode_req)
            if self.sideband_kind == "silent":
                return
            delay = int(self.sideband_rng.integers(0, 1000)) if self.sideband_kind == "late" else 3
            await Timer(delay * REFERENCE + 1, unit="ps")
            self.write_tx()
            if self.sideband_kind != "immediate":
                await Timer(20000, unit="ps")
            dut.mode_ready.value = 1
            if resolved(dut.mode_req) != 0:
                await FallingEdge(dut.mode_req)
            await Timer(3 * REFERENCE, unit="ps")
            dut.mode_ready.value = 0

    def write_tx(self):
        dut = self.dut
        dut.tx_pattern.value = resolved(dut.mode_pattern)
        dut.tx_data_en.value = resolved(dut.mode_data_en)
        dut.tx_vreg_en.value = resolved(dut.mode_vreg_en)
        setting = (resolved(dut.mode_qsel), resolved(dut.mode_cd))
        if setting != self.setting:
            self.park = self.clock_on
            self.setting = setting
        self.clock_on = resolved(dut.mode_clk_en) == 1
        self.written = now()
        self.writes.append(self.written)

    # WATCHES

    async def code_watch(self):
        """Every deskew and trim code moves by one step at a time, at most once a word clock."""
        dut = self.dut
        await ReadOnly()
        last, last_trims = self.codes()
        moved = {}
        while True:
            await First(ValueChange(dut.dsk_code), ValueChange(dut.trim_even), ValueChange(dut.trim_odd))
            await ReadOnly()
            moment = now()
            codes, trims = self.codes()
            changes = [(f"deskew {lane}", last[lane], codes[lane]) for lane in range(LANES)]
            changes += [(f"trim {lane}.{sampler}", last_trims[lane][sampler], trims[lane][sampler])
                        for lane in range(LANES) for sampler in range(SAMPLERS)]
            for name, old, new in changes:
                if old == new:
                    continue
                if abs(new - old) != 1 or moment - moved.get(name, -WORD) < WORD:
                    self.steps.append((moment, name, old, new))
                moved[name] = moment
            last, last_trims = codes, trims

    # REGISTERS

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.clk_ref)
        dut.reg_en.value, dut.reg_we.value, dut.reg_addr.value, dut.reg_wdata.value = 1, 1, address, data
        await RisingEdge(dut.clk_ref)
        dut.reg_en.value, dut.reg_we.value = 0, 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk_ref)
        dut.reg_en.value, dut.reg_we.value, dut.reg_addr.value = 1, 0, address
        await RisingEdge(dut.clk_ref)
        dut.reg_en.value = 0
        await ReadOnly()
        value = resolved(dut.reg_rdata)
        if value is None:
            raise AssertionError(f"register {address:#04x} reads unknown")
        await RisingEdge(dut.clk_ref)
        return value

    # TRAINING

    async def train(self, limit=TRAINING_LIMIT):
        await self.write(CTRL, 1)
        started = now()
        while not (resolved(self.dut.train_done) == 1 or resolved(self.dut.train_fail) == 1):
            if now() - started > limit:
                raise AssertionError(f"training neither ended in DONE nor in FAIL within {limit / 1e6:.0f} us")
            await First(RisingEdge(self.dut.train_done), RisingEdge(self.dut.train_fail), Timer(1_000_000, unit="ps"))
        return await self.result()

    async def result(self):
        status = await self.read(STATUS)
        found = {
            "state": field(status, 0, 3), "done": field(status, 4, 1), "fail": field(status, 5, 1),
            "reason": field(status, 8, 4), "fail_bit": field(status, 16, 4), "fail_sampler": field(status, 20, 1),
            "fail_state": field(status, 24, 3),
        }
        setting = await self.read(SETTING)
        found["mission"] = (field(setting, 0, 1), field(setting, 1, 2))
        found["held"] = field(setting, 8, 5)
        found["bit_ok"] = await self.read(BIT_OK)
        found["skew_range"] = field(await self.read(SKEW_RANGE), 0, 16)
        found["offset_range"] = await self.read(OFFSET_RANGE)
        found["link_fail"] = await self.read(LINK_FAIL)
        found["lanes"] = []
        for lane in range(LANES):
            codes = await self.read(LANE_CODES + 4 * lane)
            flips = await self.read(LANE_FLIPS + 4 * lane)
            found["lanes"].append({
                "code": field(codes, 0, 5), "trims": [field(codes, 8, 6), field(codes, 16, 6)],
                "rotation": field(codes, 24, 4),
                "flips": (field(flips, 0, 5) if field(flips, 5, 1) else None, field(flips, 8, 5) if field(flips, 13, 1) else None),
                "trained": field(flips, 16, 5),
            })
        return found

    def assert_walking(self):
        assert not self.steps, f"{len(self.steps)} code moves break the one-step rule, first {self.steps[0]}"
        assert not self.early, f"{len(self.early)} counted words were drawn before the settling time, first at {self.early[0]} ps"

    # MISSION

    async def mission(self):
        """Random words on every lane once DONE has put the data pattern on the TX die."""
        dut = self.dut
        for _ in range(4 * SETTLE_CYCLES):
            await RisingEdge(dut.clk_ref)
        assert resolved(dut.tx_pattern) == PATTERN_DATA, "the sideband did not put the data pattern on the TX die"
        self.received = [[] for _ in range(LANES)]
        self.feeding = True
        for _ in range(MISSION_WORDS * 2 + 16):
            await RisingEdge(dut.ck200_tx)
        self.feeding = False
        for _ in range(16):
            await RisingEdge(dut.ck200_tx)

    def mission_errors(self, lane):
        """Words of the lane that differ from those sent, after the first sent word is found."""
        sent, received = self.sent[lane], self.received[lane]
        if not sent:
            return MISSION_WORDS
        if sent[0] not in received:
            return len(sent)
        start = received.index(sent[0])
        compared = received[start:start + len(sent) - 1]
        if len(compared) < MISSION_WORDS:
            return MISSION_WORDS
        return sum(word != sent[index] for index, word in enumerate(compared))


# CASES

def model_of_corner():
    with open(os.environ["LOGIC_BLOCKS"], "rb") as stream:
        blocks = pickle.load(stream)
    return slice_model.Model(blocks)


def lanes_of(model, skews=None, faults=None, seed=NOISE_SEED):
    skews = model.skews(SKEW_SEED) if skews is None else skews
    return Lanes(model, skews, drawn_offsets(OFFSET_SEED, LANES * SAMPLERS), range(LANES), seed, faults)


def model_answer(lanes, found):
    """The model's flip codes at every search setting for the trims that the logic applied, and what
    the logic's rule keeps on them."""
    trims = [lane["trims"] for lane in found["lanes"]]
    flips = {search: lanes.flips(search, trims) for search in slice_model.coarse.SETTINGS}
    return flips, expected(flips)


def check_training(dut, bench, found, flips, answer):
    """The kept setting, every bit's code and every bit's outcome against the model's own flips."""
    model = bench.lanes.model
    dut._log.info(f"kept setting {found['mission']} with {found['held']} bits held; the model's flips keep {answer.mission} with {answer.held}")
    assert found["done"] == 1, f"training ended in state {found['state']}, reason {found['reason']}"
    assert found["mission"] == answer.mission, f"kept {found['mission']}, the model's flips keep {answer.mission}"
    assert found["skew_range"] == sum(1 << lane for lane in answer.skew_range), \
        f"SKEW_RANGE {found['skew_range']:#06x}, the model's flips give {sorted(answer.skew_range)}"
    search = search_setting(answer.mission)
    for lane, expected_code in enumerate(answer.codes):
        if expected_code is None:
            continue
        trained = found["lanes"][lane]["code"]
        best = model.at(answer.mission).centring_code(lane + 1, bench.lanes.skews[lane])
        dut._log.info(f"bit {lane + 1}: trained code {trained}, flips {found['lanes'][lane]['flips']} against the model's "
                      f"{flips[search][lane]} (code {expected_code}); best-margin code {best}, difference {trained - best}")
        assert abs(trained - expected_code) <= 1, f"bit {lane + 1} trained to code {trained}, the model's flips give {expected_code}"
    trained_lanes = [lane for lane in range(LANES) if lane not in answer.skew_range]
    assert found["bit_ok"] == sum(1 << lane for lane in trained_lanes), f"BIT_OK {found['bit_ok']:#06x}"


async def mission_check(dut, bench, found, trained):
    await bench.mission()
    errors = {lane + 1: bench.mission_errors(lane) for lane in trained}
    dut._log.info(f"mission words that differ from those sent, by bit: {errors}")
    assert not any(errors.values()), f"mission words differ on bits {[bit for bit, count in errors.items() if count]}"
    rotations = sorted(found["lanes"][lane]["rotation"] for lane in trained)
    dut._log.info(f"rotations {rotations}")
    if len(trained) == LANES:
        assert rotations == list(range(LANES)), f"the lanes' latencies need all 16 rotations, found {rotations}"


async def trained_slice(dut, lanes, divider_phase=0, sideband="prompt"):
    bench = Bench(dut, lanes, divider_phase, sideband)
    await bench.start()
    found = await bench.train()
    flips, answer = model_answer(lanes, found)
    check_training(dut, bench, found, flips, answer)
    await mission_check(dut, bench, found, [lane for lane in range(LANES) if lane not in answer.skew_range])
    bench.assert_walking()
    dut._log.info(f"first counted word after each sideband write: {min(gap for _, gap in bench.counted_after_write)} ps at the least")
    return bench, found, answer


async def normal(dut, phase):
    model = model_of_corner()
    await trained_slice(dut, lanes_of(model), divider_phase=phase)


@cocotb.test()
async def normal_divider_phase_0(dut):
    """Sixteen bits with seeded skews and offsets, rx_clkdiv at its first phase."""
    await normal(dut, 0)


@cocotb.test()
async def normal_divider_phase_1(dut):
    await normal(dut, 1)


@cocotb.test()
async def normal_divider_phase_2(dut):
    await normal(dut, 2)


@cocotb.test()
async def normal_divider_phase_3(dut):
    await normal(dut, 3)


@cocotb.test()
async def best_setting_at_q(dut):
    """Every bit late by a common skew that the model's flips keep at qsel = Q (finding M2)."""
    model = model_of_corner()
    base = model.skews(SKEW_SEED)
    nominal = [[model.blocks.trim.code] * SAMPLERS for _ in range(LANES)]
    for shift in np.arange(0.0, UNIT, 25e-12):
        lanes = lanes_of(model, base + shift)
        flips = {search: lanes.flips(search, nominal) for search in slice_model.coarse.SETTINGS}
        if expected(flips).mission[0] == 1:
            break
    else:
        raise AssertionError("no common skew makes the model's flips keep a setting at Q")
    dut._log.info(f"common skew {shift * 1e12:.0f} ps")
    _, found, answer = await trained_slice(dut, lanes)
    assert found["mission"][0] == 1, f"kept {found['mission']}, not a setting at Q"


@cocotb.test()
async def sampler_without_flip(dut):
    """Bit 6's odd sampler has its aperture half a UI from its partner's, so at no setting do both
    of its samplers flip inside the window: bit 6 ends SKEW_RANGE and the others train (finding M3)."""
    model = model_of_corner()
    lanes = lanes_of(model, faults=Faults(sampler_delay={(5, 1): UNIT / 2}))
    _, found, answer = await trained_slice(dut, lanes)
    assert 5 in answer.skew_range, "the model's flips train bit 6 after all"
    assert field(found["skew_range"], 5, 1) == 1, "bit 6 is not SKEW_RANGE"


@cocotb.test()
async def bits_prefer_two_settings(dut):
    """Bits 12 to 16 half a UI later than the others: the setting of the eleven is kept and the five
    end SKEW_RANGE (finding M3)."""
    model = model_of_corner()
    skews = model.skews(SKEW_SEED)
    skews[11:] += UNIT / 2
    lanes = lanes_of(model, skews)
    _, found, answer = await trained_slice(dut, lanes)
    assert answer.skew_range == set(range(11, LANES)), f"the model's flips fail bits {sorted(answer.skew_range)}"


@cocotb.test()
async def offset_beyond_trim(dut):
    """Bit 10's even sampler has an 80 mV offset, past the trim's reach: OFFSET_RANGE, and training
    ends in FAIL with the bit named."""
    model = model_of_corner()
    bench = Bench(dut, lanes_of(model, faults=Faults(offset={(9, 0): 0.080})))
    await bench.start()
    found = await bench.train()
    assert found["fail"] == 1 and found["reason"] == REASONS["OFFSET_RANGE"], \
        f"state {found['state']}, reason {found['reason']}"
    assert (found["fail_bit"], found["fail_sampler"]) == (9, 0), f"bit {found['fail_bit'] + 1} sampler {found['fail_sampler']} named"
    assert found["offset_range"] == 1 << 9, f"OFFSET_RANGE {found['offset_range']:#010x}"
    bench.assert_walking()


@cocotb.test()
async def sideband_late(dut):
    """The sideband answers each mode request after a random 0 to 999 clk_ref cycles."""
    model = model_of_corner()
    await trained_slice(dut, lanes_of(model), sideband="late")


@cocotb.test()
async def sideband_silent(dut):
    """The sideband never answers: training waits, then ends in FAIL with MODE_TIMEOUT."""
    model = model_of_corner()
    bench = Bench(dut, lanes_of(model), sideband="silent")
    await bench.start()
    started = now()
    found = await bench.train()
    waited = now() - started
    assert found["fail"] == 1 and found["reason"] == REASONS["MODE_TIMEOUT"], f"state {found['state']}, reason {found['reason']}"
    assert MODE_TIMEOUT_CYCLES * REFERENCE <= waited <= (MODE_TIMEOUT_CYCLES + 64) * REFERENCE + 2_000_000, \
        f"FAIL came {waited / 1e3:.0f} ns after the start"
    bench.assert_walking()


@cocotb.test()
async def mode_change_settling(dut):
    """The sideband answers mode ready at the instant it writes the TX die, and every word drawn in
    the next 16 ns is a coin toss: none of them may be counted (finding M4)."""
    model = model_of_corner()
    bench, _, _ = await trained_slice(dut, lanes_of(model), sideband="immediate")
    assert bench.counted_after_write, "no word was counted after any mode change"
    least = min(gap for _, gap in bench.counted_after_write)
    assert least >= SETTLE, f"a word was counted {least} ps after a sideband write"


@cocotb.test()
async def dead_lane(dut):
    """Bit 4's driver never leaves 0 V. Its samplers see only noise and its neighbours' crosstalk,
    which can look like a flip at some settings, so bit 4 must end SKEW_RANGE or fail alignment,
    and the other fifteen train on the model's flips at the kept setting and carry their words."""
    model = model_of_corner()
    lanes = lanes_of(model, faults=Faults(dead={3}))
    bench = Bench(dut, lanes)
    await bench.start()
    found = await bench.train()
    flips, answer = model_answer(lanes, found)
    dut._log.info(f"kept setting {found['mission']} with {found['held']} bits held, bit 4's flips {found['lanes'][3]['flips']}; "
                  f"the model's flips, bit 4's included, keep {answer.mission} with {answer.held}")
    assert found["done"] == 1, f"training ended in state {found['state']}, reason {found['reason']}"
    others = [lane for lane in range(LANES) if lane != 3]
    assert found["bit_ok"] == sum(1 << lane for lane in others), f"BIT_OK {found['bit_ok']:#06x}"
    failed = field(found["skew_range"], 3, 1) or field(found["link_fail"], 3, 1)
    assert failed, "bit 4 is neither SKEW_RANGE nor failed in alignment"
    search = search_setting(found["mission"])
    for lane in others:
        pair = flips[search][lane]
        assert None not in pair, f"bit {lane + 1} has no model flip at the kept setting"
        code = bit_code(pair)
        trained = found["lanes"][lane]["code"]
        assert abs(trained - code) <= 1, f"bit {lane + 1} trained to code {trained}, the model's flips give {code}"
    await mission_check(dut, bench, found, others)
    bench.assert_walking()


@cocotb.test()
async def clock_stops_in_deskew(dut):
    """The forwarded clock stops 2 us into DESKEW: FAIL with CLOCK_LOST, counted on clk_ref (finding C5)."""
    model = model_of_corner()
    bench = Bench(dut, lanes_of(model))
    await bench.start()
    await bench.write(CTRL, 1)
    while resolved(dut.tx_pattern) != PATTERN_CLOCK:
        await RisingEdge(dut.clk_ref)
        if resolved(dut.train_fail) == 1:
            raise AssertionError("training failed before DESKEW")
    await Timer(2_000_000, unit="ps")
    bench.clock_stopped = True
    stopped = now()
    while resolved(dut.train_fail) != 1:
        await RisingEdge(dut.clk_ref)
        assert now() - stopped < 64 * REFERENCE * CLOCK_LOST_CYCLES, "no FAIL long after the clock stopped"
    waited = now() - stopped
    found = await bench.result()
    assert found["reason"] == REASONS["CLOCK_LOST"], f"reason {found['reason']}"
    assert found["fail_state"] == STATES["DESKEW"], f"failed in state {found['fail_state']}"
    assert waited <= (CLOCK_LOST_CYCLES + 8) * REFERENCE, f"FAIL came {waited / 1e3:.0f} ns after the clock stopped"
    dut._log.info(f"FAIL with CLOCK_LOST {waited / 1e3:.0f} ns after the clock stopped")
    bench.assert_walking()
