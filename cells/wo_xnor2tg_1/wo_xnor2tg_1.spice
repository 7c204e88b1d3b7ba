* wo_xnor2tg_1: Y = !(A ^ B). Schematic written apart from the layout.
* Topology: the transmission-gate XOR of "Full Adders in Transmission-Gate and
* Pass-Transistor Logic", section 2.4 (first structure: B selected by the complementary pair
* A/AB, full swing on every path), with A inverted locally and a restoring inverter:
*   AB = !A                          (MNA, MPA: the local inverter on A)
*   A = 0: the TG (MNT gate AB, MPT gate A) passes B to X, so X = B
*   A = 1: the inverter on B powered from A (MPI source) and AB (MNI source) drives X = !B
*   so X = A ^ B, and the restoring inverter (MNY, MPY) gives Y = !X = A xnor B.
* Pass inputs: B (through the TG) and A (the MPI source), as the plan's pin policy allows.
* Sizes (sg13_lv devices, L = 0.13 um, 1.2 V):
*   NMOS w = 0.50 um, about 3x the 0.15 um minimum, as section 3.5 of the same article advises
*     for TG devices; one contact per diffusion fits and keeps the row at 8 tracks.
*   PMOS w = 0.78 um, 1.56x the NMOS (section 3.5: PMOS 1.5-2x NMOS in a TG, for near
*     symmetric pass delay), the widest that leaves the top Metal1 track free in the 8-track row.
*   The local and restoring inverters use the same sizes, so each diffusion strip is one width.
.subckt wo_xnor2tg_1 A B Y VDD VSS
XMNA AB A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPA AB A VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMNT X AB B VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPT X A B VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMNI X B AB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPI X B A VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMNY Y X VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPY Y X VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
.ends
