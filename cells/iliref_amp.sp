* Two-stage folded-cascode op-amp of the Iliref core loop
.subckt iliref_amp VDD VSS VBP VBN VCP VCN TAIL DP DN VG

* TAIL
XT TAIL VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2           ; two PMOS bias units, 1.0 uA

* FOLDED SINKS
XSP DP VBN VSS VSS sg13_lv_nmos w=12u l=2u ng=3           ; three NMOS bias units, 1.5 uA
XSN DN VBN VSS VSS sg13_lv_nmos w=12u l=2u ng=3

* NMOS CASCODES
XNCP OUT1 VCN DP VSS sg13_lv_nmos w=4u l=1u ng=1          ; weak inversion at 1 uA, small VGS
XNCN MID VCN DN VSS sg13_lv_nmos w=4u l=1u ng=1

* PMOS CASCODES
XPCP OUT1 VCP LP VDD sg13_lv_pmos w=2u l=1u ng=1          ; twice the source cascode density, so the loads keep their VSD
XPCN MID VCP LN VDD sg13_lv_pmos w=2u l=1u ng=1

* MIRROR LOAD
XLP LP MID VDD VDD sg13_lv_pmos w=2u l=2u ng=1            ; VSG near 0.48 V leaves the diode-side cascode in saturation
XLN LN MID VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* SECOND STAGE
XO VG OUT1 VDD VDD sg13_lv_pmos w=10u l=2u ng=5           ; five load units, 5 uA at zero systematic offset
XOSC VG VCN OS VSS sg13_lv_nmos w=20u l=1u ng=4           ; cascode keeps the sink current off VDD, so VG follows the rail
XOS OS VBN VSS VSS sg13_lv_nmos w=40u l=2u ng=10          ; ten NMOS bias units, 5 uA

* COMPENSATION
XRZ OUT1 CZ VSS rppd w=2u l=231u b=0                      ; 30 kOhm puts the zero near the second-stage pole
XCC CZ VG cap_cmim w=44.7u l=44.7u                        ; 3 pF Miller, crossing near 0.4 MHz
.ends iliref_amp
