* Iliref top level: no devices of its own but the estimated wire loads
.subckt iliref VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xcore VDD VSS A B C K2 LP L1 L2 TAIL DP DN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 iliref_core
xamp VDD VSS VBP VBN VCN TAIL DP DN VG iliref_amp
xmirror VDD VG VCP A B C VREF ER iliref_mirror
xbias VDD VSS VBP VBN VCP VCN VG iliref_bias
xstart VDD VSS VG A VBP VBN DP DN ER iliref_start
xres A B C K2 L1 L2 LP VREF VSS iliref_res
xwires VSS A B C K2 LP L1 L2 TAIL DP DN VG VCP VBP VBN VCN VREF iliref_wires
.ends iliref

* WIRE LOADS
* Estimates of the runs between the drawn core and the blocks beside it: about 0.1 fF/um
* of Metal2 over field plus vias. The wiring inside the core comes from its extraction,
* and the ladder tops LP, L1 and L2 end at the core's edge beside the fixed resistors, so
* they carry no estimate. The benches that break a net reuse this subcircuit.
.subckt iliref_wires VSS A B C K2 LP L1 L2 TAIL DP DN VG VCP VBP VBN VCN VREF
cwa A VSS 30f       $ core to mirror and resistor field, about 250 um
cwb B VSS 30f       $ same run as A
cwc C VSS 30f       $ core to R3 and the half source unit
cwk2 K2 VSS 15f     $ core to RP fixed part, about 120 um
cwtail TAIL VSS 15f $ tail source to pair sources
cwdp DP VSS 15f     $ pair drain to folding node and start-up dummy
cwdn DN VSS 15f     $ pair drain to folding node and start-up kick
cwvg VG VSS 40f     $ second stage to five mirror units and start-up, about 350 um
cwvcp VCP VSS 40f   $ bias to the five mirror cascodes
cwvbp VBP VSS 20f   $ bias to tail source
cwvbn VBN VSS 30f   $ bias to second-stage sink and start-up kick
cwvcn VCN VSS 20f   $ bias to amp cascodes
cwvref VREF VSS 20f $ mirror output to ROUT and pin
.ends iliref_wires
