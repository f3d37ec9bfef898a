* Start-up of the Iliref core loop
.subckt iliref_start VDD VSS VG A VBP VBN DP DN ER

* DIODE REFERENCE
* XREP copies the source current at 1/800 into XDS, a quarter of a DTMOST unit, so DS sits
* at the diode voltage of a unit carrying a two-hundredth of the branch current. In the
* running core D1 carries about a third of it, so A stays well above DS; with both diodes
* off A lies far below DS. XOFF keeps DS up when the core carries nothing at all. XREP
* shares the degeneration resistor of the VREF unit, so it sees the units' own VSG. Its
* share of that unit's current must stay small: at 1/80 it changed with temperature and
* tilted VREF by 1 mV at tt.
XREP DS VG ER VDD sg13_lv_pmos w=0.2u l=80u ng=1      ; 1/800 of a source unit, about 3 nA
XDS VSS VSS DS VSS sg13_lv_pmos w=5u l=2u ng=1        ; one finger of the DTMOST unit, same density law
XOFF DS VBP VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1    ; about 5 nA from the bias

* COMPARATOR
* STUCK rises toward CT while A is below DS and falls to VSS once A is above it
XCT CT VBP VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1      ; tail, about 40 nA
XCD CD DS CT CT sg13_lv_pmos w=2u l=2u ng=1           ; 4 um2 a side, offset a few mV, well under the margin
XCA STUCK A CT CT sg13_lv_pmos w=2u l=2u ng=1
XMD CD CD VSS VSS sg13_lv_nmos w=1u l=4u ng=1         ; mirror load, long for matching
XMA STUCK CD VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* LEVEL RESTORE
* STUCK only reaches CT, about 0.5 V at slow, so it is made full swing before it
* gates the kick.
XLP RUN VBP VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1     ; about 0.1 uA pull-up, drawn only while stuck
XLN RUN STUCK VSS VSS sg13_lv_nmos w=1u l=1u ng=1     ; uA at 0.45 V at slow, 15 nA of leakage at fast
XIP KICK RUN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1  ; static inverter, rail-to-rail input
XIN KICK RUN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* KICK
* While stuck, current is drawn from the op-amp's folding node DN. It is more than the
* pair's tail can return, so the mirror's diode side carries it, OUT1 rises, the second
* stage lets go and its sink pulls VG down. The kick acts through the op-amp rather than
* against it, so nothing winds up, and it ends with the core carrying too much current,
* away from the stuck state. Drawing from DN, never pushing into DP, keeps the pair's
* drains below its tail, so the kick also holds in a DC operating point.
XIB DN VBN IB VSS sg13_lv_nmos w=24u l=2u ng=6       ; six NMOS bias units, 3 uA
XIS IB KICK VSS VSS sg13_lv_nmos w=2u l=2u ng=1       ; switch under the source

* KICK DUMMY
* An off switch still leaks several nA at fast and 105 C, which would read as op-amp
* offset. The same path, never switched on, draws the same leakage from DP.
XIBD DP VBN IBD VSS sg13_lv_nmos w=24u l=2u ng=6
XISD IBD VSS VSS VSS sg13_lv_nmos w=2u l=2u ng=1
.ends iliref_start
