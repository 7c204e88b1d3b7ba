* wo_fa14tg_1 full adder
.subckt wo_fa14tg_1 A B CI S CO VDD VSS
* XOR/XNOR pass devices: P = A ^ B, PB = !P
* Topology: "Full Adders in Transmission-Gate and Pass-Transistor Logic", section 3.1.
* They must overturn the keepers while driven from wo_mux2tg_1, so they are wider than the TGs:
* at 0.42/0.66 um no keeper size both restored P and PB within 1 ns at the slow corner and lost
* the fight at the typical one.
XMPX1 P B A VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMPX2 P A B VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMNX1 PB B A VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMNX2 PB A B VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
* Cross-coupled keepers of P and PB
* They finish the swing where a PMOS passes a 0 or an NMOS a 1, hold P and PB while A = B, and
* must lose to the pass devices (same article, section 4.2). At these widths, each loaded by a
* wo_inv_1 input and 1.2 fF, S and CO read at most 8.844 mV from their rail 1 ns after an edge
* at the slow corner (signoff run signoff/wovix.toml, fa_states, commit be5c5a9).
XMPK PB P VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XMNK P PB VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
* Sum: TG on CI while P = 0, P/PB-powered inverter on CI while P = 1
* TG sizes: about 3x minimum, PMOS 1.5-2x NMOS (same article, section 3.5), as wo_mux2tg_1.
XMNS S PB CI VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMPS S P CI VDD sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
XMPI S CI P VDD sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
XMNI S CI PB VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* Carry: TG on CI while P = 1, TG on A while P = 0
XMNC CO P CI VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMPC CO PB CI VDD sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
XMNA CO PB A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMPA CO P A VDD sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
.ends
