# Waveform records and clock decoding

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8


class MeasureError(Exception):
    pass


class OneLineParser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(f"bad arguments: {message}")


def progress(message):
    print(message, file=sys.stderr, flush=True)


def run(main):
    name = Path(sys.argv[0]).name
    try:
        code = main(sys.argv[1:])
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr, flush=True)
        return 1
    return code or 0


def figure(name, value, decimals=None):
    if decimals is None:
        print(f"{name} = {int(value)}", flush=True)
    else:
        print(f"{name} = {value + 0.0:.{decimals}f}", flush=True)


# Run one ngspice deck in its own folder and read back its "name = value" lines
def simulate_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small", done.stdout):
        raise MeasureError(f"ngspice failed on {name}, see {log}")
    values = {}
    for key, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout):
        values[key.lower()] = float(value)
    return values


# Find files and the supply
def locate(name, default=None):
    folder = os.environ.get("SIGNOFF_DIR")
    if name is None:
        if not folder:
            raise MeasureError(f"SIGNOFF_DIR is not set and no file was given for {default}")
        return Path(folder) / default

    # Look for a bare file name in the run folder, and take any other path as given
    path = Path(name)
    if folder and not path.is_absolute() and path.parent == Path("."):
        return Path(folder) / path
    return path


def supply(argument):
    text = argument if argument is not None else os.environ.get("SIGNOFF_VDD")
    if text is None or text == "":
        raise MeasureError("no supply: set SIGNOFF_VDD or pass --vdd")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"supply {text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"supply {text!r} is not a positive voltage")
    return vdd


def measure_arguments(description, default_file):
    parser = OneLineParser(description=description)
    parser.add_argument("file", nargs="?", help=f"wrdata record, default $SIGNOFF_DIR/{default_file}")
    parser.add_argument("--vdd", help="supply in volts, default $SIGNOFF_VDD")
    return parser


# Read records
def normal_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


# Read the run's cost from the ngspice log
def total_iterations(path):
    """Newton iterations of the whole run (rusage totiter) from the ngspice log."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file, so the iteration count is unknown") from None
    found = re.findall(r"^Total iterations = (\d+)\s*$", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"{path}: no 'Total iterations' line from rusage")
    return int(found[-1])


class Record:
    def __init__(self, path, names, columns):
        self.path = path
        self.names = names
        self.columns = columns
        self.scale = columns[names[0]]

    def __getitem__(self, name):
        return self.columns[name]

    def __len__(self):
        return len(self.scale)


def read_record(path, needed, scale="time"):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty record")

    # Check the header
    header_number, header = lines[0]
    names = [normal_name(name) for name in header.split()]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}:{header_number}: the first line holds numbers, not column names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:{header_number}: a column name repeats")
    if scale is not None and names[0] != scale:
        raise MeasureError(f"{path}:{header_number}: first column is {names[0]!r}, expected {scale!r}")
    missing = [name for name in needed if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    # Split the rows
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: record too short ({len(rows)} rows)")
    fields = []
    for number, line in rows:
        parts = line.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{number}: {len(parts)} fields, expected {len(names)}")
        fields.extend(parts)

    # Convert, and look for the bad line only when that fails
    try:
        values = np.array(fields, dtype=float).reshape(len(rows), len(names))
    except ValueError:
        for number, line in rows:
            for part in line.split():
                try:
                    float(part)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: {part!r} is not a number") from None
        raise MeasureError(f"{path}: unparsable record")
    finite = np.isfinite(values)
    if not finite.all():
        row = int(np.flatnonzero(~finite.all(axis=1))[0])
        raise MeasureError(f"{path}:{rows[row][0]}: value is not finite")

    # Check the scale
    steps = np.diff(values[:, 0])
    if (steps < 0).any():
        row = int(np.flatnonzero(steps < 0)[0]) + 1
        raise MeasureError(f"{path}:{rows[row][0]}: {names[0]} goes backwards")
    if values[-1, 0] <= values[0, 0]:
        raise MeasureError(f"{path}: {names[0]} does not advance")

    columns = {name: values[:, index] for index, name in enumerate(names)}
    return Record(path, names, columns)


# Find levels and crossings
def logic(value, vdd):
    if value < LOW_FRACTION * vdd:
        return 0
    if value > HIGH_FRACTION * vdd:
        return 1
    return None


def bus(values, vdd):
    """Levels, most significant first, as an integer, or None if any is unknown."""
    word = 0
    for value in values:
        level = logic(value, vdd)
        if level is None:
            return None
        word = (word << 1) | level
    return word


def bits_text(values, vdd):
    text = ""
    for value in values:
        level = logic(value, vdd)
        text += "x" if level is None else str(level)
    return text


def crossings(time, values, threshold, direction=None):
    """Times of the crossings of threshold and the index of the last sample before each."""
    above = values > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rise":
        index = index[above[index + 1]]
    elif direction == "fall":
        index = index[~above[index + 1]]
    elif direction is not None:
        raise ValueError(direction)
    start, end = values[index], values[index + 1]
    times = time[index] + (threshold - start) * (time[index + 1] - time[index]) / (end - start)
    return times, index


def at(time, values, when):
    return float(np.interp(when, time, values))


# Split the clock into cycles
class Cycle:
    def __init__(self, number, rise, rise_index, fall, fall_index, next_rise, next_rise_index):
        self.number = number
        self.rise = rise
        self.rise_index = rise_index
        self.fall = fall
        self.fall_index = fall_index
        self.next_rise = next_rise
        self.next_rise_index = next_rise_index

    @property
    def complete(self):
        return self.next_rise is not None


def clock_cycles(record, vdd, name="clk"):
    """Cycles from each rising edge to the next, each with its falling edge in between."""
    time = record.scale
    rises, rise_indices = crossings(time, record[name], vdd / 2, "rise")
    falls, fall_indices = crossings(time, record[name], vdd / 2, "fall")
    cycles = []
    for number, rise in enumerate(rises):
        after = int(np.searchsorted(falls, rise, side="right"))
        if after == len(falls):
            break
        if number + 1 < len(rises):
            next_rise, next_index = float(rises[number + 1]), int(rise_indices[number + 1])
        else:
            next_rise, next_index = None, None
        cycles.append(Cycle(number, float(rise), int(rise_indices[number]),
                            float(falls[after]), int(fall_indices[after]), next_rise, next_index))
    if not cycles:
        raise MeasureError(f"{record.path}: no clock cycle, {name} never rises and then falls")
    return cycles


# Track written words
class Memory:
    def __init__(self):
        self.words = {}

    def write(self, word, data):
        self.words[word] = data

    def read(self, word):
        return self.words.get(word)


def word_names(prefix, width):
    """Bus column names, most significant first."""
    return [f"{prefix}{bit}" for bit in reversed(range(width))]
