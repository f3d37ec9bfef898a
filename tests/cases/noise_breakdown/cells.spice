.subckt iliref_core VDD VSS A B C K2 LP L1 L2 TAIL DP DN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
X0 B K2 K2 K2 sg13_lv_pmos w=0.00016 l=2u ng=32
X82 A VSS VSS VSS sg13_lv_pmos w=2e-05 l=2u
+ ng=4
X184 TAIL A DN TAIL sg13_lv_pmos w=4e-05 l=7.5u ng=4
X200 TAIL B DP TAIL sg13_lv_pmos w=4e-05 l=7.5u ng=4
Rfloat0 net_0_119_39 0 1e15
.ends
