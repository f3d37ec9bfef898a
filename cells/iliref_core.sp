* Iliref drawn core: DTMOST array, op-amp input pair and trim ladders
.subckt iliref_core VDD VSS A B C K2 LP L1 L2 TAIL DP DN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* DTMOST ARRAY
* Every unit is 40 um2 (w=20u, l=2u, four 5 um fingers): n stays at 1.18 from 0.1 to
* 2 uA and the area keeps D1 against D2 near 0.3 mV sigma. Each unit has its own n-well,
* tied to its gate and drain.
XD1 VSS VSS A VSS sg13_lv_pmos w=20u l=2u ng=4       ; centre of the 3 x 3 array, ID1 0.85 uA at 27 C
XD2_1 K2 K2 B K2 sg13_lv_pmos w=20u l=2u ng=4        ; eight units around D1, ID1/4 each
XD2_2 K2 K2 B K2 sg13_lv_pmos w=20u l=2u ng=4
XD2_3 K2 K2 B K2 sg13_lv_pmos w=20u l=2u ng=4
XD2_4 K2 K2 B K2 sg13_lv_pmos w=20u l=2u ng=4
XD2_5 K2 K2 B K2 sg13_lv_pmos w=20u l=2u ng=4
XD2_6 K2 K2 B K2 sg13_lv_pmos w=20u l=2u ng=4
XD2_7 K2 K2 B K2 sg13_lv_pmos w=20u l=2u ng=4
XD2_8 K2 K2 B K2 sg13_lv_pmos w=20u l=2u ng=4

* CURVATURE DIODES
* Two single fingers on opposite sides of the ring, centred on D1. Fed by half a source
* unit, they run about 1.7 times denser than D1, so C sits above A and the correction
* current through R3 costs little PTAT slope.
XD3_1 VSS VSS C VSS sg13_lv_pmos w=5u l=2u ng=1         ; 10 um2, about 0.35 uA each at 27 C
XD3_2 VSS VSS C VSS sg13_lv_pmos w=5u l=2u ng=1

* DTMOST DUMMIES
* The rest of the ring around the 3 x 3 array, every terminal on VSS
XDD_1 VSS VSS VSS VSS sg13_lv_pmos w=20u l=2u ng=4
XDD_2 VSS VSS VSS VSS sg13_lv_pmos w=20u l=2u ng=4
XDD_3 VSS VSS VSS VSS sg13_lv_pmos w=20u l=2u ng=4
XDD_4 VSS VSS VSS VSS sg13_lv_pmos w=20u l=2u ng=4
XDD_5 VSS VSS VSS VSS sg13_lv_pmos w=20u l=2u ng=4
XDD_6 VSS VSS VSS VSS sg13_lv_pmos w=20u l=2u ng=4
XDD_7 VSS VSS VSS VSS sg13_lv_pmos w=20u l=2u ng=4
XDD_8 VSS VSS VSS VSS sg13_lv_pmos w=20u l=2u ng=4
XDD_9 VSS VSS VSS VSS sg13_lv_pmos w=20u l=2u ng=4
XDD_10 VSS VSS VSS VSS sg13_lv_pmos w=20u l=2u ng=4
XDD_11 VSS VSS VSS VSS sg13_lv_pmos w=20u l=2u ng=4
XDD_12 VSS VSS VSS VSS sg13_lv_pmos w=20u l=2u ng=4
XDD_13 VSS VSS VSS VSS sg13_lv_pmos w=20u l=2u ng=4
XDD_14 VSS VSS VSS VSS sg13_lv_pmos w=20u l=2u ng=4

* INPUT PAIR
* Four fingers in ABBA order, 600 um2 a side; the n-well rides on TAIL. The area halves the
* pair's flicker noise at VREF. W and L grew together, so VSG and the margin over VDSAT at
* fast stay where they were, and more area would cost the loop's gain margin.
XPB_1 DP B TAIL TAIL sg13_lv_pmos w=28u l=10.7u ng=2  ; weak inversion, VSG under 0.45 V at slow
XPB_2 DP B TAIL TAIL sg13_lv_pmos w=28u l=10.7u ng=2
XPA_1 DN A TAIL TAIL sg13_lv_pmos w=28u l=10.7u ng=2
XPA_2 DN A TAIL TAIL sg13_lv_pmos w=28u l=10.7u ng=2
XPD_1 TAIL TAIL TAIL TAIL sg13_lv_pmos w=28u l=10.7u ng=2 ; end dummies
XPD_2 TAIL TAIL TAIL TAIL sg13_lv_pmos w=28u l=10.7u ng=2

* TRIM LADDERS
xladders VDD VSS L1 L2 LP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 iliref_ladders
.ends iliref_core
