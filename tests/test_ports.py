# ==============================================================================
# test_ports.py    leaf netlists against the block port lists
# ==============================================================================

import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PORTS = {
    "sample_switch": "VIN TOP VCMI B1 B2 B3 B4 BF BK TRK SMP VDDA VSSA",
    "mdac_caps": "TOPP TOPN BP1 BP2 BP3 BP4 BPF BN1 BN2 BN3 BN4 BNF VSSA",
    "csamp": "INP INN OUTP OUTN AMP T0 T1 T2 T3 VDDA VSSA",
    "strongarm": "INP INN RAP RBP RAN RBN VREFN TRK SMP STB DL QUP QDN VDDA VSSA",
    "dac_switches": "BP1 BP2 BP3 BP4 BPF BN1 BN2 BN3 BN4 BNF OUTP OUTN VREFP VREFN DUP DDN DL FLIP VDDA VSSA",
    "vcmi_gen": "VCMI P1 P2 ENR VREFP VREFN VDDA VSSA",
    "phase_gen": "CLK EN P1 P1E P2 P2E STB1 STB2 DL1 DL2 AMP1 AMP2 ENR VDDA VSSA",
}

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "cparasitic"}


def netlist(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not path.is_file():
        raise AssertionError(f"{path} is missing: run make netlists")
    return path.read_text()


class PortTest(unittest.TestCase):
    def test_port_order(self):
        for cell, ports in PORTS.items():
            with self.subTest(cell=cell):
                head = re.search(rf"(?m)^\.subckt {cell} (.*)$", netlist(cell))
                self.assertIsNotNone(head, f"{cell}: no .subckt line")
                self.assertEqual(head[1].split(), ports.split())

    def test_only_kit_devices(self):
        for cell in PORTS:
            with self.subTest(cell=cell):
                for line in netlist(cell).split("\n"):
                    words = line.split()
                    if not words or words[0][0] in "*.+":
                        continue
                    self.assertEqual(words[0][0].upper(), "X", f"{cell}: {line}")
                    self.assertTrue(KIT_DEVICES & {word.lower() for word in words}, f"{cell}: {line} is no kit device")


if __name__ == "__main__":
    unittest.main()
