* Two-stage folded op-amp of the Iliref core loop
.subckt iliref_amp VDD VSS VBP VBN VCN TAIL DP DN VG

* TAIL
XT TAIL VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2           ; two PMOS bias units, 1.0 uA

* SINK BIAS
* The sinks are long for matching, so they mirror a local diode of their own shape
* rather than the bias generator's NMOS unit.
XBP NB VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=1            ; one PMOS bias unit, 0.5 uA
XBD NB NB VSS VSS sg13_lv_nmos w=2.5u l=12u ng=1

* FOLDED SINKS
XSP DP NB VSS VSS sg13_lv_nmos w=7.5u l=12u ng=3          ; three diode fingers, 1.5 uA; 90 um2 and gm/I near 6 /V keep the offset low
XSN DN NB VSS VSS sg13_lv_nmos w=7.5u l=12u ng=3

* NMOS CASCODES
XNCP OUT1 VCN DP VSS sg13_lv_nmos w=4u l=1u ng=1          ; weak inversion at 1 uA, small VGS
XNCN MID VCN DN VSS sg13_lv_nmos w=4u l=1u ng=1

* MIRROR LOAD
* No PMOS cascodes: OUT1 sits one second-stage VSG below VDD, too little room for a cascode
* at fast and hot, and the long loads alone give over 60 dB.
XLP OUT1 MID VDD VDD sg13_lv_pmos w=8u l=10u ng=2         ; 80 um2 and gm/I near 8 /V keep the offset low
XLN MID MID VDD VDD sg13_lv_pmos w=8u l=10u ng=2

* SECOND STAGE
XO VG OUT1 VDD VDD sg13_lv_pmos w=10u l=2u ng=5           ; five load units, 5 uA
XOSC VG VCN OS VSS sg13_lv_nmos w=20u l=1u ng=4           ; cascode keeps the sink current off VDD, so VG follows the rail
XOS OS VBN VSS VSS sg13_lv_nmos w=40u l=2u ng=10          ; ten NMOS bias units, 5 uA

* COMPENSATION
XRZ OUT1 CZ VSS rppd w=2u l=231u b=0                      ; 30 kOhm puts the zero near the second-stage pole
XCC CZ VG cap_cmim w=44.7u l=44.7u                        ; 3 pF Miller, crossing near 0.4 MHz
.ends iliref_amp
