* Beta-multiplier bias with start-up for the Iliref op-amp and source cascodes
.subckt iliref_bias VDD VSS VBP VBN VCP VCN VG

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
* XSU is a tenth of a source unit on ten times its resistor, so it carries a tenth of the
* units' current (VREF over ROUT) and drops what they drop. XNU and XNCP mirror that into
* the replica, where XRD, 3.3 times XRU, drops over three times the units' drop. XPCP runs at the cascodes'
* density, so the source units' VSD is XRD's drop less their own, 0.23 to 0.29 V at every
* corner and crossing. A flat VSD suits both ends of the range: the units' VDSAT is
* 0.15 V at slow, and at ss, 105 C and 1.05 V (0.22 V) the VREF cascode needs the rest of
* the room. XPCP and the cascodes have their n-wells on their sources, which takes the body
* effect off their VSG and lifts VCP clear of XNCP's saturation voltage.
* XSU follows VG, so the replica carries nothing while VG is held at VDD. VCP then floats
* high with the cascodes off, and falls as soon as the core loop pulls VG down.
XSU SU VG EU VDD sg13_lv_pmos w=1.6u l=8u ng=1          ; a tenth of a source unit, about 0.23 uA
XRU VDD EU VDD rppd w=0.5u l=850u b=0                     ; 442 kOhm, ten times a unit's resistor
XNU SU SU VSS VSS sg13_lv_nmos w=4u l=10u ng=1          ; long, as XNCP sees up to 0.6 V more than XNU
XNCP VCP SU VSS VSS sg13_lv_nmos w=4u l=10u ng=1
XPCP VCP VCP XD XD sg13_lv_pmos w=1u l=1u ng=1           ; cascode replica at the cascodes' density
XRD VDD XD VDD rppd w=0.5u l=2770u b=0                    ; 1.44 MOhm, the units' drop and their VSD

* NMOS CASCODE BIAS
* XN sets the second-stage sink's VDS, which needs 0.14 V cold and 0.2 V hot, under a
* cascode that has only VG above it (0.39 V at ss, 105 C and 1.05 V). The PTAT current
* of XPCN alone rises too fast with temperature, so XSN, a sixteenth of a source unit on
* sixteen times its resistor, adds a flat part to XRN's drop.
XPCN VCN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1         ; half unit, 0.25 uA
XNCN VCN VCN XN VSS sg13_lv_nmos w=1u l=1u ng=1          ; cascode replica at the folded cascodes' density
XSN XN VG EN VDD sg13_lv_pmos w=1u l=8u ng=1            ; a sixteenth of a source unit, about 0.15 uA
XRSN VDD EN VDD rppd w=0.5u l=1360u b=0                   ; 707 kOhm, sixteen times a unit's resistor
XRN XN VSS VSS rppd w=0.5u l=700u b=0                     ; 364 kOhm, 0.12 V cold to 0.19 V hot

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
