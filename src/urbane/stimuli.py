# -----------------------------------------------------------------------------
# stimuli.py   Token sequencer, settings loader and PWL writer
# -----------------------------------------------------------------------------
# Models of architecture section 3, clock by clock. The loader shifts one bit
# a clock of the sequencer. Registers take their new values at the edge that
# starts a clock, from the values during the clock before.

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# -----------------------------------------------------------------------------
# Sequence
# -----------------------------------------------------------------------------

SLOT_CLOCKS     = 32
SLOTS           = 3
CYCLE           = SLOT_CLOCKS * SLOTS
CODE_CLOCK      = SLOT_CLOCKS
CATHODIC_CLOCKS = 5
ANODIC_CLOCKS   = 20

CONTROLS = ("HOLD", "CATH", "ANOD", "SRC1", "SRC2", "RET1", "RET2", "DUM", "SHORT")
RETURNS  = ("RET1", "RET2")
SOURCES  = ("SRC1", "SRC2")
CODES    = {"threshold": ("T0", "T1", "T2"),
            "gain":      ("G0", "G1", "G2", "G3"),
            "offset":    ("O0", "O1", "O2")}
CODE_INPUTS = tuple(bit for bits in CODES.values() for bit in bits)

SHORT_STATE = frozenset({"DUM", "RET2", "SHORT"})

# state table, clocks 0 to 31
_TABLE = (
    (range(0, 1),   {"HOLD", "DUM", "RET2"}),
    (range(1, 2),   {"HOLD", "CATH", "DUM", "RET2"}),
    (range(2, 7),   {"HOLD", "CATH", "SRC2", "RET1"}),
    (range(7, 8),   {"HOLD", "CATH", "DUM", "RET1"}),
    (range(8, 10),  {"HOLD", "DUM", "RET1"}),
    (range(10, 11), {"HOLD", "ANOD", "DUM", "RET1"}),
    (range(11, 31), {"HOLD", "ANOD", "SRC1", "RET2"}),
    (range(31, 32), {"HOLD", "ANOD", "DUM", "RET2"}),
)

# frame words, in the order sent
START      = (1, 1, 1, 0, 1, 0, 1, 0, 1, 1, 1)
STOP       = (0, 0, 0, 1, 0, 1, 0, 1, 0, 0, 0)
LEAD_ZEROS = 64
CHANNELS   = 3
FIELDS     = (("offset", 3), ("gain", 4), ("threshold", 3))
CHANNEL_BITS = sum(width for _, width in FIELDS)

# -----------------------------------------------------------------------------
# Limits of the stimuli (architecture section 3)
# -----------------------------------------------------------------------------

CLOCK_HZ    = (50e3, 200e3)
EDGE_S      = (5e-9, 20e-9)
DELAY_S     = (20e-9, 50e-9)
SHORT_LEAST = 64
DELAY_NAMES = ("new return to old return delay",
               "old return to source switch delay",
               "make-before-break overlap with DUM")

LIMITS_TEXT = (
    ("Clock frequency",                       "50 kHz to 200 kHz"),
    ("SHORT clocks between two sequences",    "64 or more"),
    ("HOLD rises, falls",                     "at the edges of clocks 0 and 32"),
    ("Control rise and fall time, 10 to 90 %", "5 ns to 20 ns"),
    ("New return to old return delay",        "20 ns to 50 ns"),
    ("Old return to source switch delay",     "20 ns to 50 ns"),
    ("Make-before-break overlap with DUM",    "20 ns to 50 ns"),
    ("Phase end, DUM closes after the edge",  "the start's return-to-source delays"),
    ("Code inputs stable before CATH or ANOD", "one clock"),
    ("Code inputs change",                    "only at the start of clock 32"),
)

# input range (architecture section 2.4)
INPUT_A = (0.0, 2e-6)

# moving input, mid-swing midway between the phase centres (clocks 4.5, 21)
SLOPES      = {"rising": 1, "falling": -1}
MID_SWING   = 12.75

