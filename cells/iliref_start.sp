* Start-up of the Iliref core loop
.subckt iliref_start VDD VSS VG VBN

* CURRENT SENSE
* XREP copies the source units at about 1/50 of their current and XSINK takes a fixed
* bias share, so SENSE falls low only while the core carries under about 40% of its current.
XREP SENSE VG VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1     ; source-unit length, about 45 nA at 2.4 uA per unit
XSINK SENSE VBN VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1   ; 1/27 of the bias unit, about 19 nA, the settled draw

* INVERTER
XINP KICK SENSE VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1   ; static, no current once SENSE is at a rail
XINN KICK SENSE VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1

* PULL-DOWN
XPULL VG KICK VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1     ; sinks tens of uA, well over the second stage's 5 uA
.ends iliref_start
