import unittest

from scripts import FolderCase, figures, run

import codes
import wiring

MIM = "sky130_fd_pr__cap_mim_m3_1 w=12.72 l=12.72"


def netlist(int1_extra="", adder_extra="", drop=None):
    """The three cells with one unit on every plate pair and a few known wiring capacitors."""
    cells = {
        "int1_bank": ["topp csp", "topn csn", "holdp_l holdp_r", "holdn_l holdn_r", "topp dac1p", "topn dac1n",
                      "topp dac2p", "topn dac2n"],
        "int2_bank": ["topp botp", "topn botn", "holdp_l holdp_r", "holdn_l holdn_r"],
        "adder": ["sump inputp", "sumn inputn", "sump firstp", "sumn firstn", "sump secondp", "sumn secondn"],
    }
    switches = {
        "int1_bank": ["topp p12 vgp vssa", "topn p12 vgn vssa", "holdp_r p12 vop vssa", "holdn_r p12 von vssa",
                      "dac1p d1n vssa vssa", "dac1n d1p vssa vssa", "dac2p d2n vssa vssa", "dac2n d2p vssa vssa"],
        "int2_bank": ["botp p12t vop vssa", "botn p12t von vssa", "topp p3 vgp vssa", "topn p3 vgn vssa"],
        "adder": ["firstp p12t von vssa", "firstn p12t vop vssa", "inputp p12t vinn vssa", "inputn p12t vinp vssa"],
    }
    wiring_lines = {
        # Side p: 10 fF on topp, 2 fF across Cs1 (left out), 3 fF between vgp and topp (inside the set)
        "int1_bank": ["C0 topp vssa 10f", "C1 topp csp 2f", "C2 vgp topp 3f", "C3 topn vssa 12f",
                      "C4 holdp_r vssa 40f", "C5 holdn_r vssa 40f", "C6 holdp_r holdn_r 5f",
                      "C7 p12 holdp_r 1.5f", "C8 p12 holdn_r 1.0f"] + int1_extra.splitlines(),
        "int2_bank": ["C0 vgp vssa 4f", "C1 vgn vssa 4f", "C2 botp vssa 6f", "C3 botn vssa 6f"],
        "adder": ["C0 firstn vssa 7f", "C1 firstp vssa 7f", "C2 sump firstp 2f"] + adder_extra.splitlines(),
    }
    text = []
    for cell in cells:
        text.append(f".subckt {cell} vgp vgn vop von vssa")
        for index, plates in enumerate(cells[cell]):
            if (cell, plates) != drop:
                text.append(f"X{index} {plates} {MIM}")
        for index, terminals in enumerate(switches[cell]):
            text.append(f"X{100 + index} {terminals} sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15")
        text += wiring_lines[cell]
        text.append(".ends")
    return "\n".join(text) + "\n"


class WiringTest(FolderCase, unittest.TestCase):
    def measure(self, text):
        path = self.folder / "cells.spice"
        path.write_text(text)
        return run("wiring.py", "--netlist", path)

    def test_known_sums(self):
        result = self.measure(netlist())
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        # p: topp 10 fF, int2 vgp 4 fF; n: topn 12 fF, int2 vgn 4 fF
        self.assertAlmostEqual(values["virtual_ground_p_ff"], 14.0, places=6)
        self.assertAlmostEqual(values["virtual_ground_n_ff"], 16.0, places=6)
        self.assertAlmostEqual(values["virtual_ground_ff"], 16.0, places=6)
        # p: holdp_r 40 + 5 + 1.5, botp 6, firstn 7; n: holdn_r 40 + 5 + 1.0, botn 6, firstp 7
        self.assertAlmostEqual(values["output_p_ff"], 59.5, places=6)
        self.assertAlmostEqual(values["output_n_ff"], 59.0, places=6)
        self.assertAlmostEqual(values["coupling_imbalance_ff"], 0.5, places=6)

    def test_sides_swapped(self):
        swapped = netlist().replace("C0 topp vssa 10f", "C0 topp vssa 12f").replace("C3 topn vssa 12f",
                                                                                    "C3 topn vssa 10f")
        values = figures(self.measure(swapped))
        self.assertAlmostEqual(values["virtual_ground_p_ff"], 16.0, places=6)
        self.assertAlmostEqual(values["virtual_ground_n_ff"], 14.0, places=6)
        self.assertAlmostEqual(values["virtual_ground_ff"], 16.0, places=6)

    def test_dac_lines_compared_as_mirrors(self):
        values = figures(self.measure(netlist(int1_extra="C9 dac1n holdn_r 21.3f\nC10 dac1p holdp_r 0.8f")))
        self.assertAlmostEqual(values["coupling_imbalance_ff"], 20.5, places=6)

    def test_missing_net_fails(self):
        text = netlist().replace("botn p12t von vssa", "botx p12t von vssa").replace("botn", "botx")
        result = self.measure(text)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("int2_bank has no net botn", result.stderr)

    def test_schematic_without_wiring_fails(self):
        text = "\n".join(line for line in netlist().splitlines() if not line.startswith("C")) + "\n"
        result = self.measure(text)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("holds no wiring capacitance", result.stderr)

    def test_missing_cell_fails(self):
        text = netlist().replace(".subckt adder", ".subckt other")
        with self.assertRaisesRegex(codes.MeasureError, "no subcircuit adder"):
            wiring.couplings(text)


if __name__ == "__main__":
    unittest.main()
