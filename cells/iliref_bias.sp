* Beta-multiplier bias with start-up for the Iliref op-amp and source cascodes
.subckt iliref_bias VDD VSS VBP VBN VCP VCN

* BETA MULTIPLIER
XN1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1          ; NMOS bias unit, weak inversion at 0.5 uA
XN2A VBP VBN RS VSS sg13_lv_nmos w=4u l=2u ng=1           ; four units give the 1:4 ratio of the PTAT drop
XN2B VBP VBN RS VSS sg13_lv_nmos w=4u l=2u ng=1
XN2C VBP VBN RS VSS sg13_lv_nmos w=4u l=2u ng=1
XN2D VBP VBN RS VSS sg13_lv_nmos w=4u l=2u ng=1
XRS1 RS RSM VSS rppd w=2u l=423u b=0                     ; 110 kOhm sets n UT ln 4 / R = 0.5 uA
XRS2 RSM VSS VSS rppd w=2u l=423u b=0
XP1 VBP VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=1           ; PMOS bias unit, 0.5 uA, Vdsat near 0.1 V
XP2 VBN VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=1          ; 1:1 mirror into the NMOS diode

* PMOS CASCODE BIAS
* The drop from VDD to XP sets the source units' VSD. XPCR alone gives a drop that doubles
* from -40 to 105 C, too little cold or too much hot at 1.05 V. The diode XPCL beside it
* carries nothing cold and most of the branch current hot, which holds the drop at 0.29 to
* 0.35 V over every corner. XRD below VDD takes the source units' degeneration drop off the
* whole replica. Its PTAT current gives too little drop cold and too much hot, so it is
* sized for 50 mV of margin on the source units at slow.
XNCP VCP VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1         ; half unit, 0.25 uA
XPCP VCP VCP XP VDD sg13_lv_pmos w=1u l=1u ng=1          ; cascode replica at the cascodes' density
XPCR XP VCP XD VDD sg13_lv_pmos w=0.2u l=15u ng=1        ; strongly inverted, gate on VCP
XPCL XP XP XD VDD sg13_lv_pmos w=4u l=4u ng=1            ; clamp when hot
XRD VDD XD VDD rppd w=0.5u l=1230u b=0                    ; 640 kOhm, the units' drop and 60 mV more for the cold end

* NMOS CASCODE BIAS
XPCN VCN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1         ; half unit, 0.25 uA
XNCN VCN VCN XN VSS sg13_lv_nmos w=1u l=1u ng=1          ; cascode replica at the folded cascodes' density
XNCR XN VCN VSS VSS sg13_lv_nmos w=0.25u l=10u ng=1      ; triode drop of 0.15 to 0.3 V under the sinks

* START-UP
* XC holds XH low through the ramp, so XS feeds the NMOS diode until the bias copy XH1 has charged
* XH to VDD. Nothing flows once XH is up. XL lets XH fall again if the bias ever stops.
* XH1 must charge XC well faster than the supply ramps. A copy of 30 nA barely kept up with
* a 10 us ramp at slow, so XS fed VBN to the end of the ramp and every bias copy ran at
* about 2.4 times its current, which let the second-stage sink pull VG down.
XS VBN XH VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1          ; kick of a few uA into the NMOS diode
XH1 XH VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1           ; half a PMOS bias unit, 0.25 uA charges XC at about 1 V/us
XC XH VSS cap_cmim w=12u l=12u                           ; 0.2 pF
XL XH VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1         ; off-state leak only
.ends iliref_bias
