# ======================================================================
# test_offset.py  offset loop model against known windows
# ======================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import offset  # noqa: E402


def window_bits(loop, ones_high, ones_low):
    """(bs, dmod, period_start) of one window: DMOD high in the first half
    of each period, the given ones in each half, so the excess is
    ones_low - ones_high and the ones count their sum."""
    half = loop.window // 2
    highs = [1] * ones_high + [0] * (half - ones_high)
    lows = [1] * ones_low + [0] * (half - ones_low)
    rows = []
    for cycle in range(loop.window):
        period, place = divmod(cycle, offset.PERIOD)
        index = period * offset.PERIOD // 2 + place % (offset.PERIOD // 2)
        dmod = 1 if place < offset.PERIOD // 2 else 0
        bs = highs[index] if dmod else lows[index]
        rows.append((bs, dmod, 1 if place == 0 else 0))
    return rows


def run(loop, rows, enable=1):
    return [loop.step(bs, dmod, start, enable) for bs, dmod, start in rows]


class WindowTest(unittest.TestCase):

    def test_known_excess_both_signs(self):
        for ones_high, ones_low, accumulator in [(255, 258, 96), (258, 255, -96), (700, 701, 32)]:
            loop = offset.OffsetLoop(window_log2=0 if ones_high < 512 else 1)
            rows = window_bits(loop, ones_high, ones_low)
            run(loop, rows[:-1])
            self.assertEqual(loop.accumulator, 0)
            run(loop, rows[-1:])
            self.assertEqual(loop.accumulator, accumulator)

    def test_taper_at_the_dmod_edges(self):
        # alternating bits balance every half; a one taken away at an even
        # place of the DMOD-low half weighs its weight in 1/32 count, which
        # the accumulator takes at 32 a count
        for place, accumulator in [(0, -1), (30, -31), (254, -32), (480, -32), (510, -2)]:
            loop = offset.OffsetLoop(window_log2=0)
            rows = [(1 - cycle % 2, 1 if cycle < 512 else 0, 1 if cycle == 0 else 0) for cycle in range(1024)]
            rows[512 + place] = (0, 0, 0)
            run(loop, rows)
            self.assertEqual(loop.accumulator, accumulator, f"one taken away at {place}")

    def test_weights(self):
        self.assertEqual([offset.weight(p) for p in (0, 1, 30, 31, 32, 255, 479, 480, 481, 510, 511)],
                         [1, 2, 31, 32, 32, 32, 32, 32, 31, 2, 1])

    def test_update_reaches_the_next_code(self):
        # +4 counts from 0.5 LSB make 1.0 LSB, so the code after the last bit is 1
        loop = offset.OffsetLoop(window_log2=0)
        loop.accumulator = 128
        codes = run(loop, window_bits(loop, 300, 304))
        self.assertEqual(loop.accumulator, 256)
        self.assertEqual(codes[-1], 1)

    def test_clamp(self):
        for ones_high, ones_low, accumulator in [(200, 230, 128), (230, 200, -128)]:
            loop = offset.OffsetLoop(window_log2=0)
            run(loop, window_bits(loop, ones_high, ones_low))
            self.assertEqual(loop.accumulator, accumulator)

    def test_zero_excess_holds(self):
        loop = offset.OffsetLoop(window_log2=0)
        loop.accumulator = -416
        run(loop, window_bits(loop, 256, 256))
        self.assertEqual(loop.accumulator, -416)

    def test_saturation_at_both_rails(self):
        for start, ones_high, ones_low, rail, code in [(offset.LIMIT - 64, 100, 300, offset.LIMIT, 63),
                                                       (-offset.LIMIT + 64, 300, 100, -offset.LIMIT, -63)]:
            loop = offset.OffsetLoop(window_log2=0)
            loop.accumulator = start
            for _ in range(3):
                codes = run(loop, window_bits(loop, ones_high, ones_low))
            self.assertEqual(loop.accumulator, rail)
            self.assertEqual(codes[-1], code)
            self.assertTrue(all(abs(value) <= 63 for value in codes))


