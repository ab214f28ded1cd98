Tunable class-F power amplifier macro
=====================================

The macro is a 2.4 GHz class-F power amplifier for SKY130, built from g5v0d10v5 devices, kit resistors and MIM capacitors. It delivers 16 dBm or more from 2.400 to 2.4835 GHz into 50 ohm with 5 dBm of drive, from a supply of 3.0 to 3.6 V and over -40 to 105 C. A harmonic filter at the drain holds a 2nd-harmonic short and a 3rd-harmonic open. Behind it a CLC pi tuner, whose two shunt branches are MIM capacitors in series with anti-series MOS varactor pairs, re-matches the fundamental when the antenna drifts. Two 5-bit DACs with buffers set the varactor controls. A wake-up sequencer in the host's logic domain steps the bias, the DACs and the driver out of power-down, and the macro sleeps between bursts.

Figures below come from the sign-off run of .ci/run on a clean clone of commit fe0df5c (the CI run) unless a table names another run. Each figure says whether it comes from the model, from a block's schematic or from the extracted core (pa_core drawn and extracted, every other block its schematic).

Block diagram
-------------

::

                Cb   Lin              Cc                Ld, L2C2, L3C3, Cs         L0
    rfin --+---||---^^^^--+-- driver --||--+-- gate  pa_core  drain -- filter --n1---^^^^---n2-- rfout
           |              Ci               Lg                                    |             |
         50 ohm                            vg (bias replica, decap)           branch 1      branch 2
                                                                                ctl1          ctl2
                                                                                 |             |
     clk, en, rst_n, tune1, tune2 --> wake_seq --> level shifters --> bias, dac + buffer (x2), driver

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - rfin
     - input
     - RF
     - 50 ohm input, 5 dBm
   * - rfout
     - output
     - RF
     - antenna port, 50 ohm nominal
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - RF blocks, bias, DACs, shifter outputs
   * - vccd
     - supply
     - 1.62 to 1.98 V
     - sequencer, shifter inputs
   * - vss
     - ground
     -
     - one ground for every block
   * - clk
     - input
     - vccd
     - 100 MHz, may stop while clk_req is low
   * - clk_req
     - output
     - vccd
     - high for en, busy or rst_n low, through gates; the clock must run within 20 ns of its rise
   * - rst_n
     - input
     - vccd
     - asynchronous reset, active low; it clears every flip-flop at once and forces every output but clk_req low, and its release takes effect on the second rising clock edge after it
   * - en
     - input
     - vccd
     - wake request, asynchronous
   * - tune1[4:0], tune2[4:0]
     - input
     - vccd
     - tuner codes, taken on each clock edge in BIAS and RUN and held in OFF and TUNE
   * - ready
     - output
     - vccd
     - RUN reached
   * - busy
     - output
     - vccd
     - sequencer away from OFF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdd
     - 3.0 to 3.6 V
   * - vccd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 105 C
   * - Frequency
     - 2.400 to 2.4835 GHz
   * - Drive
     - 5 dBm available from a 50 ohm source
   * - Antenna
     - 50 ohm nominal, up to \|G\| = 0.5 at any angle
   * - Clock
     - 100 MHz, running within 20 ns of clk_req rising

The sign-off corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 105 C) and ff_hot (3.6 V, 105 C), with vccd at 1.8, 1.62, 1.62 and 1.98 V. The slow corners take high resistance and capacitance and ff_hot takes low.

Operation
---------

Wake-up
~~~~~~~

en raises bias_en and clk_req at once through gates, so the bias generator starts while the host restarts the clock. en then passes two flip-flops, and the sequencer steps through BIAS (three cycles) and TUNE (five cycles) to RUN. When en falls, drv_en drops on the first synchronised edge, dac_en two cycles later and bias_en two cycles after that. clk_req is also high while rst_n is low, so the flip-flops clear on the clock even when the reset has been low since power-up. The table gives the times with the clock stopped until 20 ns after en and, in the second column, with the clock already running. dac_en follows en by at least 50 ns whenever en rises with clk_req low. When en rises again while clk_req is still high after a pulse of en, the BIAS step may already be counting, so dac_en can follow the last rise of bias_en by the three BIAS cycles alone (about 30 ns), which fails the 50 ns of logic_bias_dwell.

.. list-table::
   :header-rows: 1

   * - Event
     - Time from en, clock stopped (ns)
     - Time from en, clock running (ns)
     - Asserted
   * - en rises
     - 0
     - 0
     - bias_en, clk_req
   * - first clock edge
     - 20
     - 0 to 10
     -
   * - en synchronised, BIAS
     - 40
     - 20 to 30
     - busy
   * - TUNE
     - 70
     - 50 to 60
     - dac_en
   * - RUN
     - 120
     - 100 to 110
     - drv_en, ready
   * - output within 0.5 dB of its final value
     - 138.5 to 145.9 over the corners (146.3 at the end codes, ss_hot)
     - 127.0 to 134.4 over the corners, after a sleep
     -

