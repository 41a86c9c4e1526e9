import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(Path(__file__).resolve().parent), str(ROOT)]

from bogrel.stimulus import prbs  # noqa: E402

# name: (pattern input, order, tap, seed)
PATTERNS = {
    "PRBS7": (0, 7, 6, 0x7F),
    "PRBS15": (1, 15, 14, 0x5133),
    "PRBS31": (2, 31, 28, 0x7FFFFFFF),
}

# the order's bits fill the history and 32 good bits follow, so the lock shows after word 2 or 3
LOCK_WORD = {"PRBS7": 2, "PRBS15": 2, "PRBS31": 3}

SINGLE_ERRORS = 3

# five flips in a row: the tap hits of neighbouring flips cancel where the two tap windows
# overlap, which leaves two of them for taps 1 apart and six for the PRBS31 taps, 3 apart
BURST_ERRORS = {"PRBS7": 7, "PRBS15": 7, "PRBS31": 11}


def pattern_bits(name, count):
    _, order, tap, seed = PATTERNS[name]
    bits = prbs(order, tap, seed, count)
    assert all(bits[n] == bits[n - order] ^ bits[n - tap] for n in range(order, count)), (
        f"bogrel.stimulus.prbs does not follow b[n] = b[n-{order}] ^ b[n-{tap}]"
    )
    return bits


def pack(bits):
    return [sum(bit << i for i, bit in enumerate(bits[k:k + 16])) for k in range(0, len(bits), 16)]


def flip(bits, positions):
    bits = list(bits)
    for position in positions:
        bits[position] ^= 1
    return bits


async def start(dut, name):
    Clock(dut.clk, 2, unit="ns").start()
    dut.rst_n.value = 0
    dut.pattern.value = PATTERNS[name][0]
    dut.clear.value = 0
    dut.valid.value = 0
    dut.data.value = 0
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def step(dut, data=0, valid=True, clear=False):
    """Drive one clk cycle, and return with the outputs that it produced."""
    dut.data.value = data
    dut.valid.value = int(valid)
    dut.clear.value = int(clear)
    await FallingEdge(dut.clk)


async def send(dut, words):
    """Send valid words and return the index of the word after which locked first reads 1."""
    lock_word = None
    for index, word in enumerate(words):
        await step(dut, word)
        if lock_word is None and int(dut.locked.value):
            lock_word = index
    return lock_word


def check_counts(dut, errors, bits, where):
    seen = (int(dut.errors.value), int(dut.bits.value))
    assert seen == (errors, bits), f"{where}: expected errors {errors} and bits {bits}, saw {seen[0]} and {seen[1]}"


async def locks_without_errors(dut, name):
    words = 256
    await start(dut, name)
    lock_word = await send(dut, pack(pattern_bits(name, 16 * words)))

    assert lock_word == LOCK_WORD[name], f"{name}: expected lock after word {LOCK_WORD[name]}, saw {lock_word}"
    expected_bits = 16 * (words - 1 - LOCK_WORD[name])
    check_counts(dut, 0, expected_bits, f"{name}, {words} words")


async def counts_injected_errors(dut, name):
    words = 100
    single = 16 * 20 + 5
    burst = range(16 * 60 + 9, 16 * 60 + 14)
    stream = pack(flip(pattern_bits(name, 16 * words), [single, *burst]))
    await start(dut, name)

    lock_word = await send(dut, stream[:50])
    assert lock_word == LOCK_WORD[name], f"{name}: expected lock after word {LOCK_WORD[name]}, saw {lock_word}"
    check_counts(dut, SINGLE_ERRORS, 16 * (49 - lock_word), f"{name}, one flipped bit")

    await send(dut, stream[50:])
    assert int(dut.locked.value) == 1, f"{name}: expected to stay locked through the errors"
    check_counts(dut, SINGLE_ERRORS + BURST_ERRORS[name], 16 * (words - 1 - lock_word),
                 f"{name}, then five flipped bits in a row")


@cocotb.test()
async def prbs7_locks_and_counts_every_bit(dut):
    await locks_without_errors(dut, "PRBS7")


@cocotb.test()
async def prbs15_locks_and_counts_every_bit(dut):
    await locks_without_errors(dut, "PRBS15")


@cocotb.test()
async def prbs31_locks_and_counts_every_bit(dut):
    await locks_without_errors(dut, "PRBS31")


@cocotb.test()
async def prbs7_counts_single_and_burst_errors(dut):
    await counts_injected_errors(dut, "PRBS7")


@cocotb.test()
async def prbs15_counts_single_and_burst_errors(dut):
    await counts_injected_errors(dut, "PRBS15")


@cocotb.test()
async def prbs31_counts_single_and_burst_errors(dut):
    await counts_injected_errors(dut, "PRBS31")


@cocotb.test()
async def lock_needs_32_good_bits_in_a_row(dut):
    # a flip at bit p fails bits p, p + 6 and p + 7, so the good run at the end of word 4
    # (bit 80) is 31 bits for p = 41 and 32 bits for p = 40
    await start(dut, "PRBS7")
    for position, expected in ((41, 5), (40, 4)):
        await step(dut, valid=False, clear=True)
        lock_word = await send(dut, pack(flip(pattern_bits("PRBS7", 16 * 12), [position])))
        assert lock_word == expected, f"flip at bit {position}: expected lock after word {expected}, saw {lock_word}"
        check_counts(dut, 0, 16 * (11 - expected), f"flip at bit {position}, errors before lock")


