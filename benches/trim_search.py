"""Trip-point bisection, trim figures and an ngspice session in pipe mode."""
import re
import subprocess
import threading

MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
ERROR_WORDS = ("error", "fatal", "aborted", "timestep too small", "singular matrix",
               "no such", "failed to", "cannot open", "mismatched", "unable to")
MAX_HALVINGS = 16


class MeasurementError(Exception):
    pass


def monotonic(trial):
    """trial(level) that fails once the input stops rising with the bench level."""
    tried = {}

    def run(level):
        decision, vin = trial(level)
        tried[level] = vin
        inputs = [tried[key] for key in sorted(tried)]
        if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
            raise MeasurementError("the input does not rise with the bench level")
        return decision, vin
    return run


def halve(run, below, above, below_vin, above_vin):
    """One trial at the middle of the bracket, and the half that still holds the trip point."""
    middle = 0.5 * (below + above)
    decision, vin = run(middle)
    if decision:
        return below, middle, below_vin, vin
    return middle, above, vin, above_vin


def measures(lines):
    """The 'name = number' lines of ngspice output, by lower-case name.

    A name that ngspice reports as failed, or whose value is not a finite
    number, raises, since a failed meas keeps its old value.
    """
    found = {}
    for line in lines:
        lowered = line.strip().lower()
        if lowered.startswith("meas") and lowered.endswith("failed!"):
            raise MeasurementError(f"ngspice measure failed: {line.strip()}")
        match = MEASURE.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"garbled value for {name}: {line.strip()}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise MeasurementError(f"{name} is not finite")
        found[name] = value
    return found


def measure(lines, name):
    values = measures(lines)
    if name.lower() not in values:
        raise MeasurementError(f"ngspice printed no {name}")
    return values[name.lower()]


def logic_level(value, vdd, name):
    """A node read as a bit, which must sit near a rail."""
    if value > 0.8 * vdd:
        return True
    if value < 0.2 * vdd:
        return False
    raise MeasurementError(f"{name} at {value:.3f} V is no logic level")


def bisect(trial, low, high, steps, resolution=None):
    """Trip point of a decision by bisection on a bench level.

    trial(level) returns (decision, vin): the decision is True when the
    input is above the trip point, and vin is the input that the level set.
    The result is the mean of the two inputs that end closest on either
    side, with the mean of their levels. With a resolution, we stop before
    the last step once those two inputs lie within it. Where one side was
    never seen, we try that end of the bracket, and where it fails too, the
    other end, to tell a missed bracket from a swapped decision sense.
    """
    if not low < high or steps < 1:
        raise MeasurementError("bisection needs low below high and at least one step")
    if resolution is not None and not resolution > 0:
        raise MeasurementError("a resolution must be positive")
    run = monotonic(trial)

    below, above = low, high
    below_vin = above_vin = None
    for _ in range(steps):
        below, above, below_vin, above_vin = halve(run, below, above, below_vin, above_vin)
        if (resolution is not None and below_vin is not None and above_vin is not None
                and above_vin - below_vin <= resolution):
            break

    if below_vin is None:
        below = low
        decision, below_vin = run(low)
        if decision:
            if not run(high)[0]:
                raise MeasurementError("decision sense swapped: high at the low end, low at the high end")
            raise MeasurementError(f"trip point below the bracket, under {1e3 * below_vin:.1f} mV")
    if above_vin is None:
        above = high
        decision, above_vin = run(high)
        if not decision:
            if run(low)[0]:
                raise MeasurementError("decision sense swapped: high at the low end, low at the high end")
            raise MeasurementError(f"trip point above the bracket, over {1e3 * above_vin:.1f} mV")
    if resolution is not None and above_vin - below_vin > resolution:
        raise MeasurementError(f"bisection ended {1e3 * (above_vin - below_vin):.2f} mV wide, "
                               f"over its resolution of {1e3 * resolution:.2f} mV")
    return 0.5 * (below_vin + above_vin), 0.5 * (below + above)


