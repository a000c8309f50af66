"""Loop plant"""

import math
import random
import tomllib
import zlib
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

# The DAC's fixed leg in LSBs (spice/dac.sp): the line current is FIXED_LSB + code LSBs.
FIXED_LSB = 896


@dataclass
class LoopParams:
    period: float
    codes: list
    loop_delay: list
    output_delay: list
    loop_supply_gain: object = 0.0
    output_supply_gain: object = 0.0
    vdd: float = 0.70
    arbiter_offset: float = 0.0
    arbiter_band_zero: float = 1e-12
    arbiter_band_half: float = 10e-12
    settle_tau: float = 0.2e-9
    bit_delay: float = 0.1e-9
    wake_settle: float = 3 * 1.25e-9
    bias_start: float = 60e-9
    seed: int = 1
    # The replica path behind the line (d2s, driver, splitter, pad_emu, receiver), used only to place
    # the instant at which an edge is halfway through the line.
    after_line: float = 0.4e-9

    def __post_init__(self):
        self.period = float(self.period)
        self.seed = int(self.seed)
        self.codes = [int(code) for code in self.codes]
        self.loop_delay = [float(value) for value in self.loop_delay]
        self.output_delay = [float(value) for value in self.output_delay]
        if len(self.codes) < 3:
            raise ValueError(f"at least 3 measured codes are needed, got {len(self.codes)}")
        if any(b <= a for a, b in zip(self.codes, self.codes[1:])) or self.codes[0] < 0 or self.codes[-1] > 1023:
            raise ValueError(f"codes must rise within 0 to 1023: {self.codes}")
        for name in ("loop_delay", "output_delay"):
            values = getattr(self, name)
            if len(values) != len(self.codes):
                raise ValueError(f"{name} has {len(values)} values for {len(self.codes)} codes")
            if not all(math.isfinite(value) and value > 0 for value in values):
                raise ValueError(f"{name} holds a value that is not a positive delay: {values}")
        if any(b >= a for a, b in zip(self.loop_delay, self.loop_delay[1:])):
            raise ValueError(f"loop_delay must fall as the code rises: {self.loop_delay}")
        for name in ("loop_supply_gain", "output_supply_gain"):
            value = getattr(self, name)
            if isinstance(value, (list, tuple)):
                if len(value) != len(self.codes):
                    raise ValueError(f"{name} has {len(value)} values for {len(self.codes)} codes")
                setattr(self, name, [float(item) for item in value])
            else:
                setattr(self, name, float(value))
        for item in fields(self):
            value = getattr(self, item.name)
            if item.type is float:
                value = float(value)
                setattr(self, item.name, value)
            if isinstance(value, float) and not math.isfinite(value):
                raise ValueError(f"{item.name} is not a number")
        for name in ("period", "settle_tau", "wake_settle"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        for name in ("arbiter_band_zero", "arbiter_band_half", "bit_delay", "bias_start", "after_line"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative")

    @classmethod
    def from_toml(cls, path):
        """Parameters from a file whose [loop] table holds the fields in seconds, volts and hertz."""
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        if "loop" not in table:
            raise ValueError(f"{path} has no [loop] table")
        known = {item.name for item in fields(cls)}
        unknown = set(table["loop"]) - known
        if unknown:
            raise ValueError(f"{path} has unknown keys {sorted(unknown)}")
        return cls(**table["loop"])

    def to_dict(self):
        return {item.name: getattr(self, item.name) for item in fields(self)}

    def with_changes(self, **changes):
        return replace(self, **changes)


def fold(value, period):
    """Fold a phase into (-T/2, T/2]."""
    folded = math.fmod(value + period / 2, period)
    if folded <= 0:
        folded += period
    return folded - period / 2


def delay_fit(codes, delays):
    """Delay against a real code, fitted in 1/(FIXED_LSB + code), since the line's delay goes as one over its current."""
    fit = np.polyfit([1 / (FIXED_LSB + code) for code in codes], delays, 2)
    return lambda code: float(np.polyval(fit, 1 / (FIXED_LSB + code)))


def gain_fit(codes, gain):
    if isinstance(gain, list):
        return lambda code: float(np.interp(code, codes, gain))
    return lambda code: gain


def latency(params, periods, period=None):
    """Loop latency L in updates, the least L with (4L - 2 - N) T over bit delay plus one code's settling to half an LSB."""
    period = period or params.period
    need = params.bit_delay + params.settle_tau * math.log(2)
    for updates in range(1, 16):
        if (4 * updates - 2 - periods) * period > need:
            return updates
    raise ValueError("no latency under 16 updates")


class Curve:
    """Loop and output delay against code and supply, with a fixed shift of both."""

    def __init__(self, params, shift=0.0, squeeze=1.0):
        self.params = params
        self.shift = shift
        loop = delay_fit(params.codes, params.loop_delay)
        top = loop(1023)
        # A short line keeps the delay at code 1023 and scales the rest of the range
        self.loop_at = lambda code: top + (loop(code) - top) * squeeze
        self.output_at = delay_fit(params.codes, params.output_delay)
        self.loop_gain = gain_fit(params.codes, params.loop_supply_gain)
        self.output_gain = gain_fit(params.codes, params.output_supply_gain)

    def loop(self, code, vdd):
        return self.loop_at(code) + self.loop_gain(code) * (vdd - self.params.vdd) + self.shift

    def output(self, code, vdd):
        return self.output_at(code) + self.output_gain(code) * (vdd - self.params.vdd) + self.shift

    def range(self):
        return self.loop_at(0) - self.loop_at(1023)

    def step(self, code):
        code = min(max(code, 0), 1022)
        return self.loop_at(code) - self.loop_at(code + 1)

    def error(self, code, period):
        """Settled loop phase error at a code, folded into (-T/2, T/2]."""
        return fold(self.loop(code, self.params.vdd), period)

    def crossings(self, period, offset=0.0):
        """Codes, falling from 1023, where the settled phase error crosses the arbiter's zero from early to late."""
        found = []
        previous = fold(self.loop(1023, self.params.vdd) - offset, period)
        for code in range(1022, -1, -1):
            error = fold(self.loop(code, self.params.vdd) - offset, period)
            if previous <= 0 < error and error - previous < period / 2:
                found.append(code if abs(error) < abs(previous) else code + 1)
            previous = error
        return found


class Current:
    """Line current in LSBs (FIXED_LSB + code) against time: piecewise settling after code changes, standby and wake."""

    def __init__(self, params):
        self.params = params
        self.segments = []
        self.wake_until = -math.inf
        self.wake_tau = params.settle_tau

    def start(self, time, code):
        self.segments = [(time, FIXED_LSB + code, FIXED_LSB + code, self.params.settle_tau)]

    def at(self, time):
        for start, initial, target, tau in reversed(self.segments):
            if start <= time:
                return target + (initial - target) * math.exp(-(time - start) / tau)
        return 0.0

    def set_code(self, time, code):
        # A code change during wake keeps the wake's slower approach
        tau = self.wake_tau if time < self.wake_until else self.params.settle_tau
        self.segments.append((time, self.at(time), FIXED_LSB + code, tau))
        self.trim(time)

    def off(self, time):
        self.segments.append((time, 0.0, 0.0, self.params.settle_tau))
        self.trim(time)

    def wake(self, time, code):
        # The current rises from zero and is within one LSB of its target after wake_settle
        target = FIXED_LSB + code
        self.wake_tau = self.params.wake_settle / math.log(target)
        self.wake_until = time + self.params.wake_settle
        self.segments.append((time, 0.0, target, self.wake_tau))
        self.trim(time)

    def trim(self, time):
        # Keep the segments that an edge still in the loop can see
        horizon = time - 20e-9
        while len(self.segments) > 2 and self.segments[1][0] < horizon:
            self.segments.pop(0)


class Arbiter:
    """Early or late from the fb edge's delay after ref, random inside the unsettled bands."""

    def __init__(self, params, period, seed):
        self.params = params
        self.period = period
        self.random = random.Random(seed)
        self.random_decisions = 0

    def decide(self, error):
        """late when fb follows ref, so error is the fb-after-ref delay; None means no fb edge."""
        if error is None:
            # With no fb edge the grant always goes to ref, which reads as late
            return 1
        position = fold(error - self.params.arbiter_offset, self.period)
        if abs(position) < self.params.arbiter_band_zero / 2 or \
                abs(position) > self.period / 2 - self.params.arbiter_band_half / 2:
            self.random_decisions += 1
            return self.random.randint(0, 1)
        return 1 if position > 0 else 0


def case_seed(seed, name):
    return (int(seed) * 1000003 + zlib.crc32(name.encode())) & 0x7FFFFFFF


class Plant:
    """Delays seen by the edges that reach the arbiter and the output, edge by edge."""

    def __init__(self, params, period, shift=0.0, squeeze=1.0, name="case"):
        self.params = params
        self.period = period
        self.curve = Curve(params, shift, squeeze)
        self.current = Current(params)
        self.arbiter = Arbiter(params, period, case_seed(params.seed, name))
        self.ripple = None
        self.bias_ready = -math.inf

    def vdd(self, time):
        if self.ripple is None:
            return self.params.vdd
        peak, frequency, start = self.ripple
        if time < start:
            return self.params.vdd
        return self.params.vdd + peak * math.sin(2 * math.pi * frequency * (time - start))

    def code_at(self, time):
        """Effective code from the line current, or None when the line passes no clock."""
        if time < self.bias_ready:
            return None
        code = self.current.at(time) - FIXED_LSB
        return None if code < 0 else min(code, 1023.0)

    def loop_delay(self, ref_time):
        """Delay of the fb edge that arrives near ref_time, taking the code in force when the edge was halfway
        through the line. None when the line passed no clock then."""
        delay = self.curve.loop(self.code_at(ref_time) or 0.0, self.params.vdd)
        for _ in range(2):
            middle = ref_time - (delay + self.params.after_line) / 2
            code = self.code_at(middle)
            if code is None:
                return None
            delay = self.curve.loop(code, self.vdd(middle))
        return delay

    def decision(self, ref_time):
        return self.arbiter.decide(self.loop_delay(ref_time))

    def output_error(self, ref_time):
        """dll_clk's phase error against the input clock edge at ref_time, folded."""
        delay = self.curve.output(self.code_at(ref_time) or 0.0, self.params.vdd)
        middle = ref_time - delay / 2
        code = self.code_at(middle)
        if code is None:
            return None
        return fold(self.curve.output(code, self.vdd(middle)), self.period)


def load_params(path):
    return LoopParams.from_toml(Path(path))
