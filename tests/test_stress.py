# ==============================================================================
# test_stress.py    gate-oxide voltages from a listing and a rawfile
# ==============================================================================

import io
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np

from ammonite import stress

# ------------------------------------------------------------------------------
# Synthetic run
# ------------------------------------------------------------------------------

PARAMETERS = "w=    1.000000000000000e-06     l=    1.300000000000000e-07     nf=    1.000000000000000e+00"
LISTING = f"""	* synthetic
   585 : vdda vdda 0 1.32
   181 : .model xa.xs.xmn1:sg13g2_lv_nmos_psp psp103va type=+1 level=103.60 tr=27.0
   229 : n.xa.xs.xmn1.nsg13_lv_nmos xa.xs.d1 xa.xs.g1 xa.xs.s1 xa.xs.b1 xa.xs.xmn1:sg13g2_lv_nmos_psp {PARAMETERS}
   229 : n.xa.xs.xmn2.nsg13_lv_nmos xa.xs.d2 xa.xs.g2 xa.xs.s2 0 xa.xs.xmn2:sg13g2_lv_nmos_psp {PARAMETERS}
   356 : n.xa.xd.xmp1.nsg13_lv_pmos xa.xd.d3 xa.xd.g3 vdda xa.xd.b3 xa.xd.xmp1:sg13g2_lv_pmos_psp {PARAMETERS}
   356 : n.xa.xd.xmp2.nsg13_lv_pmos xa.xd.d4 xa.xd.g4 xa.xd.s4 vdda xa.xd.xmp2:sg13g2_lv_pmos_psp {PARAMETERS}
   412 : n.xa.xd.xr1.nres xa.xd.d3 xa.xd.d4 0 xa.xd.xr1:res_rppd w=0.5e-6 l=2e-6
   590 : r1 xa.xd.d3 0 1k
"""
TIME = np.linspace(0.0, 100e-9, 101)
FIRST = 30
SECOND = 60


def wave(rest, first, second):
    """A level with one value at FIRST and another at SECOND."""
    values = np.full_like(TIME, rest)
    values[FIRST] = first
    values[SECOND] = second
    return values


def waveforms():
    """Node voltages with a known worst pair for each device, in both orders."""
    nodes = {"vdda": np.full_like(TIME, 1.32), "vssa": np.zeros_like(TIME)}
    nodes["vdda"][80] = 1.45

    # NMOS, gate 1.5 V over its source first, then 1.4 V over its drain
    nodes["xa.xs.g1"] = wave(0.0, 1.7, 1.6)
    nodes["xa.xs.d1"] = wave(0.2, 1.0, 0.2)
    nodes["xa.xs.s1"] = wave(0.2, 0.2, 0.9)
    nodes["xa.xs.b1"] = np.full_like(TIME, 0.5)

    # NMOS with its bulk on ground, the two instants swapped
    nodes["xa.xs.g2"] = wave(0.0, 1.6, 1.7)
    nodes["xa.xs.d2"] = wave(0.2, 0.2, 1.0)
    nodes["xa.xs.s2"] = wave(0.2, 0.9, 0.2)

    # PMOS, gate 1.5 V under its source first, then boosted 1.4 V over its drain
    nodes["xa.xd.g3"] = wave(1.32, -0.18, 2.0)
    nodes["xa.xd.d3"] = wave(1.32, 0.6, 0.6)
    nodes["xa.xd.b3"] = np.full_like(TIME, 1.2)

    # PMOS, gate 1.4 V under its drain first, then 1.5 V over its source
    nodes["xa.xd.g4"] = wave(1.0, 0.0, 2.0)
    nodes["xa.xd.d4"] = wave(1.0, 1.4, 1.2)
    nodes["xa.xd.s4"] = wave(1.0, 0.8, 0.5)
    return nodes


