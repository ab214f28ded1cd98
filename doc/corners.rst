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

CROSSING_RESULTS

Model check
-----------

The kit's ngspice set-up turns the model parameter check off (ng_nomodcheck), and signoff runs that way. The rf bench at ss_hot (every transistor block of the macro, the extracted core included) and the sleep bench at ff_hot (with the sequencer as kit cells) were run once more with a .spiceinit that leaves ng_nomodcheck out. Neither run reports a parameter error. At ff_hot the check warns of a negative Eta0 in four bins of the kit at 105 C: nshort_model.40 and .48 (the 1.8 V devices of the sequencer cells) and phv_model.18 and .25 (the bias block's xmp1, xmp2 and xmp6, at l = 1 um). These are warnings of the kit's own temperature scaling, and no bin of the macro now has a negative Pclm. xmp3 and xmp4 of the bias block were moved from l = 0.5 um to 0.7 um, and xmc2 from 5 um to 10 um fingers, out of the bins whose own Pclm is negative.
