* Decks bench case: nmos_640 with no device, so the decks' NMOS has no counterpart
.subckt nmos_640 A Y VDD VSS
Cw0 A Y 1e-17
.ends