# hand values of the references and the load (architecture section 1)
I_THRESHOLD = 2e-6
I_OFFSET    = 20e-9
LOAD_OHM    = 10e3
LOAD_FARAD  = 100e-9

# short switch on resistance at tt, 37 C and 10 mV (doc/review_cases.md, case 3)
SHORT_SWITCH_OHM = 940.0


class StimulusError(ValueError):
    """A stimulus outside a limit, or a settings file that can't be used."""


# -----------------------------------------------------------------------------
# Patient settings
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Setting:
    threshold: int = 0
    gain:      int = 0
    offset:    int = 0

    def __post_init__(self):
        for name, width in FIELDS:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int):
                raise StimulusError(f"{name} code {value!r} is not a whole number")
            if not 0 <= value < 1 << width:
                raise StimulusError(f"{name} code {value} is outside 0 to {(1 << width) - 1}")

    def bits(self):
        """The channel's ten data bits in the order sent, each field MSB first."""
        out = []
        for name, width in FIELDS:
            value = getattr(self, name)
            out += [(value >> k) & 1 for k in reversed(range(width))]
        return out

    @classmethod
    def from_bits(cls, bits):
        values, k = {}, 0
        for name, width in FIELDS:
            value = 0
            for bit in bits[k:k + width]:
                value = value << 1 | bit
            values[name] = value
            k += width
        return cls(**values)

    def levels(self):
        """Code input levels, 1 for high."""
        return {bit: (getattr(self, name) >> k) & 1
                for name, bits in CODES.items() for k, bit in enumerate(bits)}

    def anodic_current(self, input_current):
        """I_AN = M_T I_T + M_G (I_IN - M_O I_O), with the diode current floored at zero."""
        return (self.threshold * I_THRESHOLD
                + self.gain * max(0.0, input_current - self.offset * I_OFFSET))


def frame(settings, channels=CHANNELS):
    """A whole frame: 64 zeros, start, the data of every channel, stop."""
    settings = list(settings) + [Setting()] * (channels - len(settings))
    if len(settings) != channels:
        raise StimulusError(f"frame: {len(settings)} settings for {channels} channels")
    data = [bit for setting in settings for bit in setting.bits()]
    return [0] * LEAD_ZEROS + list(START) + data + list(STOP)


# -----------------------------------------------------------------------------
# Token ring
# -----------------------------------------------------------------------------

class TokenRing:
    """Slot registers chained into one shift register. The input takes the NOR
    of every bit but the last, so the ring has 96 states a cycle. A NOR that
    also took the last bit would add an all-zero 97th state."""

    def __init__(self, bits=None, slots=SLOTS):
        self.length = slots * SLOT_CLOCKS
        self.bits = list(bits) if bits is not None else [0] * self.length
        if len(self.bits) != self.length:
            raise StimulusError(f"ring: {len(self.bits)} bits for {slots} slots")

    def step(self):
        feed = 0 if any(self.bits[:-1]) else 1
        self.bits = [feed] + self.bits[:-1]

    def tokens(self):
        return [k for k, bit in enumerate(self.bits) if bit]

    def channel_clock(self, slot=0):
        """Clock of the channel in slot, 0 to 95, or None while the ring holds
        no token or several and the channel rests."""
        tokens = self.tokens()
        if len(tokens) != 1:
            return None
        return (tokens[0] - slot * SLOT_CLOCKS) % self.length


def state(clock):
    """High control inputs of a channel clock; None rests in SHORT."""
    if clock is not None:
        for clocks, high in _TABLE:
            if clock in clocks:
                return frozenset(high)
    return SHORT_STATE


# -----------------------------------------------------------------------------
# Loader
# -----------------------------------------------------------------------------

