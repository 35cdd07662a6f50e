# Synthetic bench records

# This module generates every waveform record that the measurement tests read. The tests write
# the records into their own temporary folders, so no generated record is committed.

import numpy as np

PERIOD = 4e-6
HALF = PERIOD / 2
FIRST_RISE = 1e-6
RAMP = 10e-9
LAUNCH = 40e-9
GRID = 250e-9


def rise_time(cycle):
    return FIRST_RISE + cycle * PERIOD


def fall_time(cycle):
    return rise_time(cycle) + HALF


class Wave:
    """A level set by centred ramps, plus any number of piecewise-linear parts added to it."""

    def __init__(self, initial=0.0):
        self.initial = initial
        self.steps = []
        self.parts = []

    def step(self, when, value, ramp=RAMP):
        self.steps.append((when, value, ramp))

    def add(self, points):
        self.parts.append(sorted(points))

    def pulse(self, start, end, height, ramp=RAMP):
        self.add([(start - ramp / 2, 0.0), (start + ramp / 2, height),
                  (end - ramp / 2, height), (end + ramp / 2, 0.0)])

    def components(self):
        points = [(0.0, self.initial)]
        value = self.initial
        for when, target, ramp in sorted(self.steps):
            points += [(when - ramp / 2, value), (when + ramp / 2, target)]
            value = target
        return [points] + self.parts

    def times(self):
        return [when for part in self.components() for when, _ in part]

    def sample(self, axis):
        total = np.zeros_like(axis)
        for part in self.components():
            total += np.interp(axis, [when for when, _ in part], [value for _, value in part])
        return total