A wake may follow a sleep of any length. The bias block resets its boost timer within about 3 ns of bias_en falling, so every longer sleep is followed by the whole vg boost, and a shorter one leaves the bias core only partly down. The clock-running column of the last row comes from the rows rewake_CORNER, in which the macro has been awake for 240 ns and bias_en low for the length that ``make rewake-sweep`` found slowest at that corner (50.2 ns at tt, ss_hot and ff_hot, 90.2 ns at ss_cold). Over every length of that sweep the second wake takes 119.3 to 134.4 ns (Corners and crossings, Wake after a sleep).

The drive is present throughout. The 5 dBm drive reaches the gate through the disabled driver, so once the bias is up the stage delivers output before RUN. In the CI run at tt the output reads 9.9 dBm 55 ns after en (BIAS) and 8.9 dBm 95 ns after en (TUNE), against 19.7 dBm once awake (``make plots``, which reads the wakeup run of that sign-off).

Tuner codes
~~~~~~~~~~~

Each DAC maps code k to a control of vdd (0.35 + 0.60 k/31) at the centre node of its varactor pair. A low control inverts the pair and gives the largest capacitance. The 50 ohm code is (1, 0), the same at every corner and used by every transistor bench at 50 ohm. It is the code that keeps the 3rd harmonic of both branch currents at -35 dBc or better at the 50 ohm swing at every corner. The best code at each load of \|G\| = 0.5 is given under Tuned load. The sequencer takes tune1 and tune2 in BIAS and RUN and holds them through TUNE, so ready comes with the controls settled at the code held at dac_en. A code changed during RUN is taken on the next clock edge, and the host must allow the control settling time (ctl_settle, at most 50 ns) before it relies on the new match.

Sleep
~~~~~

With en low and the clock stopped every block is powered down. The buffers hold the controls at vdd, so the varactors sit at zero bias, and vg is pulled to vss.

Electrical characteristics
--------------------------

Every row of the sign-off, with its worst figure over the corners, samples and cases it is judged at. A row marked pending stands in signoff/pending with its reason, and a stretch row gates nothing.

.. include:: signoff_table.rst

Harmonic filter
---------------

The filter holds the 2nd-harmonic short and the 3rd-harmonic open at the intrinsic drain, with the cascode's output capacitance absorbed by the drain feed and the trap (Harmonic filter). The drain impedance bench runs the whole macro awake and quiescent at the 50 ohm code into 50 ohm and drives an AC current into the drain. The rows drain_z2 and drain_z3 take the ratios at 2.44 GHz, and the band-edge columns give the worse of 2.400 and 2.4835 GHz.

.. include:: drain_table.rst

The open holds at every corner. The short holds at tt only, because every capacitor of the kit moves with the cap corner and the trap's short moves with it, and the row drain_z2 stands in signoff/pending.

Tuned load
----------

Delivered power at 2.44 GHz into each load of \|G\| = 0.5 with the model's best code, per corner, on the model with the channel term. The figure in parentheses is the power at the 50 ohm code into the same load, and the last row is the 50 ohm figure.

.. include:: tuned_table.rst

The row tuned_load takes the largest distance of the best power from the 50 ohm figure, on either side. With the channel term the 50 ohm code, deep in inversion where the channel resistance is largest, delivers less than the depletion-side codes that the detuned loads pick, so at every corner the best power at \|G\| = 0.5 lies above the 50 ohm figure.

Model
-----

The model builds the macro at each corner from block simulations of that corner: the chain (match, driver, interstage, power stage with bias, harmonic filter) load-pulled at n1 at nine impedances and driven at four levels, the filter's two-port and L0 from an AC run, each branch's admittance and harmonics over 15 controls and 4 RF amplitudes, and both DACs with their buffers at all 32 codes with the branch swing applied at both ends of the span. A drain model of four parameters (knee, current limit, output capacitance and a rounding of the two limits) is fitted to the load-pull, and the tuner is the ABCD product of branch 1, L0 and branch 2, solved for the branch amplitudes at each load and code. The channel and gate resistance of each varactor pair, which the kit's model lacks, is estimated from the drawn sizes and added in series.

.. include:: model_table.rst

Against the whole macro on transistors at 50 ohm and 2.44 GHz the model without the channel term agrees within 0.33 dB at every corner (row agreement, 0.31, 0.24, 0.21 and 0.33 dB at tt, ss_cold, ss_hot and ff_hot). The channel term itself takes 1.68 dB off the 50 ohm figure at tt and at ss_hot. Against the recorded load-pull grids of 57 points on the class-F filter the drain models of ``make drain-check`` (circuit of commit 61756d9) are within 0.18, 0.14 and 0.18 dB rms of the transistors at tt, ss_hot and ff_hot, and within 0.48 dB at every point (``python3 -m model.check``, tables drain_check_CORNER.csv in model/results). The supply power of the chain is modelled within 5 to 9 mW rms.

