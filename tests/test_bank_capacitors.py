import re
import unittest

from scripts import FolderCase, run

import bank_capacitors
import codes


def bank_netlist(skip=None, extra="", wiring="", adder=""):
    units = {"int1_bank": [("topp", "csp", 3), ("topn", "csn", 3), ("holdp_l", "holdp_r", 8),
                           ("holdn_l", "holdn_r", 8), ("topp", "dac1p", 1), ("topn", "dac1n", 1),
                           ("topp", "dac2p", 1), ("topn", "dac2n", 1), ("vssa", "vssa", 4)],
             "int2_bank": [("topp", "botp", 1), ("topn", "botn", 1), ("holdp_l", "holdp_r", 3),
                           ("holdn_l", "holdn_r", 3)]}
    text, index = [], 0
    for bank, rows in units.items():
        text.append(f".subckt {bank} vgp vgn vssa")
        for top, bottom, count in rows:
            for _ in range(count if (bank, top, bottom) != skip else count - 1):
                text.append(f"X{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w=12.72 l=12.72")
                index += 1
        if bank == "int1_bank":
            text.append(wiring + extra)
        text.append(".ends")
    # The adder as its schematic gives it, one device a capacitor with its units in m
    text.append(".subckt adder sump sumn vssa")
    for top, bottom, count in [("sump", "inputp", 3), ("sump", "firstp", 8), ("sump", "secondp", 24),
                               ("sumn", "inputn", 3), ("sumn", "firstn", 8), ("sumn", "secondn", 24)]:
        text.append(f"X{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W=3.932 L=3.932 MF={count} m={count}")
        index += 1
    text.append(adder + ".ends")
    return "\n".join(text) + "\n"


class BankCapacitorsTest(unittest.TestCase):
    def test_units_summed_a_side(self):
        found = {line.split()[1]: line for line in bank_capacitors.lines(bank_netlist())}
        self.assertEqual(sorted(found), ["ca", "ca1", "ca2", "cd1", "cd2", "ch1", "ch2", "cs1", "cs2"])
        self.assertEqual(found["cs1"].count("@c.xfirst."), 6)
        self.assertEqual(found["ch1"].count("@c.xfirst."), 16)
        self.assertEqual(found["ch2"].count("@c.xsecond."), 6)
        self.assertIn("@c.xfirst.x0.c1[capacitance]", found["cs1"])

    def test_adder_units_in_multiplier(self):
        found = {line.split()[1]: line for line in bank_capacitors.lines(bank_netlist(), ("adder",))}
        self.assertEqual(sorted(found), ["ca", "ca1", "ca2"])
        self.assertEqual(found["ca2"].count("@c.xadder."), 2)
        self.assertIn("@c.xadder.x38.c1[capacitance]", found["ca"])

    def test_adder_other_multiplier_read_as_drawn(self):
        text = bank_netlist().replace("MF=24 m=24", "MF=23 m=23", 1)
        found = {line.split()[1]: line for line in bank_capacitors.lines(text, ("adder",))}
        self.assertEqual(found["ca2"].count("@c.xadder."), 2)

    def test_adder_missing_capacitor(self):
        text = re.sub(r"(?m)^X\d+ sump secondp .*\n", "", bank_netlist())
        with self.assertRaisesRegex(codes.MeasureError, "ca2 has no units on side p"):
            bank_capacitors.lines(text, ("adder",))

    def test_adder_garbled_multiplier(self):
        text = bank_netlist().replace("MF=8 m=8", "MF=8 m=eight", 1)
        with self.assertRaisesRegex(codes.MeasureError, "not a number"):
            bank_capacitors.lines(text, ("adder",))

    def test_dummies_left_out(self):
        text = " ".join(bank_capacitors.lines(bank_netlist()))
        devices = re.findall(r"@c\.xfirst\.(x\d+)\.", text)
        self.assertEqual(len(devices), 26)

    def test_wiring_across_plates(self):
        lines = bank_capacitors.lines(bank_netlist(wiring="C90 csp topp 1.5f\nC91 topp vssa 9f\n"))
        cs1 = next(line for line in lines if line.startswith("let cs1 "))
        self.assertIn("+ 1.5e-15)", cs1)
        self.assertNotIn("9e-15", " ".join(lines))

    def test_missing_unit_read_as_drawn(self):
        lines = bank_capacitors.lines(bank_netlist(skip=("int1_bank", "holdp_l", "holdp_r")))
        ch1 = next(line for line in lines if line.startswith("let ch1 "))
        self.assertEqual(ch1.count("@c.xfirst."), 15)

    def test_unit_on_wrong_plates(self):
        with self.assertRaisesRegex(codes.MeasureError, "no capacitor's plates"):
            bank_capacitors.lines(bank_netlist(extra="X99 topp holdp_r sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n"))

    def test_missing_bank(self):
        with self.assertRaisesRegex(codes.MeasureError, "no subcircuit int2_bank"):
            bank_capacitors.lines(bank_netlist().split(".subckt int2_bank")[0])

    def test_garbled_wiring(self):
        with self.assertRaisesRegex(codes.MeasureError, "not a number"):
            bank_capacitors.lines(bank_netlist(wiring="C90 csp topp lots\n"))


class BankCapacitorsScriptTest(FolderCase, unittest.TestCase):
    def test_marker_replaced(self):
        self.write("cells.spice", bank_netlist())
        self.write("deck.sp", "title\n.control\nop\n* Bank capacitors\nprint cs1\n.endc\n")
        result = run("bank_capacitors.py", "--netlist", "cells.spice", "--deck", "deck.sp", signoff_dir=self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        deck = (self.folder / "deck.sp").read_text()
        self.assertNotIn("* Bank capacitors", deck)
        self.assertEqual(deck.count("let "), 9)

    def test_no_marker(self):
        self.write("cells.spice", bank_netlist())
        self.write("deck.sp", "title\n.control\nop\n.endc\n")
        self.assertFails(run("bank_capacitors.py", "--netlist", "cells.spice", "--deck", "deck.sp",
                             signoff_dir=self.folder), "must hold the line")

    def test_missing_netlist(self):
        self.write("deck.sp", "* Bank capacitors\n")
        self.assertFails(run("bank_capacitors.py", "--netlist", "absent.spice", "--deck", "deck.sp",
                             signoff_dir=self.folder), "no such file")


class OneBankTest(unittest.TestCase):
    def test_second_bank_alone(self):
        text = bank_netlist().split(".subckt int2_bank")[1]
        found = bank_capacitors.lines(".subckt int2_bank" + text, ("int2_bank",))
        self.assertEqual([line.split()[1] for line in found], ["cs2", "ch2"])
