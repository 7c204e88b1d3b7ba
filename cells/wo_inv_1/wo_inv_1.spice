* wo_inv_1: Y = !A. Schematic written apart from the layout.
* Sizes (sg13_lv devices, L = 0.13 um, 1.2 V):
*   MN w = 0.64 um: the 1x pull-down; 0.64 um takes two contacts on each side of the gate.
*   MP w = 1.04 um: about 1.6x the NMOS, so rise and fall are near balanced (hole mobility
*   roughly half the electron's); it fits the template's PMOS band (1.95 to 3.06 um).
.subckt wo_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.04u l=0.13u ng=1 m=1
.ends
