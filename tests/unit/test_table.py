"""Tests of the model table's writer and reader, through its own fields."""
import importlib.util
import re
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("table", ROOT / "model/table.py")
tb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tb)


def rows():
    """A table with a different value in every cell: six significant digits or fewer, both signs,
    and magnitudes that the writer prints in exponent form."""
    out = {}
    for i, c in enumerate(tb.CORNERS):
        row = {}
        for k, n in enumerate(tb.NAMES):
            v = (k + 1) * 1.25 + i * 0.0625
            if k % 3 == 1:
                v = -v
            if k % 5 == 2:
                v *= 1e-7
            row[n] = float(f"{v:.5g}")
        out[c] = row
    return out


class Table(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.path = Path(self.tmp.name) / "corners.svh"

    def tearDown(self):
        self.tmp.cleanup()

    def test_round_trip(self):
        x = rows()
        tb.write(self.path, x, runs="a test")
        self.assertEqual(tb.read(self.path), x)

    def test_values_stay_in_their_corner_and_field(self):
        x = rows()
        tb.write(self.path, x)
        y = tb.read(self.path)
        a, b = tb.CORNERS[0], tb.CORNERS[1]
        self.assertNotEqual(y[a], y[b])
        self.assertEqual(y[b][tb.NAMES[0]], x[b][tb.NAMES[0]])
        self.assertEqual(y[a][tb.NAMES[-1]], x[a][tb.NAMES[-1]])

    def test_write_missing_field_fails(self):
        x = rows()
        del x[tb.CORNERS[2]][tb.NAMES[3]]
        with self.assertRaises(SystemExit):
            tb.write(self.path, x)

    def test_write_missing_corner_fails(self):
        x = rows()
        del x[tb.CORNERS[-1]]
        with self.assertRaises(SystemExit):
            tb.write(self.path, x)

    def test_read_missing_field_fails(self):
        tb.write(self.path, rows())
        name = tb.NAMES[4]
        text = self.path.read_text()
        cut = re.sub(rf"\b{name} = [^;]*;", "", text, count=1)
        self.assertNotEqual(cut, text)
        self.path.write_text(cut)
        with self.assertRaises(SystemExit):
            tb.read(self.path)

    def test_read_garbled_value_fails(self):
        tb.write(self.path, rows())
        name = tb.NAMES[5]
        text = self.path.read_text()
        for bad in ("1.2.3", "--", "x1"):
            self.path.write_text(re.sub(rf"\b{name} = [^;]*;", f"{name} = {bad};", text, count=1))
            with self.assertRaises((SystemExit, ValueError)):
                tb.read(self.path)


if __name__ == "__main__":
    unittest.main()
