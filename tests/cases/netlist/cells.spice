* two cells whose SPICE port order differs from their Verilog pin order

.subckt cell_nand2 Y A B VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XN1 Y A mid VSS sg13_lv_nmos w=0.5u l=0.13u
XN2 mid B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

.subckt cell_dff Q CLK D RESET_B
+ VDD VSS
XN1 Q CLK D VSS sg13_lv_nmos w=0.5u l=0.13u
XP1 Q RESET_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends

.subckt cell_unused Y A VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
