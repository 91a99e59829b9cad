* pin orders as the kit's cell netlist writes them
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