def raw_bytes(nodes, points=None, flags="real"):
    """A binary rawfile laid out as ngspice's write command lays it out."""
    names = ["time"] + [f"v({name})" for name in nodes] + ["i(vdda)"]
    columns = [TIME] + list(nodes.values()) + [np.zeros_like(TIME)]
    lines = ["Title: * synthetic", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(TIME)}", "Variables:"]
    kinds = ["time"] + ["voltage"] * len(nodes) + ["current"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    header = ("\n".join(lines) + "\nBinary:\n").encode("ascii")
    return header + np.column_stack(columns).astype("<f8").tobytes()


def run_folder(directory, listing=LISTING, raw=None):
    folder = Path(directory)
    (folder / "listing.txt").write_text(listing)
    (folder / "stress.raw").write_bytes(raw if raw is not None else raw_bytes(waveforms()))
    return folder


def measured(folder, start=0.0):
    devices = stress.read_listing(folder / "listing.txt")
    names, data = stress.read_raw(folder / "stress.raw")
    return {item.device.instance: item for item in
            stress.oxide_stress(devices, data[:, 0], stress.node_voltages(names, data), start)}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

class KnownAnswerTest(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.folder = run_folder(self.directory.name)

    def tearDown(self):
        self.directory.cleanup()

    def check(self, item, peaks, worst):
        for pair, (value, index) in peaks.items():
            self.assertAlmostEqual(item.peaks[pair][0], value, places=9, msg=pair)
            self.assertAlmostEqual(item.peaks[pair][1], TIME[index], places=15, msg=pair)
        self.assertEqual(item.worst[0], worst)

    def test_terminals_and_types(self):
        devices = stress.read_listing(self.folder / "listing.txt")
        self.assertEqual([device.instance for device in devices],
                         ["xa.xs.xmn1", "xa.xs.xmn2", "xa.xd.xmp1", "xa.xd.xmp2"])
        self.assertEqual([device.kind for device in devices], ["nmos", "nmos", "pmos", "pmos"])
        first = devices[0]
        self.assertEqual((first.drain, first.gate, first.source, first.bulk),
                         ("xa.xs.d1", "xa.xs.g1", "xa.xs.s1", "xa.xs.b1"))
        self.assertEqual(first.block, "xa.xs")

    def test_nmos_source_then_drain(self):
        peaks = {"gs": (1.5, FIRST), "gd": (1.4, SECOND), "gb": (1.2, FIRST)}
        self.check(measured(self.folder)["xa.xs.xmn1"], peaks, "gs")

    def test_nmos_drain_then_source(self):
        peaks = {"gs": (1.5, SECOND), "gd": (1.4, FIRST), "gb": (1.7, SECOND)}
        self.check(measured(self.folder)["xa.xs.xmn2"], peaks, "gb")

    def test_pmos_source_then_drain(self):
        peaks = {"gs": (1.5, FIRST), "gd": (1.4, SECOND), "gb": (1.38, FIRST)}
        self.check(measured(self.folder)["xa.xd.xmp1"], peaks, "gs")

    def test_pmos_drain_then_source(self):
        peaks = {"gs": (1.5, SECOND), "gd": (1.4, FIRST), "gb": (1.32, FIRST)}
        self.check(measured(self.folder)["xa.xd.xmp2"], peaks, "gs")

    def test_worst_first_and_window(self):
        devices = stress.read_listing(self.folder / "listing.txt")
        names, data = stress.read_raw(self.folder / "stress.raw")
        ranked = stress.oxide_stress(devices, data[:, 0], stress.node_voltages(names, data))
        self.assertEqual([item.device.instance for item in ranked],
                         ["xa.xs.xmn2", "xa.xd.xmp1", "xa.xd.xmp2", "xa.xs.xmn1"])
        late = measured(self.folder, start=TIME[FIRST + 1])["xa.xs.xmn1"]
        self.check(late, {"gs": (0.7, SECOND), "gd": (1.4, SECOND), "gb": (1.1, SECOND)}, "gd")

    def test_report_lists_devices_above_limit(self):
        output = io.StringIO()
        with redirect_stdout(output):
            self.assertEqual(stress.main([str(self.folder), "--from", "0", "--stop", "100n"]), 0)
        text = output.getvalue()
        self.assertIn("mos_count = 4", text)
        self.assertIn("above_limit = 4", text)
        self.assertIn("worst_oxide_v = 1.7000", text)
        self.assertIn("supply_peak_v = 1.4500", text)
        self.assertIn("above_supply_peak = 4", text)
        self.assertIn("overstressed = 4", text)
        self.assertIn(" 250.0\n", text)
        above = text.split("Every MOS")[0]
        self.assertIn("xa.xs\n", above)
        self.assertIn("xa.xd\n", above)
        output = io.StringIO()
        with redirect_stdout(output):
            stress.main([str(self.folder), "--limit", "1.6"])
        self.assertIn("above_limit = 1", output.getvalue())
        output = io.StringIO()
        with redirect_stdout(output):
            stress.main([str(self.folder), "--from", "40n"])
        self.assertIn("supply_peak_v = 1.4500", output.getvalue())
        self.assertIn("above_supply_peak = 2", output.getvalue())

    def test_supply_peak_sets_the_list(self):
        # after 40 ns two devices reach 1.4 V, above the limit but under the
        # supply's own 1.45 V, and two reach 1.5 and 1.7 V
        output = io.StringIO()
        with redirect_stdout(output):
            stress.main([str(self.folder), "--from", "40n"])
        text = output.getvalue()
        self.assertIn("above_limit = 4", text)
        self.assertIn("overstressed = 2", text)
        listed = text.split("Every MOS")[0]
        self.assertIn("\nxmn2 ", listed)
        self.assertIn("\nxmp2 ", listed)
        self.assertNotIn("\nxmn1 ", listed)
        self.assertNotIn("\nxmp1 ", listed)
        output = io.StringIO()
        with redirect_stdout(output):
            stress.main([str(self.folder), "--from", "40n", "--limit", "1.6"])
        self.assertIn("overstressed = 1", output.getvalue())
        self.assertNotIn("\nxmp2 ", output.getvalue().split("Every MOS")[0])


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

class BadInputTest(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.directory.cleanup()

    def test_missing_node(self):
        nodes = waveforms()
        del nodes["xa.xs.g2"]
        folder = run_folder(self.directory.name, raw=raw_bytes(nodes))
        with self.assertRaisesRegex(ValueError, "xa.xs.xmn2: node xa.xs.g2"):
            measured(folder)

    def test_missing_files(self):
        with self.assertRaises(FileNotFoundError):
            stress.read_listing(Path(self.directory.name) / "listing.txt")
        with self.assertRaises(FileNotFoundError):
            stress.read_raw(Path(self.directory.name) / "stress.raw")

    def test_empty_raw(self):
        folder = run_folder(self.directory.name, raw=b"")
        with self.assertRaisesRegex(ValueError, "no binary data"):
            measured(folder)

    def test_truncated_raw(self):
        folder = run_folder(self.directory.name, raw=raw_bytes(waveforms())[:-12])
        with self.assertRaisesRegex(ValueError, "data bytes"):
            measured(folder)

    def test_point_count_disagrees(self):
        folder = run_folder(self.directory.name, raw=raw_bytes(waveforms(), points=200))
        with self.assertRaisesRegex(ValueError, "data bytes"):
            measured(folder)

    def test_complex_raw(self):
        folder = run_folder(self.directory.name, raw=raw_bytes(waveforms(), flags="complex"))
        with self.assertRaisesRegex(ValueError, "not real"):
            measured(folder)

    def test_garbled_header(self):
        raw = raw_bytes(waveforms()).replace(b"\t3\tv(", b"\tx3\tv(", 1)
        folder = run_folder(self.directory.name, raw=raw)
        with self.assertRaisesRegex(ValueError, "unreadable variable"):
            measured(folder)

    def test_no_mos(self):
        listing = "   585 : vdda vdda 0 1.32\n   590 : r1 a 0 1k\n"
        folder = run_folder(self.directory.name, listing=listing)
        with self.assertRaisesRegex(ValueError, "no MOS"):
            measured(folder)

    def test_mos_card_cut_short(self):
        listing = LISTING + "   229 : n.xa.xs.xmn3.nsg13_lv_nmos xa.xs.d1 xa.xs.g1 xa.xs:sg13g2_lv_nmos_psp w=1e-6\n"
        folder = run_folder(self.directory.name, listing=listing)
        with self.assertRaisesRegex(ValueError, "with 2 nodes"):
            measured(folder)

    def test_unknown_psp_card(self):
        listing = LISTING + f"   229 : n.xa.xs.xmv1.nsg13_hv_var xa.xs.d1 xa.xs.g1 xa.xs.s1 0 xa.xs.xmv1:sg13g2_var_psp {PARAMETERS}\n"
        folder = run_folder(self.directory.name, listing=listing)
        with self.assertRaisesRegex(ValueError, "neither nmos nor pmos"):
            measured(folder)

    def test_missing_supply(self):
        folder = run_folder(self.directory.name)
        with self.assertRaisesRegex(ValueError, "supply node vddx"):
            stress.main([str(folder), "--supply", "VDDX"])

    def test_run_stopped_early(self):
        folder = run_folder(self.directory.name)
        with self.assertRaisesRegex(ValueError, "stopped"):
            stress.main([str(folder), "--stop", "200n"])


if __name__ == "__main__":
    unittest.main()
