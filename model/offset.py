# ======================================================================
# offset.py  bit-exact offset loop: correlator, accumulator, dither
# ======================================================================

import numbers

PERIOD = 1024                # cycles of one modulation period
HALF = PERIOD // 2
RAMP = 32                    # cycles over which a count's weight rises and falls
CLAMP = 4                    # largest excess a window may apply, in counts
STEP = 32                    # accumulator step per count, 1/8 LSB
LIMIT = 63 * 256             # accumulator rails, +-63 LSB


def weight(position):
    """Weight, in 1/RAMP of a count, of the cycle at position 0 to 511 of
    its half period: it rises over the first RAMP cycles and falls over
    the last RAMP, so that the loop state at a DMOD edge hardly counts."""
    return min(RAMP, position + 1, HALF - position)


def _bit(name, value):
    if not isinstance(value, numbers.Integral) or value not in (0, 1):
        raise ValueError(f"{name} must be 0 or 1, not {value!r}")
    return int(value)


class OffsetLoop:
    """The offset logic cycle by cycle on Python ints. The accumulator has
    8 fraction bits, so accumulator / 256 is the offset in ODAC LSB."""

    def __init__(self, window_log2=2):
        if isinstance(window_log2, bool) or not isinstance(window_log2, int) or not 0 <= window_log2 <= 6:
            raise ValueError(f"window_log2 must be an int from 0 to 6, not {window_log2!r}")
        self.window_log2 = window_log2
        self.window = PERIOD << window_log2
        self.reset()

    def reset(self):
        self.accumulator = 0
        self.error = 0
        self.code = 0
        self.enable_last = 0
        self.counting = False
        self.cycles = 0
        self.weighted = 0
        self.ones = 0

    def step(self, bs, dmod, period_start, enable, preset=None):
        """One readout cycle: bit and modulation of this cycle in, the ODAC
        code of the next cycle out. preset is the code from the pins in
        preset mode, or None."""
        bs = _bit("bs", bs)
        dmod = _bit("dmod", dmod)
        period_start = _bit("period_start", period_start)
        enable = _bit("enable", enable)
        if preset is not None and (isinstance(preset, bool) or not isinstance(preset, numbers.Integral)
                                   or abs(preset) > 63):
            raise ValueError(f"preset must be None or a code from -63 to 63, not {preset!r}")

        # window control
        if enable != self.enable_last:
            self.counting = False
        self.enable_last = enable
        if self.counting and period_start != (self.cycles % PERIOD == 0):
            raise ValueError(f"period start {period_start} after {self.cycles} cycles of a window")
        if enable and period_start and not self.counting:
            self.counting = True
            self.cycles = 0
            self.weighted = 0
            self.ones = 0

        # weighted counts, then the window update after its last bit
        if self.counting:
            share = weight(self.cycles % HALF)
            self.weighted += share if bs ^ dmod else -share
            self.ones += bs
            self.cycles += 1
            if self.cycles == self.window:
                self.counting = False
                self._update()

        # dither of the fraction
        if preset is None:
            total = self.error + (self.accumulator & 255)
            self.error = total & 255
            self.code = (self.accumulator >> 8) + (total >> 8)
        else:
            self.code = int(preset)
        return self.code

    def _update(self):
        if 20 * self.ones < self.window or 20 * self.ones > 19 * self.window:
            return
        # weighted is twice the excess of the count in 1/RAMP counts
        bound = 2 * CLAMP * RAMP
        change = max(-bound, min(bound, self.weighted)) * STEP // (2 * RAMP)
        self.accumulator = max(-LIMIT, min(LIMIT, self.accumulator + change))
