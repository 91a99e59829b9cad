* made-up logic netlist for test_logic_path.py: CLK through two delay cells to
* RSTL, a third delay cell behind RSTL, a flip-flop and an inverter on CLK, and
* a NAND gate that neither loads the path nor drives it
.subckt sar_logic CLK RST_N D RSTL Q Y VDD VSS
X_1_ n1 CLK VDD VSS sg13g2_dlygate4sd3_1
X_2_ RSTL n1 VDD VSS sg13g2_dlygate4sd3_1
X_3_ n3 RSTL VDD VSS sg13g2_dlygate4sd3_1
X_4_ Q CLK D RST_N VDD VSS sg13g2_dfrbpq_1
X_5_ nclk CLK VDD VSS sg13g2_inv_1
X_6_ Y D nclk VDD VSS sg13g2_nand2_1
X_7_ n7 D Q VDD VSS sg13g2_nand2_1
.ends sar_logic
