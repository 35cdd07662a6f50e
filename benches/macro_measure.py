# Macro bench measurement

import sys

import numpy as np

from waves import (MeasureError, Memory, at, bits_text, bus, clock_cycles, crossings, figure,
                   locate, logic, measure_arguments, progress, read_record, run, supply,
                   total_iterations, word_names)

WORD_BITS = 8
COLUMNS = 16
ARRAY_BITS = 256
TOP_CODE = 7
CAL_WORD = 31
CHECKER = 0x55
INVERSE = 0xAA
SWING_LIMIT = 0.1
REQUEST_POINT = 0.9

CODE = word_names("code", 3)
ADDRESS = word_names("a", 5)
DATA = word_names("d", WORD_BITS)
NAMES = (["clk", "ready", "cal_fail"] + CODE + ["ce", "we"] + ADDRESS + DATA
         + [f"q{bit}" for bit in range(WORD_BITS)] + ["sae0", "sae1"]
         + [f"bl{column}" for column in range(COLUMNS)]
         + [f"blb{column}" for column in range(COLUMNS)]
         + [f"wl{row}" for row in range(COLUMNS)])


def us(seconds):
    return f"{seconds * 1e6:.3f} us"


def place(cycle):
    return f"cycle {cycle.number} at {us(cycle.rise)}"


class Request:
    def __init__(self, enable, write=None, word=None, data=None, code=None):
        self.enable = enable
        self.write = write
        self.word = word
        self.data = data
        self.code = code


class Trial:
    def __init__(self):
        self.written = set()
        self.read_back = set()
        self.reads = 0
        self.failed = False

    @property
    def judged(self):
        return self.written == {CHECKER, INVERSE} and self.written <= self.read_back


# Decode the core bus
def decode_request(record, vdd, cycle):
    """The core bus just before the falling edge, or None with the reason it can't be read."""
    when = cycle.rise + REQUEST_POINT * (cycle.fall - cycle.rise)

    def sample(names):
        return [at(record.scale, record[name], when) for name in names]

    code = bus(sample(CODE), vdd)
    enable = logic(sample(["ce"])[0], vdd)
    if enable is None:
        return None, "ce is mid-rail"
    if enable == 0:
        return Request(0, code=code), None
    write = logic(sample(["we"])[0], vdd)
    word = bus(sample(ADDRESS), vdd)
    data = bus(sample(DATA), vdd) if write else None
    if write is None:
        return None, "we is mid-rail during an access"
    if word is None:
        return None, "address is mid-rail during an access"
    if write and data is None:
        return None, "data is mid-rail during a write"
    if code is None:
        return None, "code is mid-rail during an access"
    return Request(1, write, word, data, code), None


# Check pattern reads
def check_read(record, cycle, word, expected, levels, sae_rises):
    time = record.scale
    select = word & 1
    fired = sae_rises[select]
    fired = fired[(fired > cycle.fall) & (fired < cycle.next_rise)]
    sense = float(fired[0]) if len(fired) else None

    wrong = 0
    swings = []
    for bit in range(WORD_BITS):
        column = 2 * bit + select
        bad = levels[bit] is None or expected is None or levels[bit] != (expected >> bit) & 1
        if sense is None:
            bad = True
        else:
            swing = abs(at(time, record[f"bl{column}"], sense) - at(time, record[f"blb{column}"], sense))
            swings.append(swing)
            if swing < SWING_LIMIT:
                bad = True
        wrong += bad
    return wrong, swings, sense


def access_delays(record, vdd, cycle, q_crossings):
    """Falling edge to the last crossing of each q bit that changes level across the read."""
    time = record.scale
    delays = []
    for bit in range(WORD_BITS):
        values = record[f"q{bit}"]
        before = logic(at(time, values, cycle.fall), vdd)
        after = logic(at(time, values, cycle.next_rise), vdd)
        if before is None or after is None or before == after:
            continue
        # Take the last crossing so that a glitching output is timed when it settles
        times = q_crossings[bit]
        times = times[(times > cycle.fall) & (times <= cycle.next_rise)]
        if len(times):
            delays.append(float(times[-1]) - cycle.fall)
    return delays


