import unittest

from scripts import FolderCase, run

import codes
import device_names

SCHEMATIC = """.subckt int1_bank csp vgp vcm p12 vssa
XM2 topp p12 vgp vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4
XM3 csp p12 vcm vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2
XM4 csp p12_b vcm vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4
.ends
.subckt int2_bank vgp vssa
XM4 topp p3 vgp vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2
.ends
.subckt adder inputp vcm p3 vssa
XM3 inputp p3 vcm vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5
.ends
"""
EXTRACTED = """.subckt int1_bank csp vgp vcm p12 vssa
X0 vcm p12 csp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X1 csp p12_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X2 vgp p12 topp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
C0 csp vssa 1f
.ends
.subckt int2_bank vgp vssa
X7 topp p3 vgp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
.ends
.subckt adder inputp vcm p3 vssa
X3 vcm p3 inputp vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
.ends
"""
SCHEMATICS = {"int1_bank": SCHEMATIC, "int2_bank": SCHEMATIC, "adder": SCHEMATIC}
DECK = ("let g = @m.xcore.xfirst.xm3.msky130_fd_pr__nfet_01v8_lvt[gds] + "
        "@m.xcore.xfirst.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]\n"
        "let h = @m.xcore.xsecond.xm4.msky130_fd_pr__nfet_01v8_lvt[gds]\n"
        "let k = @m.xcore.xadder.xm3.msky130_fd_pr__nfet_01v8_lvt[gds]\n")


class DeviceNamesTest(unittest.TestCase):
    def test_extracted_names(self):
        text = device_names.rewrite(DECK, SCHEMATICS, EXTRACTED)
        self.assertIn("@m.xcore.xfirst.x0.msky130_fd_pr__nfet_01v8_lvt[gds]", text)
        self.assertIn("@m.xcore.xfirst.x1.msky130_fd_pr__pfet_01v8_lvt[gds]", text)
        self.assertIn("@m.xcore.xsecond.x7.msky130_fd_pr__nfet_01v8_lvt[gds]", text)
        self.assertIn("@m.xcore.xadder.x3.msky130_fd_pr__nfet_01v8_lvt[gds]", text)

    def test_schematic_names_kept(self):
        text = device_names.rewrite(DECK, SCHEMATICS, SCHEMATIC)
        self.assertEqual(text, DECK)

    def test_missing_device(self):
        extracted = EXTRACTED.replace("X0 vcm p12 csp", "X0 vcm p12 csn")
        with self.assertRaisesRegex(codes.MeasureError, "xm3 .* matches 0 devices"):
            device_names.rewrite(DECK, SCHEMATICS, extracted)

    def test_two_candidates(self):
        extracted = EXTRACTED.replace("C0 csp", "X9 csp p12 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15\nC0 csp")
        with self.assertRaisesRegex(codes.MeasureError, "matches 2 devices .* W=4 in all"):
            device_names.rewrite(DECK, SCHEMATICS, extracted)

    def test_parallel_pieces_summed(self):
        # The Q4 short of int2_bank is drawn as two halves, one with its drain on each input
        extracted = EXTRACTED.replace("X7 topp p3 vgp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15",
                                      "X7 topp p3 vgp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
                                      "X8 vgp p3 topp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15")
        text = device_names.rewrite(DECK, SCHEMATICS, extracted)
        self.assertIn("let h = (@m.xcore.xsecond.x7.msky130_fd_pr__nfet_01v8_lvt[gds] + "
                      "@m.xcore.xsecond.x8.msky130_fd_pr__nfet_01v8_lvt[gds])", text)

    def test_parallel_pieces_saved_apart(self):
        extracted = EXTRACTED.replace("X7 topp p3 vgp vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15",
                                      "X7 topp p3 vgp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
                                      "X8 vgp p3 topp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15")
        deck = ".save @m.xcore.xsecond.xm4.msky130_fd_pr__nfet_01v8_lvt[gds] v(x)\n"
        text = device_names.rewrite(deck, SCHEMATICS, extracted)
        self.assertEqual(text, ".save @m.xcore.xsecond.x7.msky130_fd_pr__nfet_01v8_lvt[gds] "
                               "@m.xcore.xsecond.x8.msky130_fd_pr__nfet_01v8_lvt[gds] v(x)\n")


class DeviceNamesScriptTest(FolderCase, unittest.TestCase):
    def test_missing_schematic(self):
        self.write("deck.sp", DECK)
        self.write("cells.spice", EXTRACTED)
        self.write("first.spice", SCHEMATIC.split(".subckt int2_bank")[0])
        self.assertFails(run("device_names.py", "--deck", "deck.sp", "--netlist", "cells.spice",
                             "--schematic", "first.spice", signoff_dir=self.folder), "int2_bank")
