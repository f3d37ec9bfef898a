* Iliref top level: no devices of its own but the estimated wire loads
.subckt iliref VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xcore VDD VSS A B C K2 LP L1 L2 TAIL DP DN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 iliref_core
xamp VDD VSS VBP VBN VCN TAIL DP DN VG iliref_amp
xmirror VDD VG VCP A B C VREF iliref_mirror
xbias VDD VSS VBP VBN VCP VCN iliref_bias
xstart VDD VSS VG A VBP VBN DP DN iliref_start
xres A B C K2 L1 L2 LP VREF VSS iliref_res
xwires VSS A B C K2 LP L1 L2 TAIL DP DN VG VCP VBP VBN VCN VREF iliref_wires
.ends iliref

* WIRE LOADS
* Estimates for the floorplan of the architecture's Layout section: about 0.1 fF/um
* of Metal2 over field plus vias; the nets run from the drawn core to the blocks
* beside it. The benches that break a net reuse this subcircuit.
.subckt iliref_wires VSS A B C K2 LP L1 L2 TAIL DP DN VG VCP VBP VBN VCN VREF
cwa A VSS 30f       $ core to mirror and resistor field, about 250 um
cwb B VSS 30f       $ same run as A
cwc C VSS 30f       $ core to R3 and the half source unit
cwk2 K2 VSS 15f     $ core to RP fixed part, about 120 um
cwlp LP VSS 10f     $ RP ladder top, at the core edge
cwl1 L1 VSS 10f     $ R1 ladder top
cwl2 L2 VSS 10f     $ R2 ladder top
cwtail TAIL VSS 15f $ tail source to pair sources
cwdp DP VSS 15f     $ pair drain to folding node and start-up dummy
cwdn DN VSS 15f     $ pair drain to folding node and start-up kick
cwvg VG VSS 40f     $ second stage to four mirror units and start-up, about 350 um
cwvcp VCP VSS 40f   $ bias to the four mirror cascodes
cwvbp VBP VSS 20f   $ bias to tail source
cwvbn VBN VSS 30f   $ bias to second-stage sink and start-up kick
cwvcn VCN VSS 20f   $ bias to amp cascodes
cwvref VREF VSS 20f $ mirror output to ROUT and pin
.ends iliref_wires
