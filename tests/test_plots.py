import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench", "plots"))
import draw


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def band_log(skip=None, value=None):
    lines = ["Note: no compatibility mode selected"]
    for code in range(16):
        for mv in draw.CONTROL_MV:
            if (code, mv) == skip:
                continue
            frequency = 900.0 - 30 * code - 0.2 * mv
            if value is not None and (code, mv) == value[0]:
                frequency = value[1]
            lines.append(f"band{code}_at_{mv}mv_mhz = {frequency}")
    lines.append("failures = 0")
    return "\n".join(lines) + "\n"


class Bands(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_values(self):
        bands = draw.read_bands(write(self.folder, "run.log", band_log()))
        self.assertEqual(len(bands), 16)
        self.assertAlmostEqual(bands[0][0], 860.0)
        self.assertAlmostEqual(bands[15][-1], 250.0)
        self.assertAlmostEqual(bands[3][4], 690.0)

    def test_missing_point(self):
        with self.assertRaises(ValueError):
            draw.read_bands(write(self.folder, "run.log", band_log(skip=(7, 600))))

    def test_dead_band(self):
        with self.assertRaises(ValueError):
            draw.read_bands(write(self.folder, "run.log", band_log(value=((4, 300), 0.0))))

    def test_garbled_value(self):
        text = band_log().replace("band2_at_500mv_mhz = 740.0", "band2_at_500mv_mhz = 7a0.0")
        with self.assertRaises(ValueError):
            draw.read_bands(write(self.folder, "run.log", text))

    def test_empty_log(self):
        with self.assertRaises(ValueError):
            draw.read_bands(write(self.folder, "run.log", ""))


class Columns(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.text = (" time v(a) v(b)\n"
                     " 0.0 0.1 1.7\n"
                     " 1e-9 0.2 1.6\n"
                     " 2e-9 0.3 1.5\n")

    def test_known_values_in_asked_order(self):
        path = write(self.folder, "run.dat", self.text)
        time, b, a = draw.read_columns(path, ["v(b)", "v(a)"])
        self.assertEqual(time, [0.0, 1e-9, 2e-9])
        self.assertEqual(a, [0.1, 0.2, 0.3])
        self.assertEqual(b, [1.7, 1.6, 1.5])

    def test_missing_column(self):
        with self.assertRaises(ValueError):
            draw.read_columns(write(self.folder, "run.dat", self.text), ["v(c)"])

    def test_short_line(self):
        with self.assertRaises(ValueError):
            draw.read_columns(write(self.folder, "run.dat", self.text + " 3e-9 0.4\n"), ["v(a)"])

    def test_garbled_number(self):
        with self.assertRaises(ValueError):
            draw.read_columns(write(self.folder, "run.dat", self.text.replace("0.2", "0.x")), ["v(a)"])

    def test_time_going_back(self):
        with self.assertRaises(ValueError):
            draw.read_columns(write(self.folder, "run.dat", self.text.replace("2e-9", "0.5e-9")), ["v(a)"])

    def test_missing_file(self):
        with self.assertRaises(OSError):
            draw.read_columns(os.path.join(self.folder, "none.dat"), ["v(a)"])


class Codes(unittest.TestCase):
    def test_weights(self):
        high, low = 1.8, 0.0
        bits = [[high, low, low, high], [low, low, high, high], [low, high, low, high], [low, low, low, high]]
        self.assertEqual(draw.band_codes(bits, 1.8), [1, 4, 2, 15])

    def test_msb_against_lsb(self):
        self.assertEqual(draw.band_codes([[0.0], [0.0], [0.0], [1.7]], 1.8), [8])
        self.assertEqual(draw.band_codes([[1.7], [0.0], [0.0], [0.0]], 1.8), [1])

    def test_levels_follow_supply(self):
        self.assertEqual(draw.band_codes([[1.5], [0.0], [0.0], [0.0]], 1.8), [1])
        with self.assertRaises(ValueError):
            draw.band_codes([[1.5], [0.0], [0.0], [0.0]], 1.98)

    def test_edge_keeps_code(self):
        bits = [[1.8, 1.8, 1.8], [1.8, 0.9, 0.0], [0.0, 0.9, 1.8], [0.0, 0.0, 0.0]]
        self.assertEqual(draw.band_codes(bits, 1.8), [3, 3, 5])

    def test_first_sample_on_an_edge(self):
        with self.assertRaises(ValueError):
            draw.band_codes([[0.9], [0.0], [0.0], [0.0]], 1.8)

    def test_three_bits(self):
        with self.assertRaises(ValueError):
            draw.band_codes([[0.0], [0.0], [0.0]], 1.8)


if __name__ == "__main__":
    unittest.main()