class Loader:
    """Data register with the start detector at its far end (index 0) and the
    stop detector at its input end, a frame register and the patient register."""

    def __init__(self, channels=CHANNELS):
        self.channels = channels
        self.data_bits = channels * CHANNEL_BITS
        self.register = [0] * (LEAD_ZEROS + len(START) + self.data_bits + len(STOP))
        self.frame = [0] * self.data_bits
        self.patient = [0] * self.data_bits

    def shift(self, bit):
        if bit not in (0, 1):
            raise StimulusError(f"loader: serial bit {bit!r} is not 0 or 1")
        self.register = self.register[1:] + [bit]

    def load_data(self):
        start = LEAD_ZEROS + len(START)
        return (not any(self.register[:LEAD_ZEROS])
                and tuple(self.register[LEAD_ZEROS:start]) == START
                and tuple(self.register[-len(STOP):]) == STOP)

    def data(self):
        start = LEAD_ZEROS + len(START)
        return self.register[start:start + self.data_bits]

    def setting(self, slot=0, register=None):
        bits = self.patient if register is None else register
        return Setting.from_bits(bits[slot * CHANNEL_BITS:(slot + 1) * CHANNEL_BITS])


# -----------------------------------------------------------------------------
# Clock-by-clock run of sequencer and loader
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Clock:
    index:   int
    channel: int | None
    high:    frozenset
    setting: Setting
    load:    bool


def run(serial, clocks, slot=0, slots=SLOTS, channels=CHANNELS, idle=0):
    """Clocks 0 to clocks - 1 from power-up. serial gives the loader's input
    bit of each clock; the line idles at idle after it."""
    serial = list(serial)
    ring, loader = TokenRing(slots=slots), Loader(channels)
    out, load = [], False
    for n in range(clocks):
        if n:
            ring.step()
            before = list(loader.frame)
            if load:
                loader.frame = loader.data()
            if ring.channel_clock(slot) == CODE_CLOCK:
                loader.patient = before
        loader.shift(serial[n] if n < len(serial) else idle)
        load = loader.load_data()
        channel = ring.channel_clock(slot)
        out.append(Clock(n, channel, state(channel), loader.setting(slot), load))
    return out


# -----------------------------------------------------------------------------
# Timing and limits
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    clock_hz: float
    edge_s:   float
    delays_s: tuple

    @property
    def period(self):
        return 1.0 / self.clock_hz

    @property
    def ramp(self):
        """Full linear ramp whose 10 to 90 % time is the edge."""
        return self.edge_s / 0.8


def _outside(value, limits):
    low, high = limits
    return not low * (1 - 1e-9) <= value <= high * (1 + 1e-9)


def check_timing(timing):
    if _outside(timing.clock_hz, CLOCK_HZ):
        raise StimulusError(f"clock frequency {timing.clock_hz / 1e3:g} kHz is outside "
                            "the limit of 50 kHz to 200 kHz")
    if _outside(timing.edge_s, EDGE_S):
        raise StimulusError(f"control rise and fall time {timing.edge_s * 1e9:g} ns is "
                            "outside the limit of 5 ns to 20 ns")
    if len(timing.delays_s) != len(DELAY_NAMES):
        raise StimulusError(f"delays: {len(timing.delays_s)} given, "
                            f"{len(DELAY_NAMES)} needed ({', '.join(DELAY_NAMES)})")
    for name, delay in zip(DELAY_NAMES, timing.delays_s):
        if _outside(delay, DELAY_S):
            raise StimulusError(f"{name} {delay * 1e9:g} ns is outside the limit "
                                "of 20 ns to 50 ns")


