# ==============================================================================
# test_vcd.py    value change dump reader
# ==============================================================================

import tempfile
import unittest
from pathlib import Path

from ammonite import vcd

DUMP = """$date today $end
$timescale 1 fs $end
$var wire 1 ! dclk $end
$var wire 1 " valid $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#1000000
1!
#6000000
0!
1"
#11000000
1!
"""


class ReadTest(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "dump.vcd"
        path.write_text(text)
        return path

    def test_edges_and_levels(self):
        changes = vcd.read(self.write(DUMP), ["dclk", "valid"])
        for found, expected in zip(vcd.edges(changes["dclk"]), [1e-9, 11e-9]):
            self.assertAlmostEqual(found, expected, delta=1e-18)
        self.assertEqual(len(vcd.edges(changes["dclk"])), 2)
        self.assertAlmostEqual(vcd.edges(changes["dclk"], rising=False)[0], 6e-9, delta=1e-18)
        self.assertEqual(vcd.value_at(changes["valid"], 5e-9), "0")
        self.assertEqual(vcd.value_at(changes["valid"], 7e-9), "1")

    def test_time_unit(self):
        changes = vcd.read(self.write(DUMP.replace("1 fs", "1 ps")), ["dclk"])
        self.assertAlmostEqual(vcd.edges(changes["dclk"])[0], 1e-6, delta=1e-15)

    def test_missing_file(self):
        with self.assertRaises(vcd.VcdError):
            vcd.read("/nonexistent/dump.vcd", ["dclk"])

    def test_missing_signal(self):
        with self.assertRaises(vcd.VcdError):
            vcd.read(self.write(DUMP), ["dout0"])

    def test_garbled_line(self):
        with self.assertRaises(vcd.VcdError):
            vcd.read(self.write(DUMP.replace("#6000000", "#6e6")), ["dclk"])
        with self.assertRaises(vcd.VcdError):
            vcd.read(self.write(DUMP + "q!\n"), ["dclk"])

    def test_cut_header(self):
        with self.assertRaises(vcd.VcdError):
            vcd.read(self.write(DUMP.split("$enddefinitions")[0]), ["dclk"])


if __name__ == "__main__":
    unittest.main()
