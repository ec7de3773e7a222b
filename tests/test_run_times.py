# ======================================================================
# test_run_times.py  elapsed times of sign-off runs
# ======================================================================

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "flow"))
import run_times  # noqa: E402


def make_run(root, bench, run, start, end, log="run.log"):
    folder = os.path.join(root, bench, run)
    os.makedirs(folder)
    for name, stamp in ((log + ".cmd", start), (log, end)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))


class RunTimesTest(unittest.TestCase):

    def test_known_times_per_bench(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "loop", "typical", 1000, 2200)
            make_run(root, "loop", "slow", 1000, 1600)
            make_run(root, "noise", "typical", 500, 530)
            times = run_times.bench_times(root)
        self.assertEqual(sorted(times["loop"]), [600, 1200])
        self.assertEqual(times["noise"], [30])
        lines = run_times.table(times)
        self.assertTrue(lines[-1].endswith("30.5"))

    def test_command_bench(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "power", "typical", 100, 1000, log="command.log")
            self.assertEqual(run_times.bench_times(root)["power"], [900])

    def test_end_before_start_fails(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "loop", "typical", 2000, 1000)
            with self.assertRaises(run_times.RunTimeError):
                run_times.bench_times(root)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "loop", "typical", 1000, 1200)
            os.remove(os.path.join(root, "loop", "typical", "run.log"))
            with self.assertRaises(run_times.RunTimeError):
                run_times.bench_times(root)

    def test_missing_or_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(run_times.RunTimeError):
                run_times.bench_times(root)
            with self.assertRaises(run_times.RunTimeError):
                run_times.bench_times(os.path.join(root, "absent"))


if __name__ == "__main__":
    unittest.main()