def check_sequence(clocks):
    """Limits that the sequence of clock states must hold."""
    sequence_ended, short_count = None, 0
    for k in range(1, len(clocks)):
        before, after = clocks[k - 1], clocks[k]
        enters_short = before.high != SHORT_STATE and after.high == SHORT_STATE
        leaves_short = before.high == SHORT_STATE and after.high != SHORT_STATE
        if before.setting != after.setting and not enters_short:
            raise StimulusError(f"code inputs change at clock {after.index}, not at the "
                                "start of clock 32: code inputs change only at the "
                                "start of clock 32")
        if ("HOLD" in before.high) != ("HOLD" in after.high):
            rises = "HOLD" in after.high
            if (rises and not leaves_short) or (not rises and not enters_short):
                raise StimulusError(f"HOLD {'rises' if rises else 'falls'} at clock "
                                    f"{after.index}: HOLD rises and falls only at the "
                                    "edges of clocks 0 and 32")
        if enters_short:
            sequence_ended, short_count = after.index, 0
        if after.high == SHORT_STATE:
            short_count += 1
        if leaves_short and sequence_ended is not None and short_count < SHORT_LEAST:
            raise StimulusError(f"{short_count} SHORT clocks between the sequences "
                                f"ending at clock {sequence_ended - 1} and starting at "
                                f"clock {after.index}: SHORT clocks between two "
                                "sequences must be 64 or more")


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def edge_offsets(before, after, delays):
    """Offset from the clock edge of every control input that changes there.
    A drive start swaps the returns, then closes the source, then opens DUM;
    a drive end closes DUM and opens the source one overlap later."""
    d_return, d_source, d_overlap = delays
    rising, falling = after - before, before - after
    offsets = {name: 0.0 for name in rising | falling}
    new_returns = [n for n in RETURNS if n in rising]
    old_returns = [n for n in RETURNS if n in falling]
    if old_returns and not new_returns:
        raise StimulusError(f"{old_returns[0]} opens with no new return closing")
    for name in old_returns:
        offsets[name] = d_return
    for name in SOURCES:
        if name in rising:
            if not (new_returns and old_returns and "DUM" in falling):
                raise StimulusError(f"{name} closes without a return swap and a DUM "
                                    "overlap")
            offsets[name] = d_return + d_source
            offsets["DUM"] = d_return + d_source + d_overlap
        if name in falling:
            if "DUM" not in rising:
                raise StimulusError(f"{name} opens without DUM closing before it")
            offsets["DUM"] = d_return + d_source
            offsets[name] = d_return + d_source + d_overlap
    return offsets


def events(clocks, timing):
    """Crossing times (50 %) and new levels of every input, time 0 at the
    start of the first clock."""
    check_timing(timing)
    check_sequence(clocks)
    period = timing.period
    initial = {name: int(name in clocks[0].high) for name in CONTROLS}
    initial.update(clocks[0].setting.levels())
    changes = {name: [] for name in initial}
    for k in range(1, len(clocks)):
        edge = k * period
        before, after = clocks[k - 1], clocks[k]
        for name, offset in edge_offsets(before.high, after.high, timing.delays_s).items():
            changes[name].append((edge + offset, int(name in after.high)))
        old, new = before.setting.levels(), after.setting.levels()
        for name in CODE_INPUTS:
            if old[name] != new[name]:
                changes[name].append((edge, new[name]))
    return initial, changes


def pwl_points(initial, changes, ramp):
    """Corner points of a PWL waveform; levels are 0 and 1."""
    points, level, last = [(0.0, initial)], initial, 0.0
    for time, new in sorted(changes):
        start, end = time - ramp / 2, time + ramp / 2
        if start <= last:
            raise StimulusError(f"edges at {time * 1e6:.4f} us overlap the one before")
        points += [(start, level), (end, new)]
        level, last = new, end
    return points


# -----------------------------------------------------------------------------
# Pairs of a run
# -----------------------------------------------------------------------------

def pair_start(cycle):
    """Power-up index of clock 0 of a cycle; the first token arrives in clock 1."""
    return 1 + cycle * CYCLE


