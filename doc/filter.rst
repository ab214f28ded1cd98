Harmonic filter
===============

The filter sits between the cascode's drain and branch 1 of the tuner at n1. A series trap (L2, C2) to vss shorts the drain at 4.88 GHz. Above its resonance the trap is inductive, and at 7.32 GHz its inductance in parallel with the drain feed Ld resonates the cascode's output capacitance, which makes the 3rd-harmonic open at the intrinsic drain. At 2.44 GHz the trap is capacitive, and Ld resonates it together with the drain capacitance. A parallel tank (L3, C3) in the series path keeps the tuner from loading the open, and the series MIM Cs blocks DC and, with the tank's inductive reactance at f0, sets the resistance that the drain sees. Every coil is the lumped coil of the project with Q = 12 at 2.44 GHz.

.. table:: Filter sizes

   =======  =========  ===================================
   Element  Value      Device
   =======  =========  ===================================
   Ld       2.59 nH    coil
   L2       0.83 nH    coil
   C2       1.32 pF    cap_mim_m3_1, 25.53 x 25.53 um
   L3       1.99 nH    coil
   C3       0.215 pF   cap_mim_m3_1, 10.22 x 10.22 um
   Cs       15.6 pF    cap_mim_m3_1, 88.17 x 88.17 um
   =======  =========  ===================================

Sizing
------

On the extracted core the drain shows 1.65 pF at 2.44 GHz and 1.23 pF at 7.32 GHz, with 5.1 to 6.5 mS of output conductance at f0 over the corners. These figures, and the impedance of the tuner at n1 at code (1, 0), were taken from an AC run of the quiescent macro at each corner with the filter replaced by a DC feed. The filter was then solved at f, 2f and 3f for the three frequencies of the band at every corner, with the kit's MIM corners applied (capacitance per area and edge growth of cap_mim_m3_1, +12.3% at the slow corners and -11.7% at ff_hot for a 25 um plate), and each candidate was run in ngspice with the drain impedance bench and the rf bench.

The resistance at the drain was set near 21 ohm by the supply power at tt. With the open in place the stage draws more current at the same resistance, and a first solution at 17 ohm (Ld 1.75 nH, trap 0.95 nH and 1.12 pF, Cs 14.8 pF) took the supply power at tt to 308.6 mW at 2.44 GHz, over the specification's 300 mW. At 20 ohm it came to 289.5 mW and at 21 ohm to 282.6 mW, within the 285 mW budget, while the output at ss_hot stayed at 16.8 dBm or more.

The review of the plan gave Ld of about 1.5 nH with the trap near 0.90 nH and 1.18 pF for a drain capacitance of 1.2 pF taken at every frequency. On the extracted core the drain capacitance is larger at f0 than at 3f0, and the tank had to move above 3f0 so that its own MIM corner does not pull the open, which together give the larger Ld.

Drain impedance
---------------

The drain impedance bench (benches/drain_z.sp) runs the whole macro awake and quiescent at the 50 ohm code with rfout into 50 ohm, drives an AC current into the drain, and prints the impedance at f, 2f and 3f for 2.44 GHz and for both band edges. The rows drain_z2 and drain_z3 take |Z(2f0)| and |Z(3f0)| over Re Z(f0) at 2.44 GHz, and the band-edge ratios are printed beside them. The figures below are from ``signoff sim signoff/pa.toml drain_z --corner C`` on commit 5ad84b2.

.. table:: Intrinsic drain, quiescent, code (1, 0)

   =======  ==============  ===========  ===========  =======  =======  ===========  ===========
   Corner   Z(f0) (ohm)     Z(2f0)       Z(3f0)       2f0/R    3f0/R    2f0/R edge   3f0/R edge
                            (ohm)        (ohm)                          (worst)      (worst)
   =======  ==============  ===========  ===========  =======  =======  ===========  ===========
   tt       21.2 - j2.8     1.41         202          0.066    9.55     0.099        6.80
   ss_cold  21.6 - j4.4     3.92         143          0.182    6.62     0.223        4.69
   ss_hot   21.7 - j4.1     3.94         125          0.181    5.76     0.223        4.18
   ff_hot   20.4 - j1.8     2.45         144          0.120    7.04     0.159        5.03
   =======  ==============  ===========  ===========  =======  =======  ===========  ===========

The first cut, a 4 nH choke with a 3.3 nH trap, gave 28 to 32 ohm at 3f0 against 18 to 20 ohm at f0 (1.4 to 1.8 times), and 5 to 18 ohm at 2f0, on the core as first drawn. The open now holds at every corner. The short holds at tt and stands at 0.12 to 0.18 of the f0 resistance at the other corners (below).

What the open gives
-------------------

The rf bench on the extracted core at the 50 ohm code, with the first-cut filter (circuit of commit 9a0583d) and with the present filter (circuit of commit 5ad84b2), both with the measurement code of commit 5ad84b2 and the driver before its supply header was bypassed (runs ``signoff sim signoff/pa.toml rf --corner C -j 1``). Each entry gives the first cut, then the present filter. drain H2 and H3 are the harmonics of the drain voltage relative to its fundamental.

