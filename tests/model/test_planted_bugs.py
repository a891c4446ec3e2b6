import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
PRODUCT = HERE.parents[1] / "model"
CASES = HERE.parent / "cases/model"
KNOWN = HERE / "known.py"
MISSED = 3

CAUGHT_BY = {"doubled_pole.patch": ["bandwidth"], "noise_bandwidth.patch": ["white_noise"],
             "reversed_ripple.patch": ["supply"], "dropped_hysteresis.patch": ["sensitivity"]}


def run_known(folder, checks):
    environment = dict(os.environ, PYTHONPATH=str(folder))
    result = subprocess.run([sys.executable, str(KNOWN)] + checks, cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    first = result.stdout.splitlines()[0] if result.stdout else ""
    used = Path(first.removeprefix("model from ")).resolve()
    if used.parent != (Path(folder) / "model").resolve():
        raise AssertionError(f"the known answers did not run on the copy in {folder}:\n{result.stdout}{result.stderr}")
    return result


def product_copy(folder):
    target = Path(folder) / "model"
    target.mkdir()
    for path in PRODUCT.glob("*.py"):
        shutil.copy(path, target / path.name)
    return Path(folder)


class PlantedBugs(unittest.TestCase):
    def test_every_case_is_mapped(self):
        self.assertEqual(sorted(path.name for path in CASES.glob("*.patch")), sorted(CAUGHT_BY))

    def test_cases_say_they_are_deliberate(self):
        for name in CAUGHT_BY:
            self.assertTrue((CASES / name).read_text().startswith("Deliberate test bug:"), name)

    def test_patch_tool_is_present(self):
        self.assertIsNotNone(shutil.which("patch"), "patch is needed to plant the test bugs")

    def test_clean_copy_passes(self):
        checks = sorted({check for checks in CAUGHT_BY.values() for check in checks})
        with tempfile.TemporaryDirectory() as folder:
            result = run_known(product_copy(folder), checks)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_planted_bugs_are_caught(self):
        for name, checks in CAUGHT_BY.items():
            with self.subTest(name), tempfile.TemporaryDirectory() as folder:
                copy = product_copy(folder)
                applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(copy), "-i",
                                          str(CASES / name)], capture_output=True, text=True)
                self.assertEqual(applied.returncode, 0, f"{name} does not apply: {applied.stdout}{applied.stderr}")
                result = run_known(copy, checks)
                self.assertEqual(result.returncode, MISSED,
                                 f"{name} was not caught:\n{result.stdout}{result.stderr}")
                self.assertIn("off by", result.stdout)


if __name__ == "__main__":
    unittest.main()