# Measure wordline overlap
def longest_overlap(record, vdd):
    """Longest stretch with two or more wordlines above half the supply."""
    time = record.scale
    threshold = vdd / 2
    events = []
    for row in range(COLUMNS):
        values = record[f"wl{row}"]
        if values[0] > threshold:
            events.append((float(time[0]), 1))
        events += [(float(when), 1) for when in crossings(time, values, threshold, "rise")[0]]
        events += [(float(when), -1) for when in crossings(time, values, threshold, "fall")[0]]
        if values[-1] > threshold:
            events.append((float(time[-1]), -1))

    # Close before opening at one instant, so that a clean handover is no overlap
    events.sort()
    count = 0
    start = None
    longest = 0.0
    for when, step in events:
        count += step
        if count >= 2 and start is None:
            start = when
        elif count < 2 and start is not None:
            longest = max(longest, when - start)
            start = None
    return longest


def measure(arguments):
    parser = measure_arguments("Macro bench figures from macro_waves.txt", "macro_waves.txt")
    options = parser.parse_args(arguments)
    vdd = supply(options.vdd)
    path = locate(options.file, "macro_waves.txt")
    progress(f"macro: reading {path} at vdd {vdd} V")
    record = read_record(path, NAMES)
    time = record.scale
    cycles = clock_cycles(record, vdd)
    progress(f"macro: {len(record)} samples, {len(cycles)} clock cycles")

    # Find the first rising edge that sees ready high
    # Ready is read from the last sample before the edge, because it is launched by an edge and
    # must not be seen at the edge that launches it.
    ready_cycle = None
    for cycle in cycles:
        if logic(record["ready"][cycle.rise_index], vdd) == 1:
            ready_cycle = cycle.number
            break
    if ready_cycle is None:
        progress("macro: ready never seen high at a rising edge")
    else:
        progress(f"macro: ready seen at the rising edge of {place(cycles[ready_cycle])}")

    # Find sense and output edges
    sae_rises = [crossings(time, record[f"sae{group}"], vdd / 2, "rise")[0] for group in (0, 1)]
    q_crossings = [crossings(time, record[f"q{bit}"], vdd / 2)[0] for bit in range(WORD_BITS)]

    # Walk the cycles
    memory = Memory()
    trials = {}
    started = False
    locked = None
    code_moved = False
    off_pattern = []
    bit_errors = 0
    reads = 0
    writes = 0
    delays = []
    swings = []
    for cycle in cycles:
        pattern = ready_cycle is not None and cycle.number >= ready_cycle
        request, reason = decode_request(record, vdd, cycle)
        if request is None:
            if not started:
                progress(f"macro: {place(cycle)} skipped, no readable request yet: {reason}")
                continue
            raise MeasureError(f"{place(cycle)}: {reason}")
        started = True
        code = request.code

        if pattern:
            if code is None:
                raise MeasureError(f"{place(cycle)}: code is mid-rail after ready")
            if locked is None:
                locked = code
            elif code != locked and not code_moved:
                code_moved = True
                progress(f"macro: code moved from {locked} to {code} in {place(cycle)}")
        if not request.enable:
            continue
        if not cycle.complete:
            progress(f"macro: access of {place(cycle)} ignored, the record ends before the next rising edge")
            continue

        # Feed writes to the reference memory
        if request.write:
            memory.write(request.word, request.data)
            if pattern:
                writes += 1
            elif request.word == CAL_WORD:
                trials.setdefault(code, Trial()).written.add(request.data)
                if request.data not in (CHECKER, INVERSE):
                    off_pattern.append(request.data)
                    progress(f"macro: calibration write of {request.data:02X} to word {CAL_WORD} under code {code}"
                             f" in {place(cycle)}, not {CHECKER:02X} or {INVERSE:02X}")
            continue

        # Compare reads at the next rising edge
        values = [at(time, record[f"q{bit}"], cycle.next_rise) for bit in range(WORD_BITS)]
        levels = [logic(value, vdd) for value in values]
        expected = memory.read(request.word)
        returned = bits_text(reversed(values), vdd)
        if not pattern:
            trial = trials.setdefault(code, Trial())
            trial.reads += 1
            if expected is None or returned != format(expected, "08b"):
                trial.failed = True
                wanted = "unwritten" if expected is None else format(expected, "08b")
                progress(f"macro: calibration read of word {request.word} under code {code} in {place(cycle)}"
                         f" returned {returned}, holds {wanted}")
            if request.word == CAL_WORD and expected is not None:
                trial.read_back.add(expected)
            continue

        reads += 1
        wrong, read_swings, sense = check_read(record, cycle, request.word, expected, levels, sae_rises)
        bit_errors += wrong
        swings += read_swings
        delays += access_delays(record, vdd, cycle, q_crossings)
        if wrong:
            wanted = "unwritten" if expected is None else format(expected, "08b")
            fired = "never" if sense is None else us(sense)
            smallest = f"{min(read_swings) * 1e3:.1f} mV" if read_swings else "none"
            progress(f"macro: read of word {request.word} in {place(cycle)}: {wrong} wrong bits, q {returned},"
                     f" holds {wanted}, sae {fired}, smallest swing {smallest}")

    # Judge the codes
    for code in sorted(trials):
        trial = trials[code]
        if trial.judged:
            verdict = "failed" if trial.failed else "passed"
        else:
            verdict = f"not judged (word 31 not written and read with {CHECKER:02X} and {INVERSE:02X} alone)"
        progress(f"macro: code {code} {verdict}, {trial.reads} calibration reads")
    passed = sorted(code for code, trial in trials.items() if trial.judged and not trial.failed)
    lowest_pass = passed[0] if passed else -1
    expected_code = min(lowest_pass + 1, TOP_CODE) if passed else TOP_CODE
    should_fail = not passed or lowest_pass == TOP_CODE

    # Apply the whole-array penalty
    penalties = []
    cal_fail_end = logic(record["cal_fail"][-1], vdd)
    if ready_cycle is None:
        penalties.append("ready never rose")
    if cal_fail_end == 1:
        penalties.append("cal_fail is high at the end")
    elif cal_fail_end is None:
        penalties.append("cal_fail is mid-rail at the end")
    elif should_fail:
        # A low cal_fail here means the logic locked a code with no guard left
        penalties.append("cal_fail is low although no code below 7 passed")
    if locked is not None and locked != expected_code:
        penalties.append(f"locked code {locked} differs from the expected code {expected_code}")
    if code_moved:
        penalties.append("the code moved after ready")
    if off_pattern:
        penalties.append(f"calibration wrote {len(off_pattern)} words other than {CHECKER:02X} and {INVERSE:02X}")
    for penalty in penalties:
        progress(f"macro: every bit counted wrong: {penalty}")
    if penalties:
        bit_errors = ARRAY_BITS

    # Print what was measured
    missing = []
    figure("bit_errors", bit_errors)
    if delays:
        figure("access_us", max(delays) * 1e6, 6)
    else:
        missing.append("access_us (no pattern read changed q)")
    if locked is not None:
        figure("locked_code", locked)
    else:
        missing.append("locked_code (ready never rose)")
    if swings:
        figure("swing_mv", min(swings) * 1e3, 4)
    else:
        missing.append("swing_mv (no pattern read fired its sense amplifiers)")
    figure("wl_overlap_ns", longest_overlap(record, vdd) * 1e9, 4)
    figure("lowest_pass_code", lowest_pass)
    figure("expected_code", expected_code)
    figure("reads", reads)
    figure("writes", writes)
    figure("cal_cycles", ready_cycle if ready_cycle is not None else len(cycles))

    # Count the run's cost per clock cycle, start-up solution included
    period = float(np.median(np.diff([cycle.rise for cycle in cycles]))) if len(cycles) > 1 else None
    if period:
        iterations = total_iterations(path.with_name("run.log"))
        simulated = float(time[-1] - time[0]) / period
        progress(f"macro: {iterations} Newton iterations over {simulated:.1f} cycles of {period * 1e6:.3f} us")
        figure("iterations_per_cycle", iterations / simulated, 1)
    else:
        missing.append("iterations_per_cycle (fewer than two clock cycles)")
    if missing:
        raise MeasureError("not measured: " + ", ".join(missing))
    return 0


if __name__ == "__main__":
    sys.exit(run(measure))
