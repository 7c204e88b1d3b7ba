* wo_buf_2: X = A. Schematic written apart from the layout.
* Topology: an inverter into a 2x inverter, as the kit's sg13g2_buf_2.
* Sizes (sg13_lv devices, L = 0.13 um, 1.2 V):
*   Both stages use wo_inv_1's devices (NMOS w = 0.64 um, PMOS w = 1.04 um); the output stage
*   has two of each in parallel (two gate fingers sharing the X drain), so it drives 2x
*   wo_inv_1. The kit's buf_2 output stage is 1.48/2.24 um; its 9-track row holds wider
*   fingers than this 8-track template.
.subckt wo_buf_2 A X VDD VSS
XMN0 N1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMP0 N1 A VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
XMN1 X N1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMN2 X N1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMP1 X N1 VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
XMP2 X N1 VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
.ends
