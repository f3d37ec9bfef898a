* Cells of the sheet-hold tests: one element of each held block, an extracted ladder core
.subckt iliref_core VDD VSS A B C K2 LP L1 L2 TAIL DP DN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
X3 L1 net_1_2 VSS rppd l=19.85u w=2u b=0
X7 net_1_2 xladders_r1_n1 VSS rppd l=19.85u w=2u b=0
X9 xladders_r1_n1 xladders_gate0 VSS VSS sg13_lv_nmos w=4.6e-05 l=0.13u ng=23
X12 L2 net_3_4 VSS rppd l=19.85u w=2u b=0
X14 net_3_4 VSS VSS rppd l=19.85u w=2u b=0
X20 LP xladders_rp_seg4_1 VSS rppd l=19.85u w=2u b=0
X21 xladders_rp_n1 xladders_gate4 xladders_rp_seg4_1 VSS sg13_lv_nmos w=0.000114 l=0.13u ng=57
X22 xladders_rp_n1 VSS VSS rppd l=19.85u w=2u b=0
X30 VSS VSS VSS rppd l=19.85u w=2u b=0
X40 DN A TAIL TAIL sg13_lv_pmos w=28u l=10.7u ng=2
Cw1 L1 LP 1.3e-15
.ends iliref_core

.subckt iliref_res A B C K2 L1 L2 LP VREF VSS
Xrp_fixed_1 K2 LP VSS rppd w=2u l=19.85u b=0 ; standard element, 2600 Ohm typical
Xr1_fixed_1 A L1 VSS rppd w=2u l=19.85u b=0 ; standard element, 2600 Ohm typical
Xr2_fixed_1 B L2 VSS rppd w=2u l=19.85u b=0 ; standard element, 2600 Ohm typical
Xr3_1 A C VSS rppd w=2u l=19.85u b=0 ; standard element, 2600 Ohm typical
Xr3h_1 B C VSS rppd w=2u l=19.85u b=0 ; standard element, 2600 Ohm typical
Xrout_1 VREF VSS VSS rppd w=2u l=19.85u b=0 ; standard element, 2600 Ohm typical
.ends iliref_res

.subckt iliref_mirror VDD VG VCP A B C VREF ER
XRA VDD EA VDD rppd w=2u
+ l=337.5u b=0 ; 44.2 kOhm
XSA SA VG EA VDD sg13_lv_pmos w=16u l=8u ng=2
.ends iliref_mirror

.subckt iliref_amp VDD VSS VBP VBN VCN TAIL DP DN VG
XRB SB VSS VSS rppd w=2u l=693u b=0 $ 90 kOhm
.ends iliref_amp

.subckt iliref_bias VDD VSS VBP VBN VCP VCN
XRS1 RS RSM VSS rppd w=2u l=423u b=0
.ends iliref_bias

.subckt iliref_start VDD VSS VG A VBP VBN DP DN ER
XN1 RUN STUCK VSS VSS sg13_lv_nmos w=1u l=10u
.ends iliref_start
