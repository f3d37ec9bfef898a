Iliref design notes
===================

DTMOST characterisation
-----------------------

The diode unit is an sg13_lv_pmos of w=20u, l=2u, ng=4 (40 um2) with gate, drain and
n-well tied. ``make dtmost`` runs ``benches/dtmost.sp`` at tt, ss and ff: D1 at 0.85 uA
and a D2 unit at a quarter of that, both PTAT (scaled by T / 300.15 K), from -40 to
105 C, and the same unit at a constant 0.85 uA. The figures below are from that run
(``tools/dtmost_summary.py``).

=======  ===============  =============  ==============  ==============  ===============  =====
corner   VA at 25 C (mV)  dVA/dT (mV/K)  bow, PTAT (mV)  bow, const (mV) dV at 25 C (mV)  n
=======  ===============  =============  ==============  ==============  ===============  =====
tt       286.7            -0.515         4.66            5.49            42.13            1.183
ss       325.1            -0.513         4.68            5.53            42.21            1.185
ff       246.7            -0.516         4.63            5.45            42.06            1.181
=======  ===============  =============  ==============  ==============  ===============  =====

dV is the voltage of D1 minus that of a D2 unit at a quarter of its current, and
n = dV / (UT ln 4). The corner shift of VA is almost purely constant: +37.8 mV at ss
(PTAT part +0.6 mV at 300 K) and -39.8 mV at ff (PTAT part -0.2 mV). A gain trim
removes it without adding slope, which is why the three ladders share the trim pins.

The unit keeps an exponential law over the whole window: n stays within 1.178 and
1.190 from -40 to 105 C at all three corners, where a w=10u, l=1u, ng=2 unit reached
n = 1.6 above 2 uA in a first sweep. The 40 um2 area halves the unit's threshold
mismatch against the 10 um2 of that first sweep (kit sigma 2.2 mV um / sqrt(WL)).

Core sizing
-----------

From the tt figures at 25 C:

- RP = dV / (2 ID1) = 42.1 mV / 1.7 uA = 24.8 kOhm.
- The CTAT slope of VA is cancelled when (R1 / 2RP) d(dV)/dT = -dVA/dT, that is
  R1 / 2RP = 0.515 / 0.142 = 3.63, so R1 = 7.25 RP = 181 kOhm and R2 = 90.5 kOhm.
- VA + (R1 / 2RP) dV = 0.440 V, so VREF = 420 mV needs ROUT / R1 = 0.955 and
  ROUT = 173 kOhm.
- Each source unit carries VA / R1 + ID1 = 1.58 + 0.85 = 2.43 uA.

The bow left after the linear match is 4.66 mV on VA, about 4.5 mV at VREF, or
74 ppm/C of the 100 ppm/C box before any other contribution. The PTAT bias of the
diodes removes 0.8 mV of the bow a constant bias would give.
