import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[2] / "scripts" / "mapped_to_spice.py"

KIT_SPICE = """\
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
"""

MAPPED = """\
module top(clk, a, b, y);
  input clk;
  wire clk;
  input a;
  input b;
  output y;
  wire \\state[0] ;
  wire _1_;
  sg13g2_nand2b_1 _2_ (
    .B(a),
    .A_N(\\state[0] ),
    .Y(_1_)
  );
  sg13g2_dfrbp_1 _3_ (
    .RESET_B(b),
    .D(_1_),
    .CLK(clk),
    .Q(\\state[0] )
  );
  assign y = \\state[0] ;
endmodule
"""


def convert(mapped_text, top="top"):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "kit.spice").write_text(KIT_SPICE)
        (folder / "mapped.v").write_text(mapped_text)
        result = subprocess.run(
            [sys.executable, str(SCRIPT), str(folder / "mapped.v"), str(folder / "out.spice"),
             "--top", top, "--kit-spice", str(folder / "kit.spice")],
            capture_output=True, text=True)
        spice = (folder / "out.spice").read_text() if result.returncode == 0 else ""
        return result.returncode, spice


class MappedToSpiceTest(unittest.TestCase):

    def test_pins_follow_kit_order(self):
        code, spice = convert(MAPPED)
        self.assertEqual(code, 0)
        lines = spice.splitlines()
        self.assertEqual(lines[0], ".subckt top clk a b y vdd vss")
        self.assertIn("X_2_ _1_ y a vdd vss sg13g2_nand2b_1", lines)
        self.assertIn("X_3_ y _3__q_n clk _1_ b vdd vss sg13g2_dfrbp_1", lines)
        self.assertEqual(lines[-1], ".ends top")

    def test_constant_goes_to_rail(self):
        code, spice = convert(MAPPED.replace(".B(a)", ".B(1'h1)"))
        self.assertEqual(code, 0)
        self.assertIn("X_2_ _1_ y vdd vdd vss sg13g2_nand2b_1", spice)

    def test_unknown_cell_fails(self):
        code, _ = convert(MAPPED.replace("sg13g2_nand2b_1 _2_", "sg13g2_nand9_1 _2_"))
        self.assertNotEqual(code, 0)

    def test_unconnected_input_fails(self):
        code, _ = convert(MAPPED.replace("    .RESET_B(b),\n", ""))
        self.assertNotEqual(code, 0)

    def test_garbled_netlist_fails(self):
        code, _ = convert(MAPPED.replace("endmodule", ""))
        self.assertNotEqual(code, 0)
        code, _ = convert(MAPPED, top="missing")
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
