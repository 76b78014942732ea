"""Reference rules for band search and lock detect, the behaviour the logic is held to."""

from dataclasses import dataclass, field

CODES = 8                    # band codes 0..7, code 0 the fastest
SEARCH_CYCLES = 128          # reference cycles a search count lasts
SEARCH_SETTLE_S = 0.5e-6     # settling after each band change, before counting
BIAS_WAIT_CYCLES = 320       # reference cycles from bias_en to the ring's en (the bias and the
                             # ring's filtered bias settle; studies/start_order)
LOAD_CYCLES = 2              # reference cycles that load the ratio with the divider held
V_LO = 0.30                  # preset levels, share of vdd
V_MID = 0.47
V_HI = 0.64

# A band is too fast when its count at v_mid is above SEARCH_CYCLES / (1 + MARGIN),
# that is above 141. Searching at mid-window keeps the band nearest the target
# there, which leaves 0.08 vdd to both window edges at every corner and crossing
# measured; a margin at v_lo could not do that at tt, ss and ff at once.
SEARCH_LEVEL = "v_mid"
MARGIN = -0.095

LOCK_CYCLES = 256            # reference cycles in a lock-detect window
LOCK_WINDOWS = 4             # good windows in a row before locked
WAKE_CYCLES = 32             # first window after wake
LOCK_TOLERANCE = 1           # a window within this many counts is good
LOST_TOLERANCE = 2           # a window off by this many or more sets lost_lock


class RuleError(ValueError):
    """An argument the rules do not define."""


# band search

def too_fast_above(margin=MARGIN):
    """Largest count that is not too fast (141 at the default, 108 for a margin of 0.18)."""
    if not -0.5 < margin < 1:
        raise RuleError(f"margin {margin} is outside -0.5 to 1")
    return int(SEARCH_CYCLES / (1 + margin) + 1e-9)


def too_fast(count, margin=MARGIN):
    return _count(count) > too_fast_above(margin)


def too_slow(count):
    """Ring below the target at v_hi: fewer divider cycles than reference cycles."""
    return _count(count) < SEARCH_CYCLES


def below_band(count):
    """Ring above the target at v_lo: more divider cycles than reference cycles."""
    return _count(count) > SEARCH_CYCLES


def search_count(divider_hz, reference_hz=50e6, cycles=SEARCH_CYCLES):
    """Whole divider cycles that fit in the counting window, the count the logic sees."""
    if divider_hz < 0 or reference_hz <= 0:
        raise RuleError("frequencies must be positive")
    return int(divider_hz / reference_hz * cycles + 1e-9)


@dataclass
class SearchResult:
    band: int
    cal_fail: bool
    reason: str                                  # "", "below" or "above"
    counts: list = field(default_factory=list)   # (code, level, count) in the order taken


def search_band(count, margin=MARGIN, level=SEARCH_LEVEL):
    """Three-step binary search for the fastest band that is not too fast at level.

    count(code, preset) returns the divider cycles counted over SEARCH_CYCLES
    reference cycles with the band at code and vctrl preset to "v_lo", "v_mid"
    or "v_hi". A fourth count settles the ends: code 7 at v_lo when the search
    ends on 7, code 0 at v_hi when it ends on 0. Both end counts are judged
    without the margin, so a target that band 7 or band 0 can still reach is
    kept with whatever room the range gives there. level="v_lo" with a
    positive margin is the earlier rule, kept for the search study.
    """
    taken = []

    def measure(code, preset):
        value = _count(count(code, preset))
        taken.append((code, preset, value))
        return value

    low, high = 0, CODES - 1
    while low < high:
        middle = (low + high) // 2
        if too_fast(measure(middle, level), margin):
            low = middle + 1
        else:
            high = middle

    band, reason = low, ""
    if band == CODES - 1 and below_band(measure(band, "v_lo")):
        reason = "below"
    elif band == 0 and too_slow(measure(band, "v_hi")):
        reason = "above"
    return SearchResult(band=band, cal_fail=bool(reason), reason=reason, counts=taken)


