* wo_tap: no logic and no devices. Schematic written apart from the layout.
.subckt wo_tap VDD VSS
.ends
