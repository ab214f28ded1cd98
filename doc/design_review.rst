Design review
=============

The plan was reviewed against the specification before design work began, and a second reading of the plan followed. Each finding below was shown with a concrete failing case. The table gives the fix now in the design and the test or run that covers it. A run named here is a signoff bench (``signoff sim signoff/pa.toml BENCH --corner CORNER`` for one corner, or the whole ``signoff run signoff/pa.toml``), and a row is a row of that run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - high
     - The input match had only a series coil and a shunt MIM, so the 0 V source held the inverter input near 0 V instead of mid-rail at every corner.
     - A series MIM (Cb, 5 pF) in the input match blocks DC.
     - The rf bench prints driver_in_dc_v (1.57 V at tt). Rows pout_band and pae.
   * - 2
     - high
     - At ss_hot a 1 mm cascode delivers 17.7 to 18.2 dBm at the drain, and with each coil's Q set at its own resonance the filter and tuner lose 2.2 to 2.9 dB, so Pout falls to 14.8 to 15.8 dBm.
     - Every coil has Q = 12 at 2.44 GHz. The 3rd-harmonic open is held at the drain with Cout in parallel. Ld is 4 nH and the power devices are 1.5 mm each.
     - Row pout_band at ss_hot. The rf bench prints drain_fund_dbm and network_loss_db.
   * - 3
     - high
     - A single MOS varactor behind a MIM reaches a branch ratio of 2 to 3 at its RF swing, where the tuned-load row needs about 4.
     - Anti-series varactor pair with control at the centre node, target ratio 3.5.
     - Branch bench (ratio 1.97 and 1.95 at tt on the extracted core, target not reached, listed in signoff/pending as branch_ratio). Rows tuned_load and tuned_load_mismatch on the model. tuned_load misses at ss_cold and ss_hot and stands in signoff/pending.
   * - 4
     - high
     - At 16.5 dBm the branch-2 varactor carries most of the 2.1 V swing at rfout, which gives H2 of -12 to -22 dBc.
     - The anti-series pair cancels even orders and halves the swing of each device.
     - Branch bench (H2 of the branch current -24.7 dBc or lower). Rows h2 and h3.
   * - 5
     - high
     - At ff_hot and a load of 0.5 at -45 degrees, a varactor with DAC control on its source and drain sees 6 to 6.9 V across its oxide.
     - The pair halves the swing. The control span is 0.35 to 0.95 of vdd with the gates at vdd, so the DC gate-to-channel voltage stays within 2.34 V at 3.6 V, and the buffers pull the controls to vdd in sleep.
     - ``make stress`` over the eight loads at ff_hot with best and 50 ohm codes (Corners and crossings, Device stress), whose worst cases are the rows stress_vgs, stress_oxide, stress_vds and stress_junction.
   * - 6
     - high
     - With clk stopped in sleep the sequencer never samples en, so a host that waits for busy never restarts the clock.
     - clk_req (en or busy, through gates) asks for the clock, and en starts the bias generator at once.
     - Wakeup bench, which starts with clk stopped and runs it from 20 ns after clk_req. Sequencer testbench (``make rtl-test``).
   * - 7
     - high
     - A gate-fed varactor needs a feed resistor of at least 8.5 kohm, so its control settles in about 93 ns and wake-up takes about 238 ns at ss_cold.
     - Centre-node control through 1 kohm. The vg decap is 30 pF with a start-up boost in the bias block.
     - Row wakeup_time at every corner. Startup bench with the vg decap and buffer loads (rows bias_startup and vg_settle). Row ctl_settle of the buffer bench at every corner.
   * - 8
     - medium
     - At ss_cold a follower with one input pair clips 14 to 16 of the 32 codes, while the loads of magnitude 0.5 need codes near 0 and 31.
     - The DAC buffer has complementary input pairs and a class-AB output.
     - Row buffer_span of the buffer bench at codes 0, 1, 30 and 31 at every corner (18.5 mV at most).
   * - 9
     - medium
     - The wake time took its final value from a window that was still drifting, so a 93 ns tail read as a 199 ns pass where the true crossing was 237 ns.
     - The final value must agree within 0.1 dB with the 8 periods that end 100 ns earlier, or no wake time is given.
     - tests/test_measure.py (test_slow_tail_gives_no_wake_time, test_slow_tail_measured_once_settled).
   * - 10
     - high
     - With about 880 BSIM4 devices per whole-macro run, the planned runs came to about 520 CPU-minutes.
     - The wakeup bench uses 50 points a period and the bench times are measured.
     - Bench CPU time table of the README, and the CI time of ``.ci/run``.
   * - 11
     - low
     - No corner pairs vccd 1.62 V with vdd 3.6 V, the hardest case for a level shifter.
     - A crossing run outside CI.
     - Shifter bench at vccd 1.62 V and vdd 3.6 V at tt, ss at -40 C and 105 C, and ff at 105 C, with correct states and delays of 2.9 to 3.6 ns.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 12
     - high
     - The tuner coverage assumed a varactor Q of 40, while a pair long enough for 3.5:1 has a channel Q near 11 and the kit's model has no channel resistance. At the 50 ohm code and at the largest C1 the extra loss moves the worst tuned-load distance from about 0.9 dB to about 1.2 dB, and simulation would still report a pass.
     - The model adds the channel and gate resistance of each varactor pair, estimated from its drawn fingers and the overdrive at code 0, in series with the branch admittance, and the tuner estimate uses the same term.
     - Rows tuned_load and model_pout_tt on the model. tuned_load misses at ss_cold and ss_hot and stands in signoff/pending.
   * - 13
     - high
     - At 3.0 V and a load of 0.5 at +45 degrees, 3.4 V peak on rfout with branch 2 at its lowest control would swing the centre node below vss, forward-bias the source and drain junctions, clamp the RF and lift the control.
     - The control span starts at 0.35 of vdd, so the centre node sits at 1.05 V or more at 3.0 V. With 3.4 V peak on rfout at the low end of the span the centre node falls only to 0.085 V at ss_cold and 0.10 V at tt, and the branch admittance is the same as at the 50 ohm swing within 1%.
     - Row centre_node_low of the branch bench at every corner. The model takes each branch's admittance at RF amplitudes of 0.5 to 5 V and solves the amplitudes at each load and code.
   * - 14
     - medium
     - The pair runs from the RF node to ground, so its centre node carries half the swing. Through the control resistor about 1 mA peak at 2.44 GHz reaches the buffer output, which has no loop gain there, so the control rectifies and moves with output power and load.
     - A MIM decap at each buffer output, ahead of the 1 kohm control resistor, included in the buffer's stability and settling benches.
     - Buffer bench (pm_deg with the decap, rf_shift_mv at codes 0 and 31 with the branch swing applied, t_settle_ns).
   * - 15
     - medium
     - Behind a tenfold MIM the centre node presents about 13 pF, so a full-span step through 2 to 5 kohm needs 73 to 184 ns to come within 2 LSB, and the wakeup bench names no code, so an end code can exceed 200 ns unseen.
     - The control resistor is 1 kohm, and the wakeup bench runs at the 50 ohm codes (26 and 26).
     - Wakeup bench at the 50 ohm code. Row wakeup_end_codes at ss_hot with branch 1 at code 31 and branch 2 at code 0 into the load that the tuner estimate matches them to.
   * - 16
     - high
     - At ff_hot into 150 ohm the output reaches about 4.7 V peak, so each varactor sees about 2.3 V peak on top of its DC bias, and no bench checks device stress at the detuned loads the macro is made for.
     - The DC gate-to-channel voltage is held within 2.34 V at 3.6 V by the control span, which leaves 3.2 V for the swing against the 5.5 V limit.
     - ``make stress`` at ff_hot over the eight loads with best and 50 ohm codes, and its worst cases as the rows stress_vgs, stress_oxide, stress_vds and stress_junction.