Into 150 ohm at tt the model picks the code (31, 30), with which the whole macro on transistors delivers 19.06 dBm at 24.5 % PAE (stretch row pae_150). The model itself predicts 19.23 dBm and 27.2 %.

Sleep current
-------------

The sleep current of both supplies is read after 50 ns asleep over two 49-period windows, with the drive on and with it off. The larger reading is 1.86 uA at ff_hot, against 10 uA. With the drive off it is 0.35 uA at ff_hot. The drive-on reading still moves between windows by more than 0.05 uA, which signoff/pending records.

Device stress
-------------

Over the eight loads of \|G\| = 0.5 at ff_hot, each with its best code and with the 50 ohm code, ``make stress`` found the worst cases on the first-cut filter (Corners and crossings, Device stress), and those cases are rows of the sign-off. On the class-F filter the rows give 4.86 V of gate-source and oxide voltage against 5.5 V, 4.78 V of drain-source voltage against 10.5 V, and -0.17 V at the lowest n+ node against -0.3 V. The sweep over the eight loads was not repeated on the class-F filter.

Mismatch
--------

Mismatch runs five fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Spread over the samples
     - Limit
   * - tuned_load_mismatch
     - 0.87 to 0.94 dB
     - at most 1 dB
   * - branch1_h2_mismatch, branch2_h2_mismatch
     - -23.39 dBc at worst (branch 1), -23.34 dBc (branch 2)
     - at most -20 dBc
   * - bias_quiescent_mismatch
     - 19.5 to 26.6 mA
     - 16.4 to 30.4 mA
   * - shifter_mismatch
     - within 4 uV of 0 V
     - within 0.3 V
   * - buffer_span_mismatch, buffer_pm_mismatch
     - span 7.5 to 40.6 mV; phase margin 27.2 deg in sample 1 (unmet, pending), where a slew boost conducts near balance at codes 30 and 31. The span row passes in this draw only: the previous netlist, whose bias block had two devices fewer, drew sample 1 into a centre node that never settled (signoff/pending)
     - 58 mV, 60 deg

Power path
----------

The source fingers return through met1 strips, met2 bars and stacked met3 and met4 straps to a met3 and met4 bus along the vss pins, and the drain fingers reach the drain bus on the opposite side of the array in the same way. The table below is generated by layout/power_path.py from the drawn cascode and from the drain current of the rf bench at 2.400 GHz, the band point with the largest current, averaged over the last 24 RF periods at ss_hot and ff_hot. Each average current density is compared with the tech LEF limit at 90 C, derated to 105 C by Black's equation (current exponent 2, activation energy 0.9 eV, factor 0.565), because the limits keep their lifetime only at the junction temperature they are given for and the macro runs to 105 C. The tech LEF gives no limit for licon. Resistances are taken from the tech LEF's sheet and cut resistances and from the licon resistance of the Magic technology file, and each IR drop is the largest drop across that element at ss_hot. The buses are sized for pins at both ends. The rows for the centre pin only and for one end only show the use if the macro top connects less.

.. include:: power_path_table.rst

What was not simulated
----------------------

- The coils, including the drain choke, are lumped inductors with a series resistance for Q = 12 at 2.44 GHz. They are not drawn and have no substrate coupling or self-resonance.
- The kit's MOS model has no gate resistance (rgatemod = 0) and no distributed channel resistance, and the extraction is capacitance only. The gate and channel resistance of the varactors is a hand estimate from the drawn fingers (the model's channel term), and that of the power devices is not counted.
- ngspice has no periodic noise analysis and its devices are silent in transient, so no noise figure of the clocked sequencer or of the DAC controls is given.
- Only pa_core is drawn. Every other block is its schematic with estimated wire loads.
- The resistance and current density of the power path are a calculation from the drawing (Power path), because the extraction is capacitance only.
- The sequencer's timing comes from its own flow at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty views with a 5% derate. The kit has no view at 105 C.

Plots
-----

.. figure:: pout_band.png

   Output power into 50 ohm against frequency at each corner, extracted core. CI run of commit fe0df5c.

.. figure:: tuned_load.png

   Delivered power over the circle \|G\| = 0.5, untuned (50 ohm code) and with the best code, model with the channel term. The dashed lines are the 50 ohm figures. CI run of commit fe0df5c.

.. figure:: wakeup_tt.png

   Output power during wake-up at tt, extracted core. CI run of commit fe0df5c.

.. figure:: rf_tt.png

   Drain, cascode source and output voltage over two periods at 2.44 GHz, tt, extracted core. The flattened drain wave carries its 3rd harmonic at -11.6 dBc. CI run of commit fe0df5c.

.. figure:: branch_tt.png

   Effective capacitance and Q of both branches against control at their 50 ohm swing, tt, extracted core. CI run of commit fe0df5c.

.. figure:: layout_pa_core.png

   The drawn core, 390 x 148 um, rendered by layout/render.py from the GDS of layout/pa_core.py (the script's hash is in the PNG's metadata).