def schedule(settings, pairs, change_clock=8, lead=1, idle=0):
    """Clocks of one run. The first setting's frame is sent from power-up and
    each later setting's frame completes in change_clock of the pair before
    the one that uses it. Returns the window from lead SHORT clocks before
    the first pair to clock 32 after the last."""
    settings = list(settings)
    if not 1 <= len(settings) <= pairs:
        raise StimulusError(f"{len(settings)} settings for {pairs} pairs")
    frames = [frame([s]) for s in settings]
    length = len(frames[0])
    cycle = 1
    while True:
        ends = [length - 1] + [pair_start(cycle + k - 1) + change_clock
                               for k in range(1, len(frames))]
        starts = [end - length + 1 for end in ends]
        if (ends[0] <= pair_start(cycle - 1) + CODE_CLOCK - 2
                and all(starts[k] > ends[k - 1] for k in range(1, len(ends)))):
            break
        cycle += 1
    serial = []
    for start, bits in zip(starts, frames):
        serial += [idle] * (start - len(serial)) + bits
    first, last = pair_start(cycle), pair_start(cycle + pairs - 1) + CODE_CLOCK
    clocks = run(serial, last + 1, idle=idle)[first - lead:]
    for k in range(pairs):
        want = settings[min(k, len(settings) - 1)]
        got = {c.setting for c in clocks[lead + k * CYCLE:lead + k * CYCLE + SLOT_CLOCKS]}
        if got != {want}:
            raise StimulusError(f"pair {k + 1} runs at {sorted(got, key=str)}, not {want}: "
                                f"a frame completed in clock {change_clock} transfers "
                                "only at the next clock 32")
    return clocks


def settled_residual(ratio_error, anodic_charge, period, short_clocks=CYCLE - SLOT_CLOCKS,
                     resistance=LOAD_OHM + 2 * SHORT_SWITCH_OHM, capacitance=LOAD_FARAD):
    """Blocking-capacitor voltage at the end of SHORT once pairs have settled.
    A pair leaves ratio_error of its anodic charge on the capacitor, dV, and
    SHORT keeps a = exp(-N T / (R C)) of the voltage, so v = a dV / (1 - a).
    R is the load with both short switches; the electrodes float, and so hold
    the capacitor, in every other clock that no phase drives."""
    step = ratio_error * anodic_charge / capacitance
    keep = math.exp(-short_clocks * period / (resistance * capacitance))
    return keep * step / (1 - keep)


# -----------------------------------------------------------------------------
# Settings file
# -----------------------------------------------------------------------------

GROUPS   = ("full_scale", "threshold_code_1", "residual", "code_change",
            "offset_change", "reference", "moving_input", "low_input")
RUN_KEYS = {"name", "group", "clock_khz", "edge_ns", "delays_ns", "input_ua",
            "settings", "pairs", "change_clock", "ratio_error", "reference",
            "swing_ua", "swing_hz", "slope"}
DEFAULTS = {"clock_khz", "edge_ns", "delays_ns", "input_ua", "change_clock"}


@dataclass
class Run:
    name:          str
    group:         str
    timing:        Timing
    settings:      list
    pairs:         int
    input_current: float
    change_clock:  int
    ratio_error:   float
    reference:     str | None
    swing:         float = 0.0
    swing_hz:      float = 0.0
    slope:         str = "rising"

    def clocks(self, lead=1):
        return schedule(self.settings, self.pairs, self.change_clock, lead)

    def start_voltage(self):
        """Settled residual of pairs at the first setting, of the sign of ratio_error."""
        if not self.ratio_error:
            return 0.0
        charge = ANODIC_CLOCKS * self.timing.period \
            * self.settings[0].anodic_current(self.input_current)
        return settled_residual(self.ratio_error, charge, self.timing.period)

    def swing_phase(self, lead=1):
        """Phase of the input sine at time 0 (degrees), so that the input
        crosses mid-swing with the run's slope midway between the phase
        centres of the measured pair."""
        if not self.swing:
            return 0.0
        middle = (lead + (self.pairs - 1) * CYCLE + MID_SWING) * self.timing.period
        phase = -360.0 * self.swing_hz * middle
        if SLOPES[self.slope] < 0:
            phase += 180.0
        return phase % 360.0


def _number(where, table, key, whole=False):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StimulusError(f"{where}.{key}: {value!r} is not a number")
    if whole and value != int(value):
        raise StimulusError(f"{where}.{key}: {value!r} is not a whole number")
    return int(value) if whole else float(value)


