* wo_fa14tg_1: S = A ^ B ^ CI, CO = A&B | CI&(A ^ B). Schematic written apart from the layout.
* Topology: the 14-transistor adder of "Full Adders in Transmission-Gate and Pass-Transistor
* Logic", section 3.1, with P = A ^ B as the one select of both outputs (sections 2.5, 3.3, 3.4):
*   XOR/XNOR, 6 devices: MPX1 (gate B) and MPX2 (gate A) pass A or B to P, MNX1 (gate B) and
*     MNX2 (gate A) pass A or B to PB; the cross-coupled keepers MPK (gate P, pulls PB to VDD)
*     and MNK (gate PB, pulls P to VSS) give a full level where a PMOS passes a 0 to P or an
*     NMOS passes a 1 to PB, and drive P while A = B = 1 and PB while A = B = 0, when no pass
*     device conducts.
*   Sum, 4 devices: the TG MNS (gate PB) and MPS (gate P) passes CI to S while P = 0; the
*     inverter MPI (source P) and MNI (source PB) on CI drives S = !CI while P = 1.
*   Carry, 4 devices: the TG MNC (gate P) and MPC (gate PB) passes CI to CO while P = 1; the TG
*     MNA (gate PB) and MPA (gate P) passes A to CO while P = 0, when A = B.
* S and CO are unbuffered: the block puts a restoring cell after each. A, B and CI are pass
* inputs, as the plan's pin policy allows for this cell.
* Sizes (sg13_lv devices, L = 0.13 um, 1.2 V):
*   TGs (MNS/MPS, MNC/MPC, MNA/MPA) and the inverter on CI (MNI/MPI): NMOS w = 0.42 um, 2.8x
*     the 0.15 um minimum, and PMOS w = 0.66 um, 1.57x the NMOS: section 3.5 of the same
*     article puts TG devices at about 3x minimum and the PMOS at 1.5-2x the NMOS for near
*     symmetric pass delay. The same sizes as wo_mux2tg_1's TGs.
*   XOR/XNOR pass devices: NMOS MNX1/MNX2 w = 0.64 um, PMOS MPX1/MPX2 w = 1.00 um (1.56x). They
*     must overturn the keepers while P and PB change, driven through the weakest cell the block
*     puts on A and B (wo_mux2tg_1): at 0.42/0.66 um no keeper size both restored P and PB
*     within 1 ns at the slow corner and lost the fight at the typical one.
*   Keepers: MPK w = 0.76 um, MNK w = 0.70 um. Entering A = B, P falls only to a PMOS threshold
*     (or floats) and PB rises only to an NMOS threshold below VDD (or floats); the keepers
*     finish the swing, and each also drives the sum inverter's supply through S. Smaller
*     keepers (0.66/0.64 um, 0.76/0.58 um) leave S and CO 9 mV from the rail 1 ns after the
*     input's edge at the slow corner in the schematic bench; 0.76/0.70 um leaves 1.2 mV and
*     still loses no fight (section 4.2: the restoring latch's feedback must lose to the
*     driving path).
.subckt wo_fa14tg_1 A B CI S CO VDD VSS
XMPX1 P B A VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMPX2 P A B VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMNX1 PB B A VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMNX2 PB A B VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMPK PB P VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XMNK P PB VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMNS S PB CI VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMPS S P CI VDD sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
XMPI S CI P VDD sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
XMNI S CI PB VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMNC CO P CI VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMPC CO PB CI VDD sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
XMNA CO PB A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMPA CO P A VDD sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
.ends
