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
XCT CT VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1        ; tail, about 0.13 uA, quick enough to end the kick before the core overshoots
XCD CD DS CT CT sg13_lv_pmos w=2u l=2u ng=1           ; 4 um2 a side, offset a few mV, well under the margin
XCA STUCK A CT CT sg13_lv_pmos w=2u l=2u ng=1
XMD CD CD VSS VSS sg13_lv_nmos w=1u l=4u ng=1         ; mirror load, long for matching
XMA STUCK CD VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* LEVEL RESTORE
* STUCK only reaches CT, about 0.5 V at slow, so it is made full swing before it
* gates the kick.
XLP RUN VBP VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1     ; about 0.1 uA pull-up, drawn only while stuck
XLN RUN STUCK VSS VSS sg13_lv_nmos w=1u l=1u ng=1     ; uA at 0.45 V at slow, 15 nA of leakage at fast
XCR RUN VSS cap_cmim w=2.6u l=2.6u                     ; 10 fF sets the edge, which stalled the solver when the kick fired again and again

* SUPPLY DETECTOR
* Until the supply is high enough for the op-amp, its second stage cannot lift VG against
* its own sink, and the core follows the ramp. SUP rises once XQD and XQP together outrun
* the sink XQN. XQD adds most where the op-amp needs most room (ss at -40 C) and XQP's
* overdrive most at ff and 105 C, so SUP rises near 0.87 V at slow, 0.68 V at tt and
* 0.56 V at fast.
XQD QS VDD VDD VSS sg13_lv_nmos w=40u l=1u ng=1       ; wide, weak inversion
XQP SUP VSS QS VDD sg13_lv_pmos w=0.3u l=20u ng=1     ; long and narrow, so it runs with some overdrive at 30 nA
XQN SUP VBN VSS VSS sg13_lv_nmos w=1u l=8u ng=1       ; 1/16 of an NMOS bias unit, about 30 nA
XCS SUP VSS cap_cmim w=5.77u l=5.77u                   ; 50 fF: filters the detector, and without it the latch's edge stalled the solver at slow
XQF SUP SUPB QS VDD sg13_lv_pmos w=0.3u l=20u ng=1    ; hysteresis, and SUP well clear of the inverter once released
XHP SUPB SUP VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XHN SUPB SUP VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* OP-AMP TIMER
* After a fast supply ramp the op-amp's sink gate NB charges for several us from one bias
* copy, and until then its cascode gate NC sits near VDD, DP and DN ride up to TAIL and the
* pair has no gain. Released in that state at slow, VG fell to 0.29 V and VREF peaked 35%
* high. The hold therefore also waits for TM, which counts from the moment the bias
* carries current, so on a slow ramp it has run out before the supply detector releases.
XBI BON VBP VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1     ; 1/32 of a PMOS bias unit
XBL BON VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1    ; off-state leak only
XOP BOFF BON VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XON BOFF BON VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XTC TM VBP VDD VDD sg13_lv_pmos w=1u l=8u ng=1        ; 1/16 of a PMOS bias unit, about 20 nA at slow
XTR TM BOFF VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1     ; long, so its leakage at fast and 105 C stays far under XTC
XTM TM VSS cap_cmim w=16.3u l=16.3u                    ; 0.4 pF: at 0.2 pF a 1 us ramp at ff, 105 C, 1.05 V peaked 64% high in a mismatch sample

* HOLD = not (SUP and TM)
XNP1 HOLD SUP VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XNP2 HOLD TM VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1     ; long, to limit the current while TM crosses
XNN1 HOLD SUP HN VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XNN2 HN TM VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XBP HOLDB HOLD VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XBN HOLDB HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* HOLD
* While HOLD is high VG is held at VDD and the core carries nothing, and the op-amp is
* held on the same side by drawing from DP, so OUT1 sits low and VG does not fall when
* the hold ends. The kick waits for the end of the hold.
XHS VG HOLDB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1    ; short, to hold VG against the second-stage sink
XKP1 KP RUN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1   ; KICK = not (RUN or HOLD)
XKP2 KICK HOLD KP VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XKN1 KICK RUN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XKN2 KICK HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* KICK
* While stuck, 0.25 uA is drawn from the op-amp's folding node DN. The pair can return
* that much, so the kick acts as an input offset of several mV that moves the core off its
* zero-current state at the rate of the Miller capacitor, instead of driving the op-amp to
* its rails. A kick larger than the tail drove VG to VSS, and the core overshot by up
* to 0.54 V before the op-amp recovered. Drawing from DN, never pushing into DP, keeps
* the pair's drains below its tail, so the kick also holds in a DC operating point.
XIB DN VBN IB VSS sg13_lv_nmos w=2u l=2u ng=1        ; half an NMOS bias unit, 0.25 uA
XIS IB KICK VSS VSS sg13_lv_nmos w=1u l=8u ng=1       ; switch under the source, long and narrow for little leakage when off

* HOLD ON DP
* The same path on DP draws during the hold. Once running both switches are off, so
* their leakage, several nA at fast and 105 C, cancels rather than reading as op-amp offset.
XIBD DP VBN IBD VSS sg13_lv_nmos w=2u l=2u ng=1
XISD IBD HOLD VSS VSS sg13_lv_nmos w=1u l=8u ng=1
.ends iliref_start