def _setting(where, table):
    if not isinstance(table, dict):
        raise StimulusError(f"{where}: {table!r} is not a table of codes")
    unknown = set(table) - {"threshold", "gain", "offset"}
    if unknown:
        raise StimulusError(f"{where}: unknown code {sorted(unknown)[0]!r}")
    try:
        return Setting(**table)
    except StimulusError as error:
        raise StimulusError(f"{where}: {error}") from None


def _run(index, table, defaults):
    where = f"run[{index}]"
    if not isinstance(table, dict):
        raise StimulusError(f"{where}: not a table")
    unknown = set(table) - RUN_KEYS
    if unknown:
        raise StimulusError(f"{where}: unknown key {sorted(unknown)[0]!r}")
    name = table.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise StimulusError(f"{where}.name: missing or not a plain name")
    where = f"run {name}"
    values = dict(defaults, **table)
    for key in ("group", "clock_khz", "edge_ns", "delays_ns", "input_ua", "settings"):
        if key not in values:
            raise StimulusError(f"{where}.{key}: missing")
    if values["group"] not in GROUPS:
        raise StimulusError(f"{where}.group: {values['group']!r} is not one of "
                            f"{', '.join(GROUPS)}")
    delays = values["delays_ns"]
    if not isinstance(delays, list) or len(delays) != len(DELAY_NAMES):
        raise StimulusError(f"{where}.delays_ns: give {len(DELAY_NAMES)} delays "
                            f"({', '.join(DELAY_NAMES)})")
    delays = tuple(_number(where, {"delays_ns": d}, "delays_ns") * 1e-9 for d in delays)
    settings = values["settings"]
    if not isinstance(settings, list) or not settings:
        raise StimulusError(f"{where}.settings: missing or empty")
    settings = [_setting(f"{where}.settings[{k}]", s) for k, s in enumerate(settings)]
    reference = values.get("reference")
    if reference is not None and not isinstance(reference, str):
        raise StimulusError(f"{where}.reference: not a run name")
    timing = Timing(_number(where, values, "clock_khz") * 1e3,
                    _number(where, values, "edge_ns") * 1e-9, delays)
    pairs = _number(where, dict(values, pairs=values.get("pairs", 1)), "pairs", whole=True)
    change = _number(where, dict(values, change_clock=values.get("change_clock", 8)),
                     "change_clock", whole=True)
    ratio = _number(where, dict(values, ratio_error=values.get("ratio_error", 0.0)),
                    "ratio_error")
    current = _number(where, values, "input_ua") * 1e-6
    swing = _number(where, dict(values, swing_ua=values.get("swing_ua", 0.0)), "swing_ua") * 1e-6
    swing_hz = _number(where, dict(values, swing_hz=values.get("swing_hz", 0.0)), "swing_hz")
    slope = values.get("slope", "rising")
    if slope not in SLOPES:
        raise StimulusError(f"{where}.slope: {slope!r} is not rising or falling")
    if swing < 0:
        raise StimulusError(f"{where}.swing_ua: {swing * 1e6:g} is negative")
    if swing and swing_hz <= 0:
        raise StimulusError(f"{where}.swing_hz: a swing needs a frequency above zero")
    low, high = current - swing, current + swing
    if low < INPUT_A[0] - 1e-15 or high > INPUT_A[1] + 1e-15:
        raise StimulusError(f"{where}.input_ua: the input runs from {low * 1e6:g} to "
                            f"{high * 1e6:g} uA, outside 0 to 2 uA")
    return Run(name, values["group"], timing, settings, pairs, current, change, ratio,
               reference, swing, swing_hz, slope)