def write_record(path, waves, end, names, grid=GRID, drop=()):
    """Write an ngspice wrdata record (wr_singlescale, wr_vecnames) of the named waves up to end."""
    axis = set(np.arange(0.0, end, grid).tolist()) | {0.0, end}
    for name in names:
        axis |= {when for when in waves[name].times() if 0.0 <= when <= end}
    axis = np.array(sorted(axis))
    kept = [name for name in names if name not in drop]
    columns = [axis] + [waves[name].sample(axis) for name in kept]
    lines = [" " + " ".join(f"{name:<20}" for name in ["time"] + kept)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def garble(path, line, text):
    """Replace one line (counted from 1, the header being line 1) of a record."""
    lines = path.read_text().splitlines()
    lines[line - 1] = text
    path.write_text("\n".join(lines) + "\n")


def write_curves(path, vin, vout1, vout2, names=("v-sweep", "vout1", "vout2")):
    lines = [" " + " ".join(f"{name:<20}" for name in names)]
    for row in zip(vin, vout1, vout2):
        lines.append(" " + " ".join(f"{value: .12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def inverter(vin, start, stop, vdd, low=0.0, high=None):
    """Piecewise-linear inverter: high below start, low above stop, a straight drop between."""
    return np.interp(vin, [start, stop], [vdd if high is None else high, low])


# Build macro records
MACRO_NAMES = (["clk", "ready", "cal_fail", "code0", "code1", "code2", "ce", "we"]
               + [f"a{bit}" for bit in range(5)] + [f"d{bit}" for bit in range(8)]
               + [f"q{bit}" for bit in range(8)] + ["sae0", "sae1"]
               + [f"bl{column}" for column in range(16)] + [f"blb{column}" for column in range(16)]
               + [f"wl{row}" for row in range(16)])


class MacroBench:
    """Cycles of the core bus as the calibration logic drives it, and the macro's answers."""

    def __init__(self, vdd=0.5, launch=LAUNCH):
        self.vdd = vdd
        self.launch = launch
        self.cycles = []
        self.state = {"ready": 0, "cal_fail": 0, "code": 0}
        self.extra = []

    def cycle(self, **fields):
        entry = {"ce": 0, "we": 0, "word": 0, "data": 0}
        entry.update(self.state)
        entry.update(fields)
        for key in self.state:
            self.state[key] = entry[key]
        self.cycles.append(entry)
        return len(self.cycles) - 1

    def idle(self, count=1, **fields):
        for _ in range(count):
            self.cycle(**fields)

    def write(self, word, data, **fields):
        return self.cycle(ce=1, we=1, word=word, data=data, **fields)

    def read(self, word, **fields):
        return self.cycle(ce=1, we=0, word=word, **fields)

    def calibrate(self, results, data=0x55, first=0):
        """Four cycles a code from code first up; a False result returns a wrong bit on the first read."""
        for code, good in enumerate(results, first):
            self.write(31, data, code=code)
            self.read(31, code=code, flip=0 if good else 0x01)
            self.write(31, data ^ 0xFF, code=code)
            self.read(31, code=code)

    def lock(self, code, cal_fail=0):
        self.idle(ready=1, code=code, cal_fail=cal_fail)

    def pulse(self, name, start, end, height=None):
        self.extra.append((name, start, end, height))

    def save(self, path, end=None, drop=()):
        vdd = self.vdd
        waves = {name: Wave(vdd if name.startswith("bl") else 0.0) for name in MACRO_NAMES}
        count = len(self.cycles)

        # Draw the clock, with the edge that closes the last cycle
        for cycle in range(count + 1):
            waves["clk"].step(rise_time(cycle), vdd)
            if cycle < count:
                waves["clk"].step(fall_time(cycle), 0.0)
        if end is None:
            end = rise_time(count) + 0.5e-6

        levels = {}

        def drive(name, when, level):
            if levels.get(name, 0) != level:
                waves[name].step(when, vdd * level)
                levels[name] = level

        memory = {}
        q = [0.0] * 8
        for number, entry in enumerate(self.cycles):
            rise, fall, next_rise = rise_time(number), fall_time(number), rise_time(number + 1)
            launch = rise + self.launch

            # Drive the core bus and logic outputs
            for name in ("ce", "we", "ready", "cal_fail"):
                drive(name, launch, entry[name])
            for bit in range(5):
                drive(f"a{bit}", launch, (entry["word"] >> bit) & 1)
            for bit in range(8):
                drive(f"d{bit}", launch, (entry["data"] >> bit) & 1)
            for bit in range(3):
                drive(f"code{bit}", launch, (entry["code"] >> bit) & 1)
            if not entry["ce"]:
                continue

            # Raise the row wordline for the low half
            word = entry["word"]
            row, select = word >> 1, word & 1
            waves[f"wl{row}"].pulse(fall + 100e-9, next_rise + 20e-9, vdd)
            sense = fall + entry.get("sae_delay", 1.0e-6)
            if entry["we"]:
                memory[word] = entry["data"]
                waves[f"sae{1 - select}"].pulse(sense, next_rise + 20e-9, vdd)
                continue

            # Fire the sense amplifiers and pull the bitlines
            for group in entry.get("sae", (0, 1)):
                waves[f"sae{group}"].pulse(sense, next_rise + 20e-9, vdd)
            for column in range(16):
                stored = (memory.get(2 * row + (column & 1), 0) >> (column >> 1)) & 1
                swing = entry.get("column_swings", {}).get(column, entry.get("swing", 0.2))
                line = f"blb{column}" if stored else f"bl{column}"
                waves[line].add([(fall + 100e-9, 0.0), (sense, -swing),
                                  (next_rise + 100e-9, -swing), (next_rise + 300e-9, 0.0)])

            # Move the output latch
            returned = entry.get("returned", memory.get(word, 0) ^ entry.get("flip", 0))
            access = entry.get("access", 1.1e-6)
            for bit in range(8):
                target = vdd * ((returned >> bit) & 1)
                if bit in entry.get("mid_bits", ()):
                    target = vdd / 2
                delay = access.get(bit, 1.1e-6) if isinstance(access, dict) else access
                if target != q[bit]:
                    waves[f"q{bit}"].step(fall + delay, target, 20e-9)
                    q[bit] = target

        for name, start, stop, height in self.extra:
            waves[name].pulse(start, stop, vdd if height is None else height)
        return write_record(path, waves, end, MACRO_NAMES, drop=drop)


def standard_macro(vdd=0.5, locked=2, launch=LAUNCH):
    """Code 0 fails, code 1 passes, the given code is locked, then three writes and three reads."""
    bench = MacroBench(vdd, launch)
    bench.idle()
    bench.calibrate([False, True])
    bench.lock(locked)
    bench.write(31, 0x55)
    bench.write(30, 0xAA)
    bench.write(3, 0x0F)
    return bench


# Build power records
POWER_NAMES = (["clk", "ready", "cal_fail", "window", "ce", "we"]
               + [f"a{bit}" for bit in range(5)] + [f"d{bit}" for bit in range(8)]
               + [f"q{bit}" for bit in range(8)] + ["i_vdd", "i_vdda"])


class PowerBench:
    """User requests, each sampled at one rising edge, and the macro's currents."""

    def __init__(self, vdd=0.5, ready_edge=2):
        self.vdd = vdd
        self.ready_edge = ready_edge
        self.requests = {}
        self.window = None
        self.current = {"i_vdd": Wave(), "i_vdda": Wave()}
        self.bus_at_edge = False
        self.events = []
        self.extra = []

    def request(self, edge, word=0, data=0, write=False, enable=True, **fields):
        self.requests[edge] = dict(ce=int(enable), we=int(write), word=word, data=data, **fields)

    def set_window(self, first_edge, cycles=32, launch=LAUNCH):
        """Drive the window with the requests, so that edges first_edge on see it high."""
        self.window = (rise_time(first_edge - 1) + launch, rise_time(first_edge - 1 + cycles) + launch)

    def level(self, name, when, value):
        self.events.append((name, when, value))

    def pulse(self, name, start, end, height):
        self.extra.append((name, start, end, height))

    def save(self, path, edges, end=None, drop=()):
        vdd = self.vdd
        waves = {name: Wave() for name in POWER_NAMES}
        waves.update(self.current)
        for edge in range(edges + 1):
            waves["clk"].step(rise_time(edge), vdd)
            waves["clk"].step(fall_time(edge), 0.0)
        if end is None:
            end = rise_time(edges) + 1e-6

        # Raise ready just after the edge before the first edge that sees it
        waves["ready"].step(rise_time(self.ready_edge - 1) + LAUNCH, vdd)
        if self.window:
            waves["window"].pulse(self.window[0], self.window[1], vdd)
        for name, when, value in self.events:
            waves[name].step(when, value)
        for name, start, stop, height in self.extra:
            waves[name].pulse(start, stop, height)

        levels = {}

        def drive(name, when, level):
            if levels.get(name, 0) != level:
                waves[name].step(when, vdd * level)
                levels[name] = level

        # Drive the user bus and the output latch
        memory = {}
        q = [0] * 8
        for edge in sorted(self.requests):
            entry = self.requests[edge]
            when = rise_time(edge - 1) + RAMP / 2 if self.bus_at_edge else fall_time(edge - 1)
            drive("ce", when, entry["ce"])
            drive("we", when, entry["we"])
            for bit in range(5):
                drive(f"a{bit}", when, (entry["word"] >> bit) & 1)
            for bit in range(8):
                drive(f"d{bit}", when, (entry["data"] >> bit) & 1)
            later = self.requests.get(edge + 1)
            if later is None:
                drive("ce", fall_time(edge), 0)
            if not entry["ce"] or edge < self.ready_edge:
                continue
            if entry["we"]:
                memory[entry["word"]] = entry["data"]
                continue
            returned = entry.get("returned", memory.get(entry["word"], 0))
            for bit in range(8):
                level = (returned >> bit) & 1
                if level != q[bit]:
                    waves[f"q{bit}"].step(fall_time(edge) + 1.1e-6, vdd * level, 20e-9)
                    q[bit] = level
        return write_record(path, waves, end, POWER_NAMES, drop=drop)


def standard_power(vdd=0.5):
    """All 32 words written after ready, then 32 window cycles with 8 writes and 8 reads."""
    bench = PowerBench(vdd)
    for word in range(32):
        bench.request(2 + word, word=word, data=(word * 37 + 11) & 0xFF, write=True)
    first = 2 + 32 + 2
    for slot in range(16):
        word = (slot * 7 + 3) % 32
        if slot % 2:
            bench.request(first + 2 * slot, word=word)
        else:
            bench.request(first + 2 * slot, word=word, data=(slot * 53 + 5) & 0xFF, write=True)
    bench.set_window(first)
    return bench, first
