# ==============================================================================
# test_wakeup.py    decks of the two wake-up transients
# ==============================================================================

import re
import unittest
from pathlib import Path
from unittest import mock

from ammonite import wakeup


class DeckTest(unittest.TestCase):
    def test_two_decks_differ_in_switch_and_length(self):
        supply, held = wakeup.decks("/corner/header.spice", "/corner/cells.spice")
        changed = [(a, b) for a, b in zip(supply.splitlines(), held.splitlines()) if a != b]
        self.assertEqual(len(supply.splitlines()), len(held.splitlines()))
        self.assertEqual(len(changed), 2)
        self.assertIn(".param held=0 ", changed[0][0])
        self.assertIn(".param held=1 ", changed[0][1])
        self.assertRegex(changed[1][0], r"^\.tran 100p 552n ")
        self.assertRegex(changed[1][1], r"^\.tran 100p 332n ")

    def test_corner_and_cells_come_from_signoff(self):
        supply, _ = wakeup.decks("/corner/header.spice", "/corner/cells.spice")
        self.assertNotRegex(supply, r"(?m)^\.lib ")
        self.assertNotIn("leaves.spice", supply)
        self.assertNotRegex(supply, r"(?m)^\.param vdd=")
        self.assertLess(supply.index(".include /corner/header.spice"), supply.index("xadc "))
        self.assertIn(".include /corner/cells.spice", supply)
        self.assertIn('sim_args=["./conv_ctrl.vvp"]', supply)
        for path in re.findall(r"(?m)^\.include (\S+)$", supply):
            if not path.startswith("/corner/"):
                self.assertTrue(Path(path).is_file(), path)

    def test_changed_bench_fails(self):
        text = wakeup.DECK.read_text().replace(".param held=0 ", ".param held=0\n.param other=1 ")
        with mock.patch.object(Path, "read_text", lambda path, *args, **keywords: text if path == wakeup.DECK
                               else open(path).read()):
            with self.assertRaises(ValueError):
                wakeup.decks("/h", "/n")


if __name__ == "__main__":
    unittest.main()
