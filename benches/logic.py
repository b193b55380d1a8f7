#!/usr/bin/env python3
"""Logic bench: sigvtm_dig in Icarus against codes from measure.codes and a numpy sinc3."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.codes import words_to_codes  # noqa: E402

BITS = 24
DECIMATION = 64
FIRST_VALID = 2             # words 0 and 1 still hold the empty history before enable
TAIL = (16, 48)             # a run ends this many cycles into a frame, clear of any word's strobe
SEED = 20250
DESIGN = ROOT / "rtl" / "sigvtm_dig.sv"
TESTBENCH = ROOT / "rtl" / "sigvtm_dig_tb.sv"
HAND_WORDS = ROOT / "tests" / "cases" / "dig_words.txt"


class BenchError(RuntimeError):
    pass


# words

def thermometer(code):
    return (1 << code) - 1


def bubbled_words():
    """Every thermometer word, each with every single bit flipped, and every inverted word."""
    words = [thermometer(code) for code in range(BITS + 1)]
    words += [thermometer(code) ^ (1 << bit) for code in range(BITS + 1) for bit in range(BITS)]
    words += [((1 << BITS) - 1) ^ thermometer(code) for code in range(BITS + 1)]
    return words


def hand_words():
    rows = []
    for number, line in enumerate(HAND_WORDS.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise BenchError(f"{HAND_WORDS}:{number}: expected 'Q OVR OVRHI code'")
        rows.append((int(fields[0], 16), int(fields[1]), int(fields[2]), int(fields[3])))
    if not rows:
        raise BenchError(f"{HAND_WORDS} holds no words")
    return rows


def bits_of(words):
    words = np.asarray(words, dtype=np.int64)
    return (words[:, None] >> np.arange(BITS)) & 1


# stimulus

class Cycles:
    def __init__(self):
        self.rst_n, self.en, self.ovr, self.ovrhi, self.word = [], [], [], [], []

    def add(self, words, en=1, rst_n=1, ovr=0, ovrhi=0):
        count = len(words)
        self.word += [int(word) for word in words]
        for name, value in (("en", en), ("rst_n", rst_n), ("ovr", ovr), ("ovrhi", ovrhi)):
            getattr(self, name).extend(np.broadcast_to(np.asarray(value, dtype=int), (count,)).tolist())

    def run(self, words, tail, **flags):
        """A run of enabled cycles, padded with its last word to end 'tail' cycles into a frame."""
        words = list(words)
        frames = max(1, -(-(len(words) - tail) // DECIMATION))
        length = frames * DECIMATION + tail
        words += [words[-1]] * (length - len(words))
        for name in ("ovr", "ovrhi"):
            if name in flags and np.ndim(flags[name]):
                flags[name] = list(flags[name]) + [0] * (length - len(flags[name]))
        self.add(words, **flags)

    def gap(self, count, rng):
        self.add(rng.choice(bubbled_words(), size=count), en=0)

    def __len__(self):
        return len(self.word)


def stimulus(rng):
    cycles = Cycles()
    cycles.gap(6, rng)

    # every word, plain and with each flag
    plain = bubbled_words()
    hand = hand_words()
    words = plain + [row[0] for row in hand]
    ovr = [0] * len(plain) + [row[1] for row in hand]
    ovrhi = [0] * len(plain) + [row[2] for row in hand]
    for flags in ((1, 0), (0, 1), (1, 1)):
        picked = [thermometer(code) for code in range(BITS + 1)] + list(rng.choice(plain, size=40))
        words += picked
        ovr += [flags[0]] * len(picked)
        ovrhi += [flags[1]] * len(picked)
    random_words = rng.integers(0, 1 << BITS, size=200)
    words += list(random_words)
    ovr += list(rng.integers(0, 2, size=200) * (rng.random(200) < 0.2))
    ovrhi += list(rng.integers(0, 2, size=200) * (rng.random(200) < 0.2))
    cycles.run(words, 20, ovr=ovr, ovrhi=ovrhi)
    cycles.gap(9, rng)

    # DC codes, with gaps of different lengths between the runs
    for code, gap in ((0, 5), (1, 37), (12, 4), (23, 63), (24, 11)):
        cycles.run([thermometer(code)] * (DECIMATION * 6), 16 + gap % 30)
        cycles.gap(gap, rng)

    # ramp up and down
    steps = np.concatenate([np.linspace(0, BITS, 1600), np.linspace(BITS, 0, 1600)])
    cycles.run([thermometer(int(code)) for code in np.round(steps)], 30)
    cycles.gap(7, rng)

    # random codes, the busiest stream for the integrators
    cycles.run([thermometer(code) for code in rng.integers(0, BITS + 1, size=DECIMATION * 12)], 40)
    cycles.gap(4, rng)

    # overrange bursts in a DC stream
    length = DECIMATION * 20
    ovr, ovrhi = np.zeros(length, dtype=int), np.zeros(length, dtype=int)
    ovr[300] = 1
    ovrhi[[700, 701]] = 1
    ovr[[1000, 1001, 1002]] = 1
    ovrhi[1000] = 1
    ovr[64 * 14: 64 * 14 + 5] = 1
    ovrhi[64 * 8 - 1] = 1           # last cycle of a frame
    ovr[64 * 18] = 1                # first cycle of a frame
    cycles.run([thermometer(10)] * length, 24, ovr=ovr, ovrhi=ovrhi)
    cycles.gap(5, rng)

    # reset in the middle of a run, EN left high across it
    cycles.run([thermometer(17)] * (DECIMATION * 4), 18)
    cycles.add([thermometer(17)] * 3, rst_n=0)
    cycles.run([thermometer(6)] * (DECIMATION * 5), 22)
    cycles.gap(8, rng)
    return cycles


# reference

def sinc3_kernel():
    box = np.ones(DECIMATION, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def expected(cycles):
    """Code of every cycle, and the (DATA, DATA_OVR, VALID) of every word, in order."""
    codes = words_to_codes(bits_of(cycles.word), cycles.ovr, cycles.ovrhi)
    overrange = (np.asarray(cycles.ovr) | np.asarray(cycles.ovrhi)).astype(bool)
    # RST_N passes a two-flop synchroniser, so a cycle counts once it has been high for three lines
    released = np.convolve(np.asarray(cycles.rst_n), np.ones(3, dtype=int))[:len(cycles)] == 3
    active = released & (np.asarray(cycles.en) == 1)

    # runs of enabled cycles
    edges = np.flatnonzero(np.diff(np.concatenate([[0], active.astype(int), [0]])))
    kernel = sinc3_kernel()
    words = []
    for start, end in zip(edges[::2], edges[1::2]):
        length = end - start
        if not TAIL[0] <= length % DECIMATION <= TAIL[1]:
            raise BenchError(f"a run of {length} cycles ends too near a word")
        filtered = np.convolve(codes[start:end], kernel)
        flags = overrange[start:end]
        for k in range(length // DECIMATION):
            last = DECIMATION * k + DECIMATION - 1
            first_flag = max(0, last + 1 - 3 * DECIMATION)
            words.append((int(filtered[last]), int(flags[first_flag:last + 1].any()), int(k >= FIRST_VALID)))
    return codes, words


def check_hand_words():
    """The hand-typed table and measure.codes must agree before either is trusted."""
    rows = hand_words()
    codes = words_to_codes(bits_of([row[0] for row in rows]), [row[1] for row in rows], [row[2] for row in rows])
    for row, code in zip(rows, codes):
        if code != row[3]:
            raise BenchError(f"{HAND_WORDS}: {row[0]:06x} gives code {code} in measure.codes, the table says {row[3]}")


# run

def write_files(work, cycles, codes, words):
    with open(work / "cycles.txt", "w") as out:
        for index in range(len(cycles)):
            out.write(f"{cycles.rst_n[index]} {cycles.en[index]} {cycles.ovr[index]} {cycles.ovrhi[index]} "
                      f"{cycles.word[index]:06x} {codes[index]}\n")
    with open(work / "words.txt", "w") as out:
        out.writelines(f"{data} {ovr} {valid}\n" for data, ovr, valid in words)


def sources(netlist):
    if netlist is None:
        return [DESIGN, TESTBENCH]
    cells = pathlib.Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "ihp-sg13g2" / "verilog" / "sg13g2_stdcell.v"
    for path in (cells, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return [cells, netlist, TESTBENCH]


def simulate(work, netlist):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "logic.vvp", *map(str, sources(netlist))],
                              cwd=work, capture_output=True, text=True)
    (work / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        raise BenchError(f"iverilog failed, see {work / 'iverilog.log'}")
    ran = subprocess.run(["vvp", "-n", "logic.vvp", "+cycles=cycles.txt", "+words=words.txt"],
                         cwd=work, capture_output=True, text=True, timeout=600)
    (work / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise BenchError(f"vvp exited with {ran.returncode}, see {work / 'vvp.log'}")
    return ran.stdout


def figures(log):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (-?\d+)$", log):
        found[name] = int(value)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "logic")
    parser.add_argument("--netlist", type=pathlib.Path, help="a gate-level sigvtm_dig from the flow, in place of the RTL")
    args = parser.parse_args()
    work = args.work.resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    try:
        check_hand_words()
        cycles = stimulus(np.random.default_rng(SEED))
        codes, words = expected(cycles)
        write_files(work, cycles, codes, words)
        log = simulate(work, args.netlist and args.netlist.resolve())
        found = figures(log)
        missing = [name for name in ("lines", "codes_checked", "words_checked", "failures") if name not in found]
        if missing:
            raise BenchError(f"the testbench did not print {', '.join(missing)}, see {work / 'vvp.log'}")
        if found["lines"] != len(cycles) or found["codes_checked"] == 0:
            raise BenchError(f"the testbench read {found['lines']} of {len(cycles)} cycles and checked "
                             f"{found['codes_checked']} codes")
        if found["words_checked"] == 0 or len(words) == 0:
            raise BenchError("no decimated word was checked")
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 2

    for line in log.splitlines():
        if line.startswith("miss:"):
            print(line)
    print(f"cycles = {len(cycles)}")
    print(f"expected_words = {len(words)}")
    for name in ("codes_checked", "words_checked", "resets_checked", "valid_rises"):
        print(f"{name} = {found.get(name, 0)}")
    print(f"failures = {found['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