def walk(trial, start, step, limit, resolution):
    """Trip point by steps from start until the decision turns, then bisection.

    trial is as for bisect. We step away from start in the direction that its
    decision points to, at most limit times, and bisect the last step down to
    the resolution. The result is the mean of the two inputs that end closest
    on either side, with the mean of their levels.
    """
    if not step > 0 or limit < 1:
        raise MeasurementError("a walk needs a positive step and at least one of them")
    if not resolution > 0:
        raise MeasurementError("a resolution must be positive")
    run = monotonic(trial)

    first, vin = run(start)
    direction = -1 if first else 1
    last = (start, vin)
    for _ in range(limit):
        level = last[0] + direction * step
        decision, vin = run(level)
        if decision != first:
            break
        last = (level, vin)
    else:
        side = "below" if first else "above"
        raise MeasurementError(f"no trip point within {limit} steps {side} the start, "
                               f"input {1e3 * last[1]:.1f} mV at the last")
    (below, below_vin), (above, above_vin) = sorted([last, (level, vin)])
    halvings = 0
    while above_vin - below_vin > resolution:
        if halvings == MAX_HALVINGS:
            raise MeasurementError(f"walk still {1e3 * (above_vin - below_vin):.2f} mV wide after "
                                   f"{MAX_HALVINGS} halvings, over its resolution of {1e3 * resolution:.2f} mV")
        halvings += 1
        below, above, below_vin, above_vin = halve(run, below, above, below_vin, above_vin)
    return 0.5 * (below_vin + above_vin), 0.5 * (below + above)


def trim_figures(thresholds, zero, final_code):
    """Printed figures in mV from the trip points in volts, by code.

    zero is the trip point at zero trim, code 16 with SRCH, which is also
    the untrimmed offset. The trim ranges reach from it to the thresholds at
    codes 0 and 31, and the span is the smaller range. The step is the mean
    over the 31 steps.
    """
    for code in (0, 31, final_code):
        if code not in thresholds:
            raise MeasurementError(f"no trip point at code {code}")
    lowest, highest = thresholds[0], thresholds[31]
    if not lowest < zero < highest:
        raise MeasurementError("the threshold does not rise with the trim code through zero trim")
    return {
        "offset_trimmed_mv": 1e3 * thresholds[final_code],
        "offset_untrimmed_mv": 1e3 * zero,
        "trim_span_mv": 1e3 * min(highest - zero, zero - lowest),
        "trim_step_mv": 1e3 * (highest - lowest) / 31,
        "trim_range_low_mv": 1e3 * (zero - lowest),
        "trim_range_high_mv": 1e3 * (highest - zero),
        "final_code": final_code,
    }


def code_from_bits(bits):
    """A trim code from its bits, MSB first."""
    if len(bits) != 5:
        raise MeasurementError(f"a trim code has 5 bits, not {len(bits)}")
    code = 0
    for bit in bits:
        code = 2 * code + int(bool(bit))
    return code


class Session:
    """One ngspice process in pipe mode, fed a command at a time.

    Each batch of commands is followed by an echo of a marker, and we read
    up to it, so every answer belongs to its own batch. The first answer
    also holds what ngspice printed while reading the deck. A watchdog ends
    a process that stops answering. Its hour is a safety net only, well past
    the run limit that signoff sets for a bench.
    """

    MARKER = "end_of_command"

    def __init__(self, deck, folder, log, timeout=3600):
        self.log = open(log, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.watchdog = threading.Timer(timeout, self.process.kill)
        self.watchdog.start()
        self.count = 0

    def read_until(self, marker):
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                return lines
            lines.append(line.rstrip("\n"))
        raise MeasurementError(f"ngspice ended before answering, exit {self.process.wait()}")

    def run(self, commands):
        """Output of a few commands, which must hold no error."""
        self.count += 1
        marker = f"{self.MARKER}_{self.count}"
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        lines = self.read_until(marker)
        for line in lines:
            lowered = line.lower()
            if any(word in lowered for word in ERROR_WORDS):
                raise MeasurementError(f"ngspice: {line.strip()}")
        return lines

    def close(self):
        self.watchdog.cancel()
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except OSError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()