.. table:: First cut against the present filter, 2.44 GHz

   =======  =============  ===========  =============  ==============  ==============  =============  =================
   Corner   Pout (dBm)     PAE (%)      Supply (mW)    Drain H2 (dBc)  Drain H3 (dBc)  Loss (dB)      Pout, band (dBm)
   =======  =============  ===========  =============  ==============  ==============  =============  =================
   tt       19.11, 19.45   27.9, 30.0   281.1, 282.6   -22.8, -37.0    -14.9, -10.9    1.59, 1.83     18.92, 19.30
   ss_cold  18.07, 18.91   27.5, 31.6   221.3, 236.0   -10.4, -29.6    -10.8, -11.2    1.62, 1.89     17.66, 18.76
   ss_hot   16.45, 16.95   21.9, 24.0   187.4, 193.7   -11.2, -28.7    -16.3, -12.8    1.61, 1.89     16.15, 16.82
   ff_hot   19.36, 19.69   24.7, 26.9   336.8, 333.8   -22.4, -33.5    -15.8, -10.3    1.57, 1.78     19.23, 19.52
   =======  =============  ===========  =============  ==============  ==============  =============  =================

The last column is the lowest output power over the band. The open adds 0.3 to 1.1 dB of output power and 2.1 to 4.1 points of PAE at every corner for 0.21 to 0.28 dB more filter and tuner loss, and the drain waveform now carries its 3rd harmonic and loses most of its 2nd. Over the band the output H3 rises from -66 to -43 dBc to -58 to -38 dBc (worst at ss_cold), within the -30 dBc budget. Against the budgets of the plan, the PAE at tt (30%), the output power at ss_hot (16.5 dBm at the band edges) and the supply power at tt (285 mW at 2.44 GHz) are met, and the PAE at ss_hot is 24.0% against 25%. The larger drain swing raises the peak drain-source voltage at ff_hot from 3.2 to 3.8 V, against 10.5 V. The gate swing is unchanged (2.87 and 2.86 V peak to peak at tt, 2.45 and 2.43 V at ss_hot), so Lg and the interstage were not retuned.

The 2nd-harmonic short at the MIM corners
-----------------------------------------

Every capacitor of the kit moves with the cap corner: cap_mim_m3_1 by about +12 and -12% for the plates used here, and the vpp capacitors by +13.6% at the high corner. A series trap detuned by that much leaves a reactance of about 0.12 times its characteristic impedance at 2f0, so a short within a tenth of a 20 ohm drain resistance at the slow and fast corners needs a trap of 15 ohm or less. The present trap is 25 ohm, because at 3f0 a trap's inductive reactance is about 0.8 times its characteristic impedance, and a lower one must be cancelled by more capacitance at the drain. That capacitance is a MIM too, so the open then moves with the same corner. Three filters were run through the drain impedance bench at every corner (runs ``signoff sim signoff/pa.toml drain_z --corner C``, each on a copy of the tree with that filter).

.. table:: Attempts on the 2nd-harmonic short

   ==================================================  ======  ===============  =======  ==============  ============
   Filter                                              2f0/R   2f0/R            2f0/R    3f0/R, worst    Re Z(f0)
                                                       tt      ss_cold, ss_hot  ff_hot   corner          (ohm)
   ==================================================  ======  ===============  =======  ==============  ============
   1: Ld 1.5 nH, trap 0.90 nH and 1.18 pF, tank        0.068   0.194, 0.194     0.217    5.85 (ff_hot)   16.5 to 17.6
   1.75 nH and 0.222 pF, Cs 14 pF (the plan's sizing)
   2: Ld 0.6 nH, trap 0.30 nH and 3.55 pF, 2.0 pF      0.027   0.078, 0.077     0.085    1.56 (ff_hot)   13.7 to 14.7
   MIM from drain to vss, tank and Cs as in 1
   3: the present filter, solved over the corners      0.066   0.182, 0.181     0.120    5.76 (ss_hot)   20.4 to 21.7
   ==================================================  ======  ===============  =======  ==============  ============

Attempt 2 meets the short at every corner but loses the open at tt (3.2) and ff_hot (1.6), and its 14 ohm drain would raise the supply power far over 300 mW. A search over all six elements and a shunt MIM of up to 3 pF on the same AC data found no filter with both ratios met at every corner. The MOS gate capacitance of the kit holds within 2% over the corners (an nfet_g5v0d10v5 of 100 x 0.5 um at 3 V gives 0.170, 0.167 and 0.173 pF at tt, ss and ff), but a trap's capacitor carries vdd plus 1.33 times the drain's fundamental, about 6.8 V peak at ff_hot, against the 5.5 V oxide limit, and its capacitance falls away wherever the swing leaves inversion. The row drain_z2 therefore stands unmet at ss_cold, ss_hot and ff_hot with 0.18 as its best figure, in signoff/pending.
