* Cells in the shape signoff writes them: an extracted core and schematic blocks
.subckt iliref_core VDD VSS A B C K2 LP L1 L2 TAIL DP DN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
X0 B K2 K2 K2 sg13_lv_pmos w=0.00016 l=2u ng=32 pre_layout=0
X82 A VSS VSS VSS sg13_lv_pmos w=2e-05 l=2u ng=4 pre_layout=0
X184 TAIL A DN TAIL sg13_lv_pmos w=4e-05 l=7.5u ng=4
+ pre_layout=0
X56 TAIL TAIL TAIL TAIL sg13_lv_pmos w=4e-05 l=7.5u ng=4 pre_layout=0
X1 xladders_rp_n4 xladders_gate1 xladders_rp_n3 VSS sg13_lv_nmos w=0.000396 l=0.13u ng=198
X3 net_1 xladders_r1_n4 VSS rppd l=19.85u w=2u b=0
C1 A VSS 1f
.ends iliref_core
.subckt iliref_mirror VDD VG VCP A B C VREF
XSA SA VG VDD VDD sg13_lv_pmos w=16u l=8u ng=2           ; a comment with sg13_lv_nmos in it
XCA A VCP SA VDD sg13_lv_pmos w=10u l=1u ng=1
.ends iliref_mirror
.subckt iliref_amp VDD VSS VBP VBN VCN TAIL DP DN VG
XT TAIL VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=4
XCC CZ VG cap_cmim w=48.3u l=48.3u $ Miller
.ends iliref_amp
