Harmonic filter
===============

The filter sits between the cascode's drain and branch 1 of the tuner at n1. A series trap (L2, C2) to vss shorts the drain at 4.88 GHz. Above its resonance the trap is inductive, and at 7.32 GHz its inductance in parallel with the drain feed Ld resonates the cascode's output capacitance, which makes the 3rd-harmonic open at the intrinsic drain. At 2.44 GHz the trap is capacitive, and Ld resonates it together with the drain capacitance. A parallel tank (L3, C3) in the series path keeps the tuner from loading the open, and the series MIM Cs blocks DC and, with the tank's inductive reactance at f0, sets the resistance that the drain sees. Every coil is the lumped coil of the project with Q = 12 at 2.44 GHz.

.. table:: Filter sizes

   =======  =========  ===================================
   Element  Value      Device
   =======  =========  ===================================
   Ld       1.96 nH    coil
   L2       0.91 nH    coil
   C2       1.18 pF    cap_mim_m3_1, 24.17 x 24.17 um
   L3       1.91 nH    coil
   C3       0.209 pF   cap_mim_m3_1, 10.07 x 10.07 um
   Cs       19.8 pF    cap_mim_m3_1, 99.35 x 99.35 um
   =======  =========  ===================================

Sizing
------

On the extracted core the drain shows 1.65 pF at 2.44 GHz and 1.23 pF at 7.32 GHz, with 5.1 to 6.5 mS of output conductance at f0 over the corners. These figures, and the impedance of the tuner at n1 at code (1, 0), were taken from an AC run of the quiescent macro at each corner with the filter replaced by a DC feed. The filter was then solved at f, 2f and 3f for the three frequencies of the band at every corner, with the kit's MIM corners applied (capacitance per area and edge growth of cap_mim_m3_1, +12.3% at the slow corners and -11.7% at ff_hot for a 25 um plate), and each candidate was run in ngspice with the drain impedance bench and the rf bench.

The impedance that the drain sees at f0 was set by the supply power at tt and by the tuned-load rows. With the open in place the stage draws more current at the same resistance, and a first solution at 17 + j0.7 ohm (Ld 1.75 nH, trap 0.95 nH and 1.12 pF, Cs 14.8 pF) took the supply power at tt to 308.6 mW at 2.44 GHz, over the specification's 300 mW. At 21.2 - j2.8 ohm (Ld 2.59 nH, trap 0.83 nH and 1.32 pF, Cs 15.6 pF) it came to 284.0 mW, within the 285 mW budget, but the model's tuned-load distance at tt rose to 1.05 dB, and the row tuned_load_mismatch, met on the first cut at 0.75 to 0.85 dB, failed at 1.03 to 1.07 dB in a whole run. On the model at tt a slightly inductive drain keeps the detuned loads' power closer to the 50 ohm figure: 0.77 dB at 17.1 + j0.7 ohm, 0.89 dB at 19.3 + j2.3 ohm and 0.91 dB at 19.6 + j2.7 ohm, against 1.04 to 1.10 dB at 19.8 to 21.5 ohm with -j1.7 to -j2.9 ohm (runs ``signoff sim signoff/pa.toml model --corner tt --samples 0``, one for each filter). The filter therefore puts the drain at 19.6 + j2.7 ohm at tt, and the supply power at tt is 288.7 mW at 2.44 GHz and 293.8 mW at 2.400 GHz, over the 285 mW budget and under the specification's 300 mW.

The review of the plan gave Ld of about 1.5 nH with the trap near 0.90 nH and 1.18 pF for a drain capacitance of 1.2 pF taken at every frequency. On the extracted core the drain capacitance is larger at f0 than at 3f0, and the tank had to move above 3f0 so that its own MIM corner does not pull the open, which together give a larger Ld.

Drain impedance
---------------

The drain impedance bench (benches/drain_z.sp) runs the whole macro awake and quiescent at the 50 ohm code with rfout into 50 ohm, drives an AC current into the drain, and prints the impedance at f, 2f and 3f for 2.44 GHz and for both band edges. The rows drain_z2 and drain_z3 take |Z(2f0)| and |Z(3f0)| over Re Z(f0) at 2.44 GHz, and the band-edge ratios are printed beside them. The figures below are from ``signoff sim signoff/pa.toml drain_z --corner C`` on the circuit of commit 61756d9, and the datasheet gives the same table from the sign-off run.

.. table:: Intrinsic drain, quiescent, code (1, 0)

   =======  ==============  ===========  ===========  =======  =======  ===========  ===========
   Corner   Z(f0) (ohm)     Z(2f0)       Z(3f0)       2f0/R    3f0/R    2f0/R edge   3f0/R edge
                            (ohm)        (ohm)                          (worst)      (worst)
   =======  ==============  ===========  ===========  =======  =======  ===========  ===========
   tt       19.6 + j2.7     1.29         204          0.066    10.42    0.097        7.36
   ss_cold  20.6 + j1.8     3.84         146          0.186    7.07     0.229        4.95
   ss_hot   20.9 + j1.9     3.86         128          0.184    6.10     0.227        4.39
   ff_hot   18.7 + j2.9     3.15         148          0.169    7.95     0.219        5.72
   =======  ==============  ===========  ===========  =======  =======  ===========  ===========

The first cut, a 4 nH choke with a 3.3 nH trap, gave 28 to 32 ohm at 3f0 against 18 to 20 ohm at f0 (1.4 to 1.8 times), and 5 to 18 ohm at 2f0, on the core as first drawn. The open now holds at every corner. The short holds at tt and stands at 0.17 to 0.19 of the f0 resistance at the other corners (below).

