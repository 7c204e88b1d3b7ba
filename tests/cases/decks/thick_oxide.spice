* Deck compare case: a thick-oxide NMOS and PMOS, each on its own nets
.subckt thick_oxide A Y B Z VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.64u l=0.13u ng=1 m=1
XMP Z B VDD VDD sg13_hv_pmos w=1.0u l=0.13u ng=1 m=1
.ends
