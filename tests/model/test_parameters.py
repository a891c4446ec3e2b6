import copy
import json
import math
import tempfile
import unittest
from pathlib import Path

from model.parameters import ParameterError, load

SAMPLE = Path(__file__).resolve().parents[1] / "cases/model/params.json"


class Parameters(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.data = json.loads(SAMPLE.read_text())

    def write(self, data=None, text=None):
        path = Path(self.folder.name) / "params.json"
        path.write_text(text if text is not None else json.dumps(data if data is not None else self.data))
        return path

    def fails(self, *words, data=None, text=None):
        path = self.write(data, text)
        with self.assertRaises(ParameterError) as caught:
            load(path)
        message = str(caught.exception)
        self.assertIn(str(path), message)
        for word in words:
            self.assertIn(word, message)

    def test_sample_loads(self):
        parameters = load(self.write())
        self.assertEqual(sorted(parameters.steps), [60, 66, 72, 78])
        step = parameters.step(78)
        self.assertEqual(step.rf_ohm, 8900.0)
        self.assertAlmostEqual(step.cin_f, 1.445e-12, delta=1e-24)
        self.assertEqual(step.noise["rf"].corner_hz, 0.0)
        self.assertEqual(step.noise["pair"].kind, "voltage")
        self.assertEqual(parameters.supply.icm[1], 0.011 + 0.002j)
        self.assertEqual(parameters.transistor_bandwidth_hz, 130e6)

    def test_missing_file(self):
        path = Path(self.folder.name) / "absent.json"
        with self.assertRaises(ParameterError) as caught:
            load(path)
        self.assertIn(str(path), str(caught.exception))

    def test_not_json(self):
        self.fails("not JSON", text="{ corner: tt,")

    def test_missing_key(self):
        del self.data["steps"]["78"]["rf_ohm"]
        self.fails("steps.78.rf_ohm", "missing")

    def test_missing_noise_group(self):
        del self.data["steps"]["66"]["noise"]["sink"]
        self.fails("steps.66.noise.sink")

    def test_missing_step_78(self):
        del self.data["steps"]["78"]
        self.fails("steps.78")

    def test_nan(self):
        self.data["steps"]["78"]["a0"] = math.nan
        self.fails("steps.78.a0", "nan")

    def test_infinite(self):
        self.data["steps"]["72"]["fp2_hz"] = math.inf
        self.fails("steps.72.fp2_hz")

    def test_not_positive(self):
        for key in ("cin_n_f", "rf_ohm"):
            data = copy.deepcopy(self.data)
            data["steps"]["78"][key] = -1.0
            with self.subTest(key):
                self.fails(f"steps.78.{key}", data=data)
        self.data["steps"]["78"]["offset"]["c_int_f"] = 0
        self.fails("steps.78.offset.c_int_f")

    def test_not_a_number(self):
        self.data["steps"]["78"]["noise"]["pair"]["white"] = "1e-18"
        self.fails("steps.78.noise.pair.white")
        self.data["steps"]["78"]["noise"]["pair"]["white"] = True
        self.fails("steps.78.noise.pair.white")

    def test_unknown_kind(self):
        self.data["steps"]["78"]["noise"]["ri"]["kind"] = "power"
        self.fails("steps.78.noise.ri.kind")

    def test_unknown_step(self):
        self.data["steps"]["70"] = self.data["steps"]["72"]
        self.fails("steps.70")

    def test_unequal_curves(self):
        self.data["supply"]["ocm_im"].pop()
        self.fails("supply.ocm_im")

    def test_falling_frequencies(self):
        self.data["supply"]["freq_hz"].reverse()
        self.fails("supply.freq_hz")

    def test_sink_range_upside_down(self):
        self.data["steps"]["78"]["offset"]["sink_high_a"] = 1e-6
        self.fails("steps.78.offset.sink_high_a")

    def test_transistor_may_be_absent(self):
        del self.data["transistor"]
        self.assertIsNone(load(self.write()).transistor_bandwidth_hz)

    def test_missing_transistor_bandwidth(self):
        self.data["transistor"] = {}
        self.fails("transistor.bw_mhz")

    def test_absent_step(self):
        del self.data["steps"]["60"]
        parameters = load(self.write())
        with self.assertRaises(ParameterError):
            parameters.step(60)


if __name__ == "__main__":
    unittest.main()
