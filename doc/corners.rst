Corners and crossings
=====================

The sign-off corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 105 C) and ff_hot (3.6 V, 105 C), with vccd at 1.8, 1.62, 1.62 and 1.98 V. The slow corners take high resistance and capacitance and ff_hot takes low. Every row of signoff/pa.toml holds at each of them unless the row names fewer.

Crossings
---------

The specification's ranges also allow process, supply, temperature and passives to fall together in ways that no sign-off corner covers. Each block's shortest bench runs once at these crossings, outside CI, by ``make crossings``. The corners are defined in benches/crossings.toml, which includes signoff/pa.toml, so every row of the sign-off is judged there too. Each run keeps its folder and log under build/crossings, named BENCH_CORNER.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - Passives
     - vccd (V)
   * - ss_cold_low_rc
     - ss
     - 3.0
     - -40
     - low
     - 1.62
   * - ff_low_supply_hot
     - ff
     - 3.0
     - 105
     - low
     - 1.62
   * - ff_hot_high_rc
     - ff
     - 3.6
     - 105
     - high
     - 1.98
   * - shifter_tt_vccd_low, shifter_ff_hot_vccd_low
     - tt, ff
     - 3.6
     - 27, 105
     - typical, low
     - 1.62

Results
-------

Every block works at every crossing, and every row that the shortest benches print is met there except the buffer's mismatch rows, which miss at the sign-off corners too (signoff/pending). The figures below are the worst of each bench's rows, from the signoff sim commands that ``make crossings`` runs, issued one by one while the design settled (folders build/crossings/BENCH_CROSSING).

.. list-table::
   :header-rows: 1

   * - Bench (block)
     - ss_cold_low_rc
     - ff_low_supply_hot
     - ff_hot_high_rc
   * - startup (bias): start-up, vg settled (ns)
     - 29.4, 29.9
     - 21.4, 23.4
     - 25.2, 27.8
   * - shifter (level_shift): output after vccd collapses (V)
     - 0.000, off state held
     - 0.000, off state held
     - 0.000, off state held
   * - buffer (dac, dac_buffer): phase margin (deg), span error (mV), control settling (ns)
     - 69.2, 14.8, 43.2
     - 71.1, 32.0, 30.6
     - 75.2, 15.6, 38.5
   * - branch (pa_core branches): centre node low (V), largest branch H2 under mismatch (dBc)
     - 0.108, -21.5
     - 0.028, -22.5
     - 0.140, -25.5
   * - sequencer (wake_seq cells): sequence errors
     - 0
     - 0
     - 0
   * - rf at 2.44 GHz (signal path): Pout (dBm), PAE (%), H2 and H3 (dBc), supply (mW)
     - 19.00, 30.4, -38.0, -40.4, 251
     - 17.43, 23.4, -37.0, -74.0, 222
     - 18.67, 23.6, -41.3, -70.3, 298

The shifter also ran at vccd 1.62 V with vdd 3.6 V at tt and at ff_hot (folders shifter_tt_vccd_low and shifter_ff_hot_vccd_low). Its output stays off after vccd collapses and its delay is 3.0 ns at tt.

The buffer's mismatch samples, which these runs also take at each crossing, miss as at the sign-off corners: a span error of 62 mV (sample 3) and a phase margin of 44 deg (sample 1) at ff_low_supply_hot, a run stopped by a drifting centre node (sample 1) at ss_cold_low_rc, and a phase margin of 38 deg (sample 1) at ff_hot_high_rc.

Device stress
-------------

``make stress`` drives the macro at ff_hot into an antenna of |G| = 0.5 at each of the eight angles, once with the tuner estimate's best code for that load (without the channel term) and once with the 50 ohm code (1, 0). The cases are listed in benches/stress_cases.csv and each run keeps its folder under build/stress. The oxide voltage is taken from the gate to each end of the channel, and to the body only where the gate falls below it.

