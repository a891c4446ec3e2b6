import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import threshold_search  # noqa: E402


def run_folder(root, name, amplitude, post):
    folder = Path(root) / "spec/link" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* link\n.param vdd=1.8\n.param amplitude={amplitude}\n.param ambient=30u amplitude=450u\n")
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


class Bracket(unittest.TestCase):
    def test_three_inside_on_a_log_scale(self):
        amplitudes = threshold_search.inside(1e-6, 16e-6)
        for found, known in zip(amplitudes, (2e-6, 4e-6, 8e-6)):
            self.assertAlmostEqual(found / known, 1, delta=1e-12)

    def test_closest_failing_and_passing_in_both_orders(self):
        runs = {1e-6: 40, 2e-6: 3, 4e-6: 0, 8e-6: 0}
        self.assertEqual(threshold_search.narrow(runs, 1e-6, 8e-6), (2e-6, 4e-6))
        self.assertEqual(threshold_search.narrow(dict(reversed(list(runs.items()))), 1e-6, 8e-6), (2e-6, 4e-6))

    def test_a_failure_above_a_pass_leaves_the_smallest_pass(self):
        self.assertEqual(threshold_search.narrow({1e-6: 9, 2e-6: 0, 3e-6: 1, 4e-6: 0}, 1e-6, 4e-6), (1e-6, 2e-6))

    def test_no_pass_or_no_failure_fails(self):
        with self.assertRaises(threshold_search.SearchError):
            threshold_search.narrow({1e-6: 3, 2e-6: 1}, 1e-6, 2e-6)
        with self.assertRaises(threshold_search.SearchError):
            threshold_search.narrow({1e-6: 0, 2e-6: 0}, 1e-6, 2e-6)


class Runs(unittest.TestCase):
    def test_amplitude_from_the_first_param_line(self):
        with tempfile.TemporaryDirectory() as root:
            run_folder(root, "tt_amplitude_1e-06", "1e-06", "bit_errors = 12\nbits_checked = 127\n")
            run_folder(root, "tt_amplitude_2e-06", "2e-06", "bit_errors = 0\nbits_checked = 127\n")
            self.assertEqual(threshold_search.read_runs(root), {1e-6: (12, 127), 2e-6: (0, 127)})

    def test_suffixed_values(self):
        self.assertAlmostEqual(threshold_search.parameter(".param ambient=30u amplitude=450u\n", "ambient"), 30e-6)

    def test_missing_or_garbled_post_fails(self):
        with tempfile.TemporaryDirectory() as root:
            run_folder(root, "a", "1e-06", None)
            with self.assertRaises(threshold_search.SearchError):
                threshold_search.read_runs(root)
        with tempfile.TemporaryDirectory() as root:
            run_folder(root, "a", "1e-06", "bit_errors = many\n")
            with self.assertRaises(threshold_search.SearchError):
                threshold_search.read_runs(root)
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(threshold_search.SearchError):
                threshold_search.read_runs(root)


if __name__ == "__main__":
    unittest.main()
