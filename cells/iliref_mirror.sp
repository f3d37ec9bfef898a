* Cascoded PMOS source units of the Iliref core
.subckt iliref_mirror VDD VG VCP A B C VREF ER

* DEGENERATION
* Each unit drops about 100 mV on its own rppd, VREF times R/ROUT, so the drop holds over
* temperature and the rppd corners. gm R near 1 halves the units' current mismatch without
* loading VG. The cascode bias takes a like drop off VCP. The resistors are drawn over an
* n-well on VDD, so their body is VDD.
XRA VDD EA VDD rppd w=2u l=337.5u b=0                     ; 44.2 kOhm, 17 standard elements
XRB1 VDD EB1 VDD rppd w=2u l=337.5u b=0
XRB2 VDD EB2 VDD rppd w=2u l=337.5u b=0
XRC VDD EC VDD rppd w=2u l=675u b=0                       ; twice the resistor for the half unit
XRR VDD ER VDD rppd w=2u l=337.5u b=0

* SOURCE UNITS
XSA SA VG EA VDD sg13_lv_pmos w=16u l=8u ng=2             ; 128 um2 for matching, gm/I near 10 /V at 2.2 uA
XSB1 SB1 VG EB1 VDD sg13_lv_pmos w=16u l=8u ng=2
XSB2 SB2 VG EB2 VDD sg13_lv_pmos w=16u l=8u ng=2
XSC SC VG EC VDD sg13_lv_pmos w=8u l=8u ng=1              ; half unit for the curvature diodes
XSR SR VG ER VDD sg13_lv_pmos w=16u l=8u ng=2

* CASCODES
* Each cascode has its n-well on its own source, so its VSG carries no body effect and VCP
* sits high enough for the replica's sink at 1.05 V and 105 C.
XCA A VCP SA SA sg13_lv_pmos w=10u l=1u ng=1             ; gm/I near 20 /V, Vdsat under 0.15 V at slow
XCB1 B VCP SB1 SB1 sg13_lv_pmos w=10u l=1u ng=1
XCB2 B VCP SB2 SB2 sg13_lv_pmos w=10u l=1u ng=1
XCC C VCP SC SC sg13_lv_pmos w=5u l=1u ng=1
XCR VREF VCP SR SR sg13_lv_pmos w=10u l=1u ng=1
.ends iliref_mirror