.. list-table::
   :header-rows: 1

   * - Angle (deg)
     - Code
     - Delivered (dBm)
     - Vgs and oxide (V)
     - Vds (V)
     - Lowest n+ node (V)
   * - 0
     - 31, 0
     - 18.62
     - 4.82
     - 3.55
     - -0.118
   * - 45
     - 31, 0
     - 18.77
     - 4.74
     - 2.94
     - -0.065
   * - 90
     - 31, 0
     - 18.52
     - 4.22
     - 3.30
     - 0.192
   * - 135
     - 19, 0
     - 18.10
     - 3.49
     - 3.62
     - 0.543
   * - 180
     - 5, 0
     - 18.16
     - 3.79
     - 3.49
     - 0.472
   * - 225
     - 0, 31
     - 18.95
     - 3.85
     - 3.51
     - 0.287
   * - 270
     - 8, 31
     - 18.87
     - 3.22
     - 3.92
     - 0.354
   * - 315
     - 31, 23
     - 18.72
     - 3.17
     - 3.79
     - 0.416
   * - 0 to 315
     - 1, 0
     - 17.12 to 18.36
     - 3.85 to 4.53
     - 2.93 to 4.18
     - -0.033 at 0, -0.010 at 315

The largest gate voltage (4.82 V, outer varactor of branch 2 at code 0 into 150 ohm) stays under 5.5 V, the largest drain-source voltage (4.18 V, at 270 degrees with the 50 ohm code) under 10.5 V, and the centre node of branch 2 dips to -0.12 V, short of junction conduction. Into 150 ohm at ff_hot rfout swings about 4.7 V peak, more than the 3.4 V of the branch testbench's row centre_node_low, so the stress row stress_junction is the one that holds the junctions off at the detuned loads. The worst cases are rows of signoff/pa.toml at ff_hot (stress_vgs, stress_oxide and stress_junction at 0 degrees with the code (31, 0), stress_vds at 270 degrees with (1, 0)).

Wake after a sleep
------------------

A host may raise en again at any time after bias_en has fallen. ``make rewake-sweep`` runs the rewake bench (benches/rewake.sp) over a set of sleep lengths at each corner: the macro wakes from sleep with the sequencer RTL acting, stays awake for 240 ns, so that the vg boost has long ended, and en falls 1 ns before a clock edge. bias_en falls on the seventh clock edge after that, and en rises again once bias_en has been low for the set length, with the clock running throughout. The second wake is timed from that rise of en as the wakeup row times the first. At ss_cold the lengths run from 50 to 100 ns in 2 ns steps, each 0.2 ns past a clock edge, where en just misses the edge and the sequencer is slowest. Every corner also takes sleeps of 1 to 3 ns, which leave the bias core only partly down, and a few longer ones. Each corner keeps its folder and log under build/rewake.

.. include:: rewake_table.rst

The second wake takes 119.3 to 134.4 ns against 200 ns. It follows the phase of en against the clock rather than the length of the sleep: it falls by about 2 ns for every 2 ns that en rises later in the clock cycle, and is slowest where en just misses a clock edge. Sleeps of 1 to 3.1 ns, which leave the bias core only partly down, give 124.2 to 132.4 ns. The slowest length at each corner is a row of the sign-off (rewake_CORNER): 50.2 ns at tt, ss_hot and ff_hot and 90.2 ns at ss_cold, taking the length nearest 64 ns where several tie.

Model check
-----------

The kit's ngspice set-up turns the model parameter check off (ng_nomodcheck), and signoff runs that way. The rf bench at ss_hot (every transistor block of the macro, the extracted core included) and the sleep bench at ff_hot (with the sequencer as kit cells) were run once more with a .spiceinit that leaves ng_nomodcheck out. Neither run reports a parameter error. At ff_hot the check warns of a negative Eta0 in four bins of the kit at 105 C: nshort_model.40 and .48 (the 1.8 V devices of the sequencer cells) and phv_model.18 and .25 (the bias block's xmp1, xmp2 and xmp6, at l = 1 um). These are warnings of the kit's own temperature scaling. xmp3 and xmp4 of the bias block were moved from l = 0.5 um to 0.7 um, and xmc2 from 5 um to 10 um fingers, out of the bins whose own Pclm is negative. That reading missed one device: a later run of the whole macro (the drain impedance deck) with a .spiceinit that leaves ng_nomodcheck out stops at every corner with "Pclm = -0.576 is not positive" on xmn2 of the bias block (w = 20 um, l = 0.5 um), which falls in the kit's bin nhv_model.14. The device has not been moved, and the item stands in signoff/pending (bias_model_bin).
