* wo_mux2tg_1: X = S ? A1 : A0. Schematic written apart from the layout.
* Topology: A0, A1 and S are each inverted on entry (A0B, A1B, SB); the transmission gate
* T0 (MNT0 gate SB, MPT0 gate S) passes A0B to XB while S = 0, T1 (MNT1 gate S, MPT1 gate SB)
* passes A1B to XB while S = 1, and the restoring inverter gives X = !XB = S ? A1 : A0.
* Every input drives gates only, so no input is loaded by a pass path.
* Sizes (sg13_lv devices, L = 0.13 um, 1.2 V):
*   NMOS w = 0.42 um, 2.8x the 0.15 um minimum: "Full Adders in Transmission-Gate and
*     Pass-Transistor Logic", section 3.5, puts TG devices at about 3x minimum. The band is
*     0.42 um because the row keeps 0.545 um below it for the SB poly lane and its contacts.
*   PMOS w = 0.66 um, 1.57x the NMOS (the same section: PMOS 1.5-2x NMOS in a TG, for near
*     symmetric pass delay); the band is what the gap above the NMOS leaves below the XB poly
*     lane along the top.
*   The three input inverters use the TG sizes: each drives one TG side and one gate pair.
*   The output inverter (MNX, MPX) is wider, NMOS 0.71 um and PMOS 1.11 um (1.56x), near the
*     kit's sg13g2_mux2_1 output pair, since X drives the load; its diffusion steps out to the
*     full template bands (NMOS down to 0.62 um, PMOS from 1.95 to 3.06 um).
.subckt wo_mux2tg_1 A0 A1 S X VDD VSS
XMNS SB S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMPS SB S VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
XMN0 A0B A0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP0 A0B A0 VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
XMN1 A1B A1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP1 A1B A1 VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
XMNT0 XB SB A0B VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMPT0 XB S A0B VDD sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
XMNT1 XB S A1B VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMPT1 XB SB A1B VDD sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
XMNX X XB VSS VSS sg13_lv_nmos w=0.71u l=0.13u ng=1 m=1
XMPX X XB VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1 m=1
.ends