@cocotb.test()
async def prbs15_data_never_locks_on_prbs7(dut):
    words = 256
    await start(dut, "PRBS7")
    lock_word = await send(dut, pack(pattern_bits("PRBS15", 16 * words)))

    assert lock_word is None, f"expected no lock on PRBS15 data at the PRBS7 setting, saw a lock after word {lock_word}"
    check_counts(dut, 0, 0, "PRBS15 data at the PRBS7 setting")


@cocotb.test()
async def valid_gaps_keep_history_and_count_nothing(dut):
    rng = random.Random(11)
    words = pack(pattern_bits("PRBS31", 16 * 200))
    await start(dut, "PRBS31")

    # idle cycles carry random data, from the first word on
    lock_word = None
    for index, word in enumerate(words):
        for _ in range(rng.choice((0, 0, 1, 2, 3))):
            await step(dut, rng.getrandbits(16), valid=False)
        await step(dut, word)
        if lock_word is None and int(dut.locked.value):
            lock_word = index

    assert lock_word == LOCK_WORD["PRBS31"], (
        f"expected lock after valid word {LOCK_WORD['PRBS31']} despite the gaps, saw {lock_word}"
    )
    check_counts(dut, 0, 16 * (len(words) - 1 - lock_word), "PRBS31 with valid gaps")


@cocotb.test()
async def clear_restarts_lock_and_counters(dut):
    bits = flip(pattern_bits("PRBS7", 16 * 80), [16 * 10 + 3])
    words = pack(bits)
    await start(dut, "PRBS7")

    await send(dut, words[:20])
    check_counts(dut, SINGLE_ERRORS, 16 * (19 - LOCK_WORD["PRBS7"]), "before clear")

    # the word that arrives with clear is dropped
    await step(dut, words[20], clear=True)
    assert int(dut.locked.value) == 0, "expected locked low after clear"
    check_counts(dut, 0, 0, "after clear")

    lock_word = await send(dut, words[21:])
    assert lock_word == LOCK_WORD["PRBS7"], f"expected a new lock after word {LOCK_WORD['PRBS7']} of the restart, saw {lock_word}"
    check_counts(dut, 0, 16 * (len(words) - 22 - lock_word), "after the new lock")


@cocotb.test()
async def pattern_change_restarts_lock_and_counters(dut):
    prbs7_words = pack(flip(pattern_bits("PRBS7", 16 * 20), [16 * 10 + 3]))
    prbs15_words = pack(pattern_bits("PRBS15", 16 * 60))
    await start(dut, "PRBS7")

    await send(dut, prbs7_words)
    check_counts(dut, SINGLE_ERRORS, 16 * (19 - LOCK_WORD["PRBS7"]), "before the pattern change")

    # the first word at the new setting is dropped
    dut.pattern.value = PATTERNS["PRBS15"][0]
    await step(dut, prbs15_words[0])
    assert int(dut.locked.value) == 0, "expected locked low after the pattern change"
    check_counts(dut, 0, 0, "after the pattern change")

    lock_word = await send(dut, prbs15_words[1:])
    assert lock_word == LOCK_WORD["PRBS15"], f"expected a PRBS15 lock after word {LOCK_WORD['PRBS15']}, saw {lock_word}"
    check_counts(dut, 0, 16 * (len(prbs15_words) - 2 - lock_word), "after the PRBS15 lock")


@cocotb.test()
async def errors_saturate_at_all_ones(dut):
    _, order, tap, _ = PATTERNS["PRBS7"]
    bits = pattern_bits("PRBS7", 16 * 8)
    await start(dut, "PRBS7")
    await send(dut, pack(bits))
    counted_words = 7 - LOCK_WORD["PRBS7"]

    # the complemented recurrence fails every bit, 16 errors a word
    for _ in range(16 * 4097):
        bits.append(1 ^ bits[-order] ^ bits[-tap])
    wrong = pack(bits[16 * 8:])

    await send(dut, wrong[:4095])
    check_counts(dut, 65520, 16 * (counted_words + 4095), "4095 words of all errors")

    await send(dut, wrong[4095:])
    check_counts(dut, 0xFFFF, 16 * (counted_words + 4097), "4097 words of all errors")


@cocotb.test()
async def bits_saturate_from_a_preloaded_count(dut):
    # 2^32 bits would take 2^28 cycles, so the counter is preloaded 32 bits below its top
    words = pack(pattern_bits("PRBS7", 16 * 8))
    await start(dut, "PRBS7")
    await send(dut, words[:5])

    dut.bits.value = 0xFFFFFFE0
    await send(dut, words[5:6])
    check_counts(dut, 0, 0xFFFFFFF0, "one word after the preload")

    await send(dut, words[6:])
    check_counts(dut, 0, 0xFFFFFFFF, "three words after the preload")


def run(build_dir):
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "prbs_check.sv"],
        hdl_toplevel="prbs_check",
        build_dir=build_dir,
        build_args=["-g2012"],
        timescale=("1ps", "1ps"),
        always=True,
    )
    return runner.test(
        hdl_toplevel="prbs_check",
        test_module="test_prbs_check",
        build_dir=build_dir,
        test_dir=build_dir,
        timescale=("1ps", "1ps"),
    )


if __name__ == "__main__":
    from cocotb_tools.runner import get_results

    results = run(ROOT / "build" / "logic" / "prbs_check")
    total, failed = get_results(results)
    print(f"prbs_check: {total - failed} passed, {failed} failed of {total}")
    sys.exit(1 if failed else 0)
