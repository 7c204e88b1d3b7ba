* wo_fill_1: no logic and no devices. Schematic written apart from the layout.
.subckt wo_fill_1 VDD VSS
.ends