def load(path):
    """Runs of a settings file, each checked against the limits."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise StimulusError(f"{path}: no such settings file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StimulusError(f"{path}: not a TOML settings file ({error})") from None
    defaults = data.get("defaults", {})
    if not isinstance(defaults, dict) or set(defaults) - DEFAULTS:
        raise StimulusError(f"{path}: defaults: only {', '.join(sorted(DEFAULTS))} "
                            "may be given")
    unknown = set(data) - {"defaults", "run"}
    if unknown:
        raise StimulusError(f"{path}: unknown table {sorted(unknown)[0]!r}")
    tables = data.get("run")
    if not isinstance(tables, list) or not tables:
        raise StimulusError(f"{path}: run: missing")
    try:
        runs = [_run(k, t, defaults) for k, t in enumerate(tables)]
    except StimulusError as error:
        raise StimulusError(f"{path}: {error}") from None
    names = [r.name for r in runs]
    for r in runs:
        if names.count(r.name) > 1:
            raise StimulusError(f"{path}: run {r.name}: named twice")
        if r.reference is not None and r.reference not in names:
            raise StimulusError(f"{path}: run {r.name}.reference: no run {r.reference!r}")
    return runs


# -----------------------------------------------------------------------------
# PWL files
# -----------------------------------------------------------------------------

def _describe(setting):
    return (f"threshold {setting.threshold}, gain {setting.gain}, "
            f"offset {setting.offset}")


def _describe_input(run):
    text = f"* Input {run.input_current * 1e6:g} uA"
    if not run.swing:
        return text + "."
    return (text + f" plus a {run.swing * 1e6:g} uA sine at {run.swing_hz:g} Hz, {run.slope} "
            "at mid-swing midway between the phase centres.")


def render(run, source, lead=1):
    """The text of one run's stimulus file, or StimulusError at any limit."""
    clocks = run.clocks(lead)
    initial, changes = events(clocks, run.timing)
    period = run.timing.period
    ramp = run.timing.ramp
    last_pair = (lead + (run.pairs - 1) * CYCLE) * period
    stop = (len(clocks) - 1) * period
    delays = ", ".join(f"{d * 1e9:g}" for d in run.timing.delays_s)
    lines = [
        "* " + "-" * 77,
        f"* {run.name}.pwl   Control and code stimuli of one pulse run",
        "* " + "-" * 77,
        f"* Generated by urbane.stimuli from {source}; do not edit.",
        f"* Run {run.name}, group {run.group}, {run.pairs} pair(s) at "
        + "; then ".join(_describe(s) for s in run.settings) + ".",
        f"* Clock {run.timing.clock_hz / 1e3:g} kHz, edges {run.timing.edge_s * 1e9:g} ns "
        f"from 10 to 90 %, delays {delays} ns.",
        _describe_input(run),
        f"* Time 0 starts the SHORT clock before clock 0 of the first pair, and the",
        f"* run stops at the start of clock 32 after the last pair. Each level change",
        f"* is a linear ramp of {ramp * 1e9:g} ns centred on its 50 % crossing.",
        "* The stimuli hold these limits of architecture section 3:",
    ]
    width = max(len(name) for name, _ in LIMITS_TEXT)
    lines += [f"*   {name.ljust(width)}   {value}" for name, value in LIMITS_TEXT]
    lines += [
        "",
        f".param start         = {run.start_voltage():.6e}",
        f".param input_current = {run.input_current:.6e}",
        f".param swing         = {run.swing:.6e}",
        f".param swing_hz      = {run.swing_hz:.6e}",
        f".param swing_phase   = {run.swing_phase(lead):.6f}",
        f".csparam clock       = {period:.9e}",
        f".csparam pair        = {last_pair:.9e}",
        f".csparam stop        = {stop:.9e}",
        "",
    ]
    for name in CONTROLS + CODE_INPUTS:
        points = pwl_points(initial[name], changes[name], ramp)
        text = " ".join(f"{t:.9e} {'{vdd}' if v else '0'}" for t, v in points)
        lines.append(f"V{name.lower()} {name} 0 PWL({text})")
    return "\n".join(lines) + "\n"


def write(settings_path, folder, source=None):
    """Writes one stimulus file a run into folder; returns their paths."""
    runs = load(settings_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = source or Path(settings_path).as_posix()
    written = []
    for r in runs:
        try:
            text = render(r, source)
        except StimulusError as error:
            raise StimulusError(f"{settings_path}: run {r.name}: {error}") from None
        path = folder / f"{r.name}.pwl"
        path.write_text(text)
        written.append(path)
    return written
