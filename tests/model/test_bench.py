import tempfile
import unittest.mock
import unittest
from pathlib import Path

import numpy as np

from model import bench

RAW = """Title: * noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise.m.xcore.xtia.xm1.msky130_fd_pr__nfet_01v8_lvt\tvoltage-density
\t3\tonoise.r.xcore.xbias.xr1\tvoltage-density
Values:
 0\t1.0e3
\t5.0e-8
\t3.0e-8
\t4.0e-8
 1\t1.0e6
\t1.3e-8
\t5.0e-9
\t1.2e-8
"""

TIA = {"xm1": ("sky130_fd_pr__nfet_01v8_lvt", ["d1n", "inp", "t1", "vss"], "w=80 l=0.15"),
       "xm6": ("sky130_fd_pr__nfet_01v8_lvt", ["outp", "d1n", "s2p", "vss"], "w=40 l=0.15"),
       "xm3b": ("sky130_fd_pr__pfet_01v8_lvt", ["d1n", "pb", "vdd", "vdd"], "w=240 l=0.5"),
       "xrf1": ("sky130_fd_pr__res_high_po_2p85", ["inp", "rf1", "vss"], "l=1.43"),
       "xsw": ("sky130_fd_pr__pfet_01v8_lvt", ["inp", "gb3", "fbn", "vpd"], "w=9 l=0.15"),
       "xrl1": ("sky130_fd_pr__res_high_po", ["d1n", "cm1", "vss"], "w=5.73 l=8.6")}


