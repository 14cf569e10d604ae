* own test cells for sintap/gates.py (pin orders as the kit's: outputs first, VDD VSS last)
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
.ends sg13g2_inv_1
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=740n l=130n
XN1 Q CLK VSS VSS sg13_lv_nmos w=740n l=130n
XP0 Q RESET_B VDD VDD sg13_lv_pmos w=1.12u l=130n
.ends sg13g2_dfrbpq_1
.subckt sg13g2_tiehi L_HI VDD VSS
XP1 L_HI VSS VDD VDD sg13_lv_pmos w=1.155u l=130n
.ends sg13g2_tiehi
.subckt sg13g2_fill_1 VDD VSS
.ends sg13g2_fill_1
