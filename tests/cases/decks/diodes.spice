* Deck compare cases: antenna diodes drawn 0.78 x 0.78 um (a = 0.6084 um2, p = 3.12 um), against
* the exact values, values 0.00011 um2 and 0.0006 um past the deck's tolerances (0.0001 um2,
* 0.0005 um), 0.00009 um2 and 0.0004 um inside them, and two diodes of half the size (m=2)
.subckt dantenna_exact A VDD VSS
DD1 VSS A dantenna a=0.6084p p=3.12u
.ends
.subckt dantenna_area_past A VDD VSS
DD1 VSS A dantenna a=0.60851p p=3.12u
.ends
.subckt dantenna_area_inside A VDD VSS
DD1 VSS A dantenna a=0.60849p p=3.12u
.ends
.subckt dantenna_perimeter_past A VDD VSS
DD1 VSS A dantenna a=0.6084p p=3.1206u
.ends
.subckt dantenna_perimeter_inside A VDD VSS
DD1 VSS A dantenna a=0.6084p p=3.1204u
.ends
.subckt dantenna_m2 A VDD VSS
DD1 VSS A dantenna a=0.3042p p=1.56u m=2
.ends
.subckt dpantenna_exact A VDD VSS
DD1 A VDD dpantenna a=0.6084p p=3.12u
.ends
.subckt dpantenna_area_past A VDD VSS
DD1 A VDD dpantenna a=0.60851p p=3.12u
.ends
.subckt dpantenna_perimeter_past A VDD VSS
DD1 A VDD dpantenna a=0.6084p p=3.1206u
.ends
.subckt dpantenna_m2 A VDD VSS
DD1 A VDD dpantenna a=0.3042p p=1.56u m=2
.ends
