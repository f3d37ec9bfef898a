* Cascoded PMOS source units of the Iliref core
.subckt iliref_mirror VDD VG VCP A B C VREF

* SOURCE UNITS
XSA SA VG VDD VDD sg13_lv_pmos w=16u l=8u ng=2           ; 128 um2 for matching, gm/I near 10 /V at 2.4 uA
XSB1 SB1 VG VDD VDD sg13_lv_pmos w=16u l=8u ng=2
XSB2 SB2 VG VDD VDD sg13_lv_pmos w=16u l=8u ng=2
XSC SC VG VDD VDD sg13_lv_pmos w=8u l=8u ng=1            ; half unit for the curvature diodes
XSR SR VG VDD VDD sg13_lv_pmos w=16u l=8u ng=2

* CASCODES
XCA A VCP SA VDD sg13_lv_pmos w=10u l=1u ng=1            ; gm/I near 20 /V, Vdsat under 0.15 V at slow
XCB1 B VCP SB1 VDD sg13_lv_pmos w=10u l=1u ng=1
XCB2 B VCP SB2 VDD sg13_lv_pmos w=10u l=1u ng=1
XCC C VCP SC VDD sg13_lv_pmos w=5u l=1u ng=1
XCR VREF VCP SR VDD sg13_lv_pmos w=10u l=1u ng=1
.ends iliref_mirror
