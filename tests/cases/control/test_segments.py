#!/usr/bin/env python3
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import segments  # noqa: E402

FULL = ("tt_27 td 8 pw 8: vout_v = 2.09778 on_late_ps = -7.8 off_late_ps = 308 decide_ps = 382.7 latch_ps = 252.8 "
        "line_ps = 2109.9 pulse_ps = 1480.4 drive_on_ps = 718.7 drive_off_ps = 794.9")
FIELDS = ["vout_v", *segments.SEGMENTS]


def row(corner, run, model):
    base = {name: 1000.0 for name in segments.SEGMENTS}
    return {"corner": corner, "td": 8, "pw": 8, "run": {**base, **run}, "model": {**base, **model}}


class Parse(unittest.TestCase):
    def test_a_full_line_gives_every_figure(self):
        corner, td, pw, fig = segments.parse(FULL, FIELDS)
        self.assertEqual((corner, td, pw), ("tt_27", 8.0, 8.0))
        self.assertEqual(fig["line_ps"], 2109.9)
        self.assertEqual(fig["vout_v"], 2.09778)

    def test_a_missing_figure_fails(self):
        with self.assertRaisesRegex(segments.SegmentError, "pulse_ps missing"):
            segments.parse(FULL.replace("pulse_ps = 1480.4 ", ""), FIELDS)

    def test_a_garbled_figure_fails(self):
        with self.assertRaisesRegex(segments.SegmentError, "no number"):
            segments.parse(FULL.replace("1480.4", "14x0.4"), FIELDS)

    def test_nan_fails(self):
        with self.assertRaisesRegex(segments.SegmentError, "not a number"):
            segments.parse(FULL.replace("1480.4", "nan"), FIELDS)

    def test_a_line_without_its_head_fails(self):
        with self.assertRaisesRegex(segments.SegmentError, "not a line of segments"):
            segments.parse("vout_v = 2.1 decide_ps = 300", FIELDS)

    def test_an_empty_line_fails(self):
        with self.assertRaises(segments.SegmentError):
            segments.parse("", FIELDS)


class Within(unittest.TestCase):
    def test_three_percent_holds_and_just_past_it_fails(self):
        self.assertTrue(segments.within(2000.0, 2060.0))
        self.assertFalse(segments.within(2000.0, 2060.1))
        self.assertFalse(segments.within(2000.0, 1939.9))

    def test_twenty_ps_holds_below_667_ps_and_just_past_it_fails(self):
        self.assertTrue(segments.within(300.0, 320.0))
        self.assertFalse(segments.within(300.0, 320.1))
        self.assertFalse(segments.within(300.0, 279.9))


class Worst(unittest.TestCase):
    def test_the_larger_miss_wins_in_either_order(self):
        small = row("tt_27", {"line_ps": 2000.0}, {"line_ps": 2100.0})
        large = row("ss_85", {"pulse_ps": 1500.0}, {"pulse_ps": 1300.0})
        for rows in ([small, large], [large, small]):
            excess, at, name = segments.worst(rows)
            self.assertEqual((at["corner"], name), ("ss_85", "pulse_ps"))
            self.assertAlmostEqual(excess, 200.0 - 45.0)

    def test_the_nearer_edge_wins_when_every_segment_holds(self):
        near = row("tt_27", {"decide_ps": 300.0}, {"decide_ps": 319.0})
        far = row("ff_m20", {"decide_ps": 300.0}, {"decide_ps": 301.0})
        for rows in ([near, far], [far, near]):
            excess, at, name = segments.worst(rows)
            self.assertEqual((at["corner"], name), ("tt_27", "decide_ps"))
            self.assertAlmostEqual(excess, -1.0)

    def test_no_row_fails(self):
        with self.assertRaises(segments.SegmentError):
            segments.worst([])


if __name__ == "__main__":
    unittest.main()