class OverloadTest(unittest.TestCase):

    def ones_window(self, ones):
        """Default window with the given ones count, all in the DMOD-low
        halves when under half, so a kept window has a positive excess,
        and all zeros in the DMOD-high halves above half, so the excess
        is then positive as well."""
        loop = offset.OffsetLoop()
        half = loop.window // 2
        if ones <= half:
            rows = window_bits(loop, 0, ones)
        else:
            rows = window_bits(loop, ones - half, half)
        run(loop, rows)
        return loop.accumulator

    def test_low_fraction(self):
        window = offset.OffsetLoop().window
        self.assertEqual(self.ones_window(round(0.049 * window)), 0)
        self.assertEqual(self.ones_window(204), 0)
        self.assertEqual(self.ones_window(205), 4 * offset.STEP)
        self.assertEqual(self.ones_window(round(0.051 * window)), 4 * offset.STEP)

    def test_high_fraction(self):
        window = offset.OffsetLoop().window
        self.assertEqual(self.ones_window(round(0.949 * window)), 4 * offset.STEP)
        self.assertEqual(self.ones_window(3891), 4 * offset.STEP)
        self.assertEqual(self.ones_window(3892), 0)
        self.assertEqual(self.ones_window(round(0.951 * window)), 0)


class EnableTest(unittest.TestCase):

    def test_change_restarts_the_window(self):
        loop = offset.OffsetLoop(window_log2=0)
        rows = window_bits(loop, 100, 400)
        run(loop, rows[:600])
        loop.step(*rows[600][:3], 0)
        run(loop, rows[601:])
        self.assertEqual(loop.accumulator, 0)
        # the next window opens at the period start and is whole
        run(loop, rows)
        self.assertEqual(loop.accumulator, 128)

    def test_rise_mid_period_waits_for_a_period_start(self):
        loop = offset.OffsetLoop(window_log2=0)
        rows = window_bits(loop, 100, 400)
        run(loop, rows[:10], enable=0)
        run(loop, rows[10:])
        run(loop, rows[:300])
        self.assertEqual(loop.accumulator, 0)
        run(loop, rows[300:])
        self.assertEqual(loop.accumulator, 128)

    def test_low_enable_counts_nothing(self):
        loop = offset.OffsetLoop(window_log2=0)
        loop.accumulator = 80
        for _ in range(2):
            run(loop, window_bits(loop, 0, 512), enable=0)
        self.assertEqual(loop.accumulator, 80)

    def test_preset(self):
        loop = offset.OffsetLoop(window_log2=0)
        loop.accumulator = 80
        loop.error = 48
        codes = [loop.step(bs, dmod, start, 0, preset=-17) for bs, dmod, start in window_bits(loop, 0, 300)]
        self.assertEqual(set(codes), {-17})
        self.assertEqual((loop.accumulator, loop.error), (80, 48))

    def test_reset(self):
        loop = offset.OffsetLoop(window_log2=0)
        rows = window_bits(loop, 100, 400)
        run(loop, rows + rows[:50])
        loop.reset()
        self.assertEqual((loop.accumulator, loop.error, loop.code, loop.counting), (0, 0, 0, False))


class DitherTest(unittest.TestCase):

    def test_mean_is_the_accumulator(self):
        for accumulator, codes in [(5 * 256 + 96, {5, 6}), (-2 * 256 - 160, {-3, -2}), (-128, {-1, 0})]:
            loop = offset.OffsetLoop()
            loop.accumulator = accumulator
            values = [loop.step(0, 0, 0, 0) for _ in range(256)]
            self.assertEqual(sum(values), accumulator)
            self.assertEqual(set(values), codes)

    def test_whole_code_has_no_dither(self):
        loop = offset.OffsetLoop()
        loop.accumulator = -7 * 256
        self.assertEqual({loop.step(1, 0, 0, 0) for _ in range(300)}, {-7})


class GarbledTest(unittest.TestCase):

    def test_bad_bits(self):
        loop = offset.OffsetLoop()
        for args in [(2, 0, 0, 1), (0, -1, 0, 1), (0.0, 1, 0, 1), ("1", 0, 0, 1), (0, 0, 3, 1),
                     (0, 0, 0, 2), (None, 0, 0, 1)]:
            with self.assertRaises(ValueError):
                loop.step(*args)

    def test_bad_window(self):
        for value in (-1, 7, 2.0, "2", True, None):
            with self.assertRaises(ValueError):
                offset.OffsetLoop(window_log2=value)

    def test_bad_preset(self):
        loop = offset.OffsetLoop()
        for value in (64, -64, 1.5, True):
            with self.assertRaises(ValueError):
                loop.step(0, 0, 0, 0, preset=value)

    def test_irregular_period_start(self):
        loop = offset.OffsetLoop(window_log2=1)
        rows = window_bits(loop, 100, 400)
        run(loop, rows[:500])
        with self.assertRaises(ValueError):
            loop.step(0, 1, 1, 1)
        loop = offset.OffsetLoop(window_log2=1)
        run(loop, rows[:1024])
        with self.assertRaises(ValueError):
            loop.step(0, 1, 0, 1)


if __name__ == "__main__":
    unittest.main()