Sequencer
---------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 17
     - medium
     - An en pulse of about 35 ns ends while the synchroniser still holds it. With clk_req given as en or busy, the clock then stops with a 1 left in both flip-flops, and the next wake reaches TUNE at 40 ns and RUN at 90 ns, which gives the bias generator only 40 ns before dac_en.
     - clk_req also holds the clock while either synchroniser flip-flop carries a 1.
     - Sequencer testbench, 35 ns en pulse followed by a wake (``make rtl-test``). The logic bench (row logic_bench) drives pulses that end inside the synchroniser, each followed by a full wake, against its reference model.

Review of the first circuit's changes
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 18
     - high
     - Re-centring the tuner put the 50 ohm code near mid-span, where the branch current carries a 3rd harmonic of about -14.5 dBc. Taken as a source into rfout, that gives about -21 to -23 dBc at the output at tt and about 3.6 dB worse at ff_hot, against -25 dBc.
     - The 50 ohm code must sit where the branch 3rd harmonic at its 50 ohm swing is -35 dBc or better. Coverage is centred with L0 and the branch and MIM sizes, and the tuner estimate refuses a 50 ohm code that breaks the rule. On the extracted core at its real swing only codes 0 and 1 meet the rule at every corner, so the 50 ohm code is (1, 0), with H3 of -41 dBc or better at the output. Its cost in output power stands in signoff/pending (tuner_code_rule).
     - Branch bench, harmonics of each branch current against control at two amplitudes. The code rule of the tuner estimate (model/tuner.py, tests/test_model.py). Rows h2 and h3 of the rf bench at the 50 ohm code at every corner.
   * - 19
     - medium
     - The kit's model has no channel resistance, so a code that moves the branches toward inversion shows less tuner loss on transistors than silicon would have, and a model that adds the channel term reads below the transistors at 50 ohm.
     - The tuner estimate adds an estimated channel and gate resistance to every varactor from its geometry and is given with and without it. No output-power margin is taken from a code move.
     - Tuner estimate per corner with and without the channel term (Tuner branches). Row agreement compares the model without the channel term with the rf deck at every corner, and the datasheet gives the size of the channel term (Model).
   * - 20
     - high
     - The tuned-load distance was sized at tt. At ss_hot the stage was drive-limited, its optimum at n1 moved from about 26 - j17 to 32 - j12 ohm, and a transistor load-pull put the tuner at 1.89 dB.
     - The driver is twice as wide and the vg replica runs at twice the current density, so the drain reaches its knee at ss_hot (drain minimum 0.7 V against 0.8 V) and the drain fundamental rose from 17.7 to 18.4 dBm. The chain is load-pulled at tt, ss_hot and ff_hot on the extracted core, and the tuner is sized on the worst corner.
     - ``make loadpull`` (tables in model/results), tuner estimate per corner (Tuner branches). Row tuned_load on the model at every corner, which misses at ss_cold and ss_hot and stands in signoff/pending.
   * - 21
     - high
     - The 0.006 dB output-power margin at ss_hot did not survive extraction: the MIM bottom plates, the gate strap and the drain bus add capacitance that detunes the gate tank and the drain.
     - The stage was made to saturate first. The core is drawn and extracted before the tuner is sized, Lg was retuned on the extracted core (1.7 to 1.5 nH), and the layout script is written in the sizes so the branches can be redrawn. The counted parasitic loss and the output-power target at ss_hot are given under Output-power margin in the README.
     - Rows pout_band and pae on the extracted core at every corner. The core's own row core_drain_power of signoff/pa_core.toml, with DRC and LVS.
   * - 22
     - high
     - A load-pull grid of 42 points a corner costs 42 to 63 CPU-min, and with the extracted core the sign-off run would exceed its 30-minute aim on 8 cores.
     - The full load-pull grid is a make target outside CI whose results are recorded. The chain decks carry no DACs or shifters. The extracted core is simulated with each group of parallel fingers as one instance, which runs 15 times faster than Magic's one device a finger and agrees with it within 0.07 dB.
     - CI time in the README. The model fits its drain model to 7 load-pull points a corner, and ``make drain-check`` compares the fit with the recorded grids of 57 points (tables drain_check_CORNER.csv in model/results).