def _count(value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise RuleError(f"count {value!r} is not a whole number of cycles")
    return value


# lock detect

class LockDetector:
    """Window-by-window lock detect.

    The caller reports each finished window with window(count, closed_loop).
    A window cut short by standby or calibration is not reported: the detector
    is frozen there and keeps its outputs and history. locked holds while the
    last four full windows are each within one count and their sum is within
    one of 1024. A window off by two or more clears the history and locked,
    and sets lost_lock when it was spent wholly in closed loop. Once locked,
    the errors of later windows are summed, and a sum of two or more either
    way counts as such a window, so a slow slip at a rail is lost too.
    """

    def __init__(self):
        self.locked = False
        self.lost_lock = False
        self.history = []          # errors of the last full windows, oldest first
        self.short_next = False
        self.slip = None           # error sum since locked first rose, None before

    def _lose(self, closed_loop):
        self.history = []
        self.locked = False
        self.slip = None
        if closed_loop:
            self.lost_lock = True

    @property
    def next_length(self):
        return WAKE_CYCLES if self.short_next else LOCK_CYCLES

    def start(self):
        """Loop closed after calibration: history and locked cleared, lost_lock kept."""
        self.locked = False
        self.history = []
        self.short_next = False
        self.slip = None

    def calibrate(self):
        """Calibration starts with the loop open: locked cleared, lost_lock kept."""
        self.start()

    def wake(self):
        """Leaving standby: the next window is WAKE_CYCLES long and the slip sum starts again."""
        self.short_next = True
        if self.slip is not None:
            self.slip = 0

    def clear_lost_lock(self):
        self.lost_lock = False

    def window(self, count, closed_loop=True):
        """Judge one finished window of next_length reference cycles; returns its error."""
        length = self.next_length
        self.short_next = False
        error = _count(count) - length

        if abs(error) >= LOST_TOLERANCE:
            self._lose(closed_loop)
            return error

        # a wake window only checks the restart, it never counts towards lock
        if length == WAKE_CYCLES:
            return error

        if not closed_loop:
            self.history = []
            self.locked = False
            self.slip = None
            return error

        if self.slip is not None:
            self.slip += error
            if abs(self.slip) >= LOST_TOLERANCE:
                self._lose(closed_loop)
                return error

        self.history = (self.history + [error])[-LOCK_WINDOWS:]
        self.locked = (len(self.history) == LOCK_WINDOWS
                       and abs(sum(self.history)) <= LOCK_TOLERANCE)
        if self.locked and self.slip is None:
            self.slip = 0
        return error


def lock_time_s(reference_hz=50e6):
    """Shortest time from closing the loop to locked."""
    return LOCK_WINDOWS * LOCK_CYCLES / reference_hz


def search_time_s(reference_hz=50e6):
    """Four counts, each with its settling."""
    return 4 * (SEARCH_SETTLE_S + SEARCH_CYCLES / reference_hz)


def start_wait_s(reference_hz=50e6):
    """From enable to the band search: the bias wait, then the ratio's load."""
    return (BIAS_WAIT_CYCLES + LOAD_CYCLES) / reference_hz


def count_window_s(level, reference_hz=50e6):
    """Shortest span from a preset step at the filter to the start and end of the first count at level.

    An end count (v_lo or v_hi) follows its level after the settling alone. A count at the
    search level is always the first of a search, so a recalibration's ratio load comes
    before its settling as well, and that is its shortest lead (a recalibration from lock).
    """
    levels = ("v_lo", "v_mid", "v_hi")
    if level not in levels:
        raise RuleError(f"level {level!r} is not one of {levels}")
    if reference_hz <= 0:
        raise RuleError("the reference frequency must be positive")
    lead = SEARCH_SETTLE_S
    if level == SEARCH_LEVEL:
        lead += LOAD_CYCLES / reference_hz
    return lead, lead + SEARCH_CYCLES / reference_hz