What the open gives
-------------------

The rf bench on the extracted core at the 50 ohm code, with the first-cut filter and with the present filter, on the circuit of commit 61756d9 with only the filter changed (runs ``signoff sim signoff/pa.toml rf --corner C``, each on a copy of the tree with its filter). Each entry gives the first cut, then the present filter. Drain H2 and H3 are the harmonics of the drain voltage relative to its fundamental.

.. table:: First cut against the present filter, 2.44 GHz

   =======  =============  ===========  =============  ==============  ==============  =============  =================
   Corner   Pout (dBm)     PAE (%)      Supply (mW)    Drain H2 (dBc)  Drain H3 (dBc)  Loss (dB)      Pout, band (dBm)
   =======  =============  ===========  =============  ==============  ==============  =============  =================
   tt       19.17, 19.67   28.1, 31.0   282.9, 288.7   -22.8, -33.8    -14.8, -11.6    1.58, 1.84     18.98, 19.55
   ss_cold  18.11, 19.18   27.7, 33.5   222.5, 237.5   -10.3, -25.1    -10.7, -11.2    1.61, 1.88     17.71, 19.07
   ss_hot   16.55, 17.15   22.2, 24.6   189.5, 197.7   -11.1, -25.7    -16.0, -14.4    1.61, 1.89     16.26, 17.08
   ff_hot   19.45, 19.87   25.0, 27.3   339.7, 343.2   -22.4, -27.9    -15.7, -11.4    1.56, 1.80     19.32, 19.71
   =======  =============  ===========  =============  ==============  ==============  =============  =================

The last column is the lowest output power over the band. The open adds 0.42 to 1.07 dB of output power and 2.3 to 5.8 points of PAE at every corner for 0.24 to 0.28 dB more filter and tuner loss, and the drain waveform now carries its 3rd harmonic and loses most of its 2nd. Over the band the output H3 rises from -67 to -42 dBc to -60 to -37 dBc (worst at ss_cold), within the -30 dBc budget. Against the budgets of the plan, the PAE at tt (30%) and the output power at ss_hot (16.5 dBm at the band edges) are met, the PAE at ss_hot is 24.6% against 25%, and the supply power at tt is 288.7 mW against 285 mW (Sizing). The larger drain swing raises the peak drain-source voltage at ff_hot from 3.2 to 4.0 V, against 10.5 V. The gate swing is unchanged within 0.06 V (3.01 V peak to peak at tt, 2.58 V at ss_hot), so Lg and the interstage were not retuned.

The 2nd-harmonic short at the MIM corners
-----------------------------------------

Every capacitor of the kit moves with the cap corner: cap_mim_m3_1 by about +12 and -12% for the plates used here, and the vpp capacitors by +13.6% at the high corner. A series trap detuned by that much leaves a reactance of about 0.12 times its characteristic impedance at 2f0, so a short within a tenth of a 20 ohm drain resistance at the slow and fast corners needs a trap of 15 ohm or less. The present trap is 28 ohm, because at 3f0 a trap's inductive reactance is about 0.8 times its characteristic impedance, and a lower one must be cancelled by more capacitance at the drain. That capacitance is a MIM too, so the open then moves with the same corner. Three filters were run through the drain impedance bench at every corner (runs ``signoff sim signoff/pa.toml drain_z --corner C``, each on a copy of the tree with that filter).

.. table:: Attempts on the 2nd-harmonic short

   ==================================================  ======  ===============  =======  ==============  ============
   Filter                                              2f0/R   2f0/R            2f0/R    3f0/R, worst    Re Z(f0)
                                                       tt      ss_cold, ss_hot  ff_hot   corner          (ohm)
   ==================================================  ======  ===============  =======  ==============  ============
   1: Ld 1.5 nH, trap 0.90 nH and 1.18 pF, tank        0.068   0.194, 0.194     0.217    5.85 (ff_hot)   16.5 to 17.6
   1.75 nH and 0.222 pF, Cs 14 pF (the plan's sizing)
   2: Ld 0.6 nH, trap 0.30 nH and 3.55 pF, 2.0 pF      0.027   0.078, 0.077     0.085    1.56 (ff_hot)   13.7 to 14.7
   MIM from drain to vss, tank and Cs as in 1
   3: the present filter, solved over the corners      0.066   0.186, 0.184     0.169    6.10 (ss_hot)   18.7 to 20.9
   ==================================================  ======  ===============  =======  ==============  ============

Attempt 2 meets the short at every corner but loses the open at tt (3.2) and ff_hot (1.6), and its 14 ohm drain would raise the supply power far over 300 mW. A search over all six elements and a shunt MIM of up to 3 pF on the same AC data found no filter with both ratios met at every corner. The MOS gate capacitance of the kit holds within 2% over the corners (an nfet_g5v0d10v5 of 100 x 0.5 um at 3 V gives 0.170, 0.167 and 0.173 pF at tt, ss and ff), but a trap's capacitor carries vdd plus 1.33 times the drain's fundamental, about 6.8 V peak at ff_hot, against the 5.5 V oxide limit, and its capacitance falls away wherever the swing leaves inversion. The row drain_z2 therefore stands unmet at ss_cold, ss_hot and ff_hot, in signoff/pending. The lowest worst-corner figure of the filters run was 0.12 (a filter with a capacitive drain at 21 ohm, which failed the tuned-load row), and the present filter gives 0.19.