class Readers(unittest.TestCase):
    def test_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ac.txt"
            path.write_text("1e6 2.0 -1.0 1e6 0.5 0.25\n1e7 1.0 -2.0 1e7 0.25 0.5\n")
            frequency, (first, second) = bench.read_columns(path, 2)
        np.testing.assert_allclose(frequency, [1e6, 1e7])
        np.testing.assert_allclose(first, [2 - 1j, 1 - 2j])
        np.testing.assert_allclose(second, [0.5 + 0.25j, 0.25 + 0.5j])

    def test_columns_of_the_wrong_count_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ac.txt"
            path.write_text("1e6 2.0 -1.0\n1e7 1.0 -2.0\n")
            with self.assertRaises(bench.BenchError):
                bench.read_columns(path, 2)

    def test_missing_columns_file_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_columns(Path("/nonexistent/ac.txt"), 1)

    def test_raw(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise.raw"
            path.write_text(RAW)
            spectra = bench.read_raw(path)
        np.testing.assert_allclose(spectra["frequency"], [1e3, 1e6])
        np.testing.assert_allclose(spectra["onoise.r.xcore.xbias.xr1"], [4e-8, 1.2e-8])

    def test_truncated_raw_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise.raw"
            path.write_text(RAW.rsplit("\n", 3)[0] + "\n")
            with self.assertRaises(bench.BenchError):
                bench.read_raw(path)

    def test_printed(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text("Circuit: x\nvint_v = 1.065e+00\nv(outp,outn) = 2.0e-3,-1.0e-3\nnot = a number\n")
            values = bench.printed(path)
        self.assertEqual(values["vint_v"], 1.065)
        self.assertEqual(values["v(outp,outn)"], 2e-3 - 1e-3j)
        self.assertNotIn("not", values)


class Noise(unittest.TestCase):
    def test_groups(self):
        self.assertEqual(bench.noise_group("xtia", "xm1", TIA), "pair")
        self.assertEqual(bench.noise_group("xtia", "xm3b", TIA), "pair")
        self.assertEqual(bench.noise_group("xtia", "xrl1", TIA), "pair")
        self.assertEqual(bench.noise_group("xtia", "xm6", TIA), "ri")
        self.assertEqual(bench.noise_group("xtia", "xrf1", TIA), "rf")
        self.assertEqual(bench.noise_group("xtia", "xsw", TIA), "rf")
        self.assertEqual(bench.noise_group("xaoc", "xmsa", TIA), "pedestal")
        self.assertEqual(bench.noise_group("xbias", "xr1", TIA), "ri")
        self.assertIsNone(bench.noise_group("xpd", "r1", TIA))

    def test_group_powers_add_to_the_total(self):
        spectra = {"frequency": np.array([1e3, 1e6]),
                   "onoise_spectrum": np.array([5e-8, 1.3e-8]),
                   "onoise.m.xcore.xtia.xm1.msky130_fd_pr__nfet_01v8_lvt": np.array([3e-8, 5e-9]),
                   "onoise.m.xcore.xtia.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf": np.array([2e-8, 1e-9]),
                   "onoise.r.xcore.xbias.xr1": np.array([4e-8, 1.2e-8])}
        power = bench.group_noise(spectra, TIA, ("pair", "rf", "ri", "pedestal"))
        np.testing.assert_allclose(power["pair"], [9e-16, 2.5e-17])
        np.testing.assert_allclose(power["ri"], [1.6e-15, 1.44e-16])
        np.testing.assert_allclose(power["rf"], [0, 0])

    def test_a_device_left_out_fails(self):
        spectra = {"frequency": np.array([1e3, 1e6]),
                   "onoise_spectrum": np.array([5e-8, 1.3e-8]),
                   "onoise.r.xcore.xbias.xr1": np.array([4e-8, 1.2e-8])}
        with self.assertRaises(bench.BenchError):
            bench.group_noise(spectra, TIA, ("pair", "rf", "ri", "pedestal"))


class Sink(unittest.TestCase):
    def test_inside_and_beyond_the_trace(self):
        vint, sink = [0.6, 0.9, 1.2], [4e-6, 24e-6, 44e-6]
        self.assertAlmostEqual(bench.sink_at(vint, sink, 0.75), 14e-6)
        self.assertAlmostEqual(bench.sink_at(vint, sink, 1.5), 64e-6)
        self.assertAlmostEqual(bench.sink_at(vint, sink, 0.3), 0.0)

    def test_both_orders(self):
        vint, sink = [0.6, 0.9, 1.2], [4e-6, 24e-6, 44e-6]
        self.assertAlmostEqual(bench.sink_at(vint[::-1], sink[::-1], 1.5), 64e-6)
        self.assertAlmostEqual(bench.sink_at(vint[::-1], sink[::-1], 0.5), 0.0)

    def test_a_flat_trace_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.sink_at([0.6, 0.6], [1e-6, 2e-6], 1.5)


class Environment(unittest.TestCase):
    def test_unset_environment_fails(self):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
                 "SIGNOFF_VDD")
        with unittest.mock.patch.dict("os.environ", {name: "" for name in names}):
            with self.assertRaises(bench.BenchError):
                bench.environment()


class Steps(unittest.TestCase):
    def test_default_and_named_steps(self):
        self.assertEqual(bench.steps_to_fit("78"), (78,))
        self.assertEqual(bench.steps_to_fit("78 60,66 72"), (60, 66, 72, 78))

    def test_steps_without_78_or_unknown_fail(self):
        for text in ("60 66", "78 70", "all"):
            with self.assertRaises(bench.BenchError):
                bench.steps_to_fit(text)


class Mismatch(unittest.TestCase):
    HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 num_threads=1\n.temp 27\n"

    def test_switch_and_seed(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text(self.HEADER)
            text = bench.mismatch_header(header, 7, Path(folder)).read_text()
        self.assertIn(".param MC_MM_SWITCH=1\n", text)
        self.assertIn(".param MC_PR_SWITCH=0\n", text)
        self.assertIn(".option seed=7 num_threads=1\n", text)

    def test_a_header_without_the_switch_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text(self.HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"))
            with self.assertRaises(bench.BenchError):
                bench.mismatch_header(header, 7, Path(folder))


class Flatten(unittest.TestCase):
    def test_includes_written_out_but_the_leaves(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "top.sp").write_text("* top\n.include middle.sp\nxtop a b middle\n")
            (folder / "middle.sp").write_text(".include leaf.sp\n.subckt middle a b\nxleaf a b leaf\n.ends middle\n")
            (folder / "leaf.sp").write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
            text = bench.flatten(folder / "top.sp", {"leaf.sp"})
        self.assertEqual(text, "* top\n.subckt middle a b\nxleaf a b leaf\n.ends middle\nxtop a b middle")

    def test_a_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "top.sp").write_text(".include absent.sp\n")
            with self.assertRaises(OSError):
                bench.flatten(Path(folder) / "top.sp", set())


class Logic(unittest.TestCase):
    """The whole receiver's logic from a clone whose path has capitals, which ngspice would lower-case."""

    TOP = "* whole\n.model gain_ctrl_logic d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/build/logic/gain_ctrl.vvp\"]\n"

    def tree(self, folder, top):
        root = Path(folder) / "Clone.Ab"
        for name, text in (("spice/botar_core.sp", "* core\n"), ("spice/botar.sp", top),
                           ("benches/fixtures.sp", "* fixtures\n"), ("build/logic/gain_ctrl.vvp", "vvp\n"),
                           ("benches/link_pattern.sp", "* pattern\n")):
            (root / name).parent.mkdir(parents=True, exist_ok=True)
            (root / name).write_text(text)
        run_dir = root / "Run"
        run_dir.mkdir()
        return root, run_dir

    def run_deck(self, root, run_dir, log):
        deck = root / "link.sp"
        deck.write_text("* link\n.include ../spice/botar.sp\n.param amplitude=1\n")

        def ngspice(command, cwd, stdout, stderr):
            stdout.write(log)
            return unittest.mock.Mock(returncode=0)
        with unittest.mock.patch.object(bench, "ROOT", root), \
                unittest.mock.patch.object(bench.subprocess, "run", ngspice):
            return bench.simulate(run_dir, root / "header.spice", root / "cells.spice", deck, "Tag", amplitude=2)

    def test_logic_named_in_lower_case_and_linked(self):
        with tempfile.TemporaryDirectory() as folder:
            root, run_dir = self.tree(folder, self.TOP)
            bench.prepare(run_dir, root)
            whole = (run_dir / "botar.sp").read_text()
            self.assertIn('sim_args=["./gain_ctrl.vvp"]', whole)
            self.assertNotIn("$ROOT", whole)
            out = self.run_deck(root, run_dir, "ok\n")
            self.assertEqual((out / "gain_ctrl.vvp").resolve(), (root / "build/logic/gain_ctrl.vvp").resolve())
            self.assertIn(".param amplitude=2", (out / "link.sp").read_text())

    def test_logic_that_ngspice_could_not_open_fails(self):
        for log in ("/tmp/clone.ab/build/logic/gain_ctrl.vvp: Unable to open input file.\n",
                    "Instance: a.xdut.xlogic.acore   Message: Warning: mismatched XSPICE/co-simulator input counts: 6/0.\n"):
            with tempfile.TemporaryDirectory() as folder:
                root, run_dir = self.tree(folder, self.TOP)
                bench.prepare(run_dir, root)
                with self.assertRaises(bench.BenchError):
                    self.run_deck(root, run_dir, log)

    def test_missing_compiled_logic_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root, run_dir = self.tree(folder, self.TOP)
            bench.prepare(run_dir, root)
            (root / "build/logic/gain_ctrl.vvp").unlink()
            with self.assertRaises(bench.BenchError):
                self.run_deck(root, run_dir, "ok\n")

    def test_logic_not_named_once_fails(self):
        for top in ("* whole without logic\n", self.TOP + self.TOP):
            with tempfile.TemporaryDirectory() as folder:
                root, run_dir = self.tree(folder, top)
                with self.assertRaises(bench.BenchError):
                    bench.prepare(run_dir, root)


if __name__ == "__main__":
    unittest.main()
