* Start-up of the Iliref core loop
.subckt iliref_start VDD VSS VG A VBP

* DIODE REFERENCE
* XREP copies the source current at 1/80 into XDS, a quarter of a DTMOST unit, so DS sits
* at the diode voltage of a unit carrying a twentieth of the branch current. In the running
* core D1 carries about a third of it, so A stays 20 to 40 mV above DS; with both diodes
* off A lies far below DS. XOFF keeps DS up when the core carries nothing at all.
XREP DS VG VDD VDD sg13_lv_pmos w=0.2u l=8u ng=1      ; 1/80 of a source unit, about 30 nA
XDS VSS VSS DS VSS sg13_lv_pmos w=5u l=2u ng=1        ; one finger of the DTMOST unit, same density law
XOFF DS VBP VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1    ; about 5 nA from the bias

* COMPARATOR
* KICK rises toward CT while A is below DS and falls to VSS once A is above it
XCT CT VBP VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1      ; tail, about 40 nA
XCD CD DS CT CT sg13_lv_pmos w=2u l=2u ng=1           ; 4 um2 a side, offset well under the 20 mV margin
XCA KICK A CT CT sg13_lv_pmos w=2u l=2u ng=1
XMD CD CD VSS VSS sg13_lv_nmos w=1u l=4u ng=1         ; mirror load, long for matching
XMA KICK CD VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* PULL-DOWN
XPULL VG KICK VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1  ; several uA at a 0.6 V gate, over the second stage's drive
.ends iliref_start
