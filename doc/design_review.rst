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

Review of the class-F network and power path
--------------------------------------------

The built macro was read as a whole, with the extracted core's drain impedance taken by an AC run at its operating point. Entries 23, 26 and 28 come from the review of the plan's class-F network, and the entries from 36 on were found while the network was repaired and the core redrawn. Entries 24, 25, 27, 29 and 30 of that review concern the tuner and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 23
     - high
     - The plan kept the cascode's output capacitance beside a filter that is inductive at 3f0 (a 4 nH choke and a 3.3 nH trap), so the intrinsic drain saw 28 to 32 ohm at 7.32 GHz against 18 to 20 ohm at f0 on the extracted core. There was no 3rd-harmonic open, and the low H3 at rfout came from the series tank alone.
     - The trap's inductive reactance above its resonance and the choke resonate the drain capacitance at 3f0. The filter is solved over the corners on the extracted core with the kit's MIM corners (Harmonic filter), and the drain sees 125 to 202 ohm at 3f0.
     - Drain impedance bench, rows drain_z2 and drain_z3 at every corner. The rf bench prints drain_h2_dbc and drain_h3_dbc. Rows pae and pout_band.
   * - 26
     - high
     - Absorbing the drain capacitance with a trap that is capacitive at f0, behind a 4 nH choke, leaves the drain off resonance at f0, and the tuner cannot bring n1 to the impedance that this needs.
     - The choke resonates the trap and the drain capacitance at f0. On the extracted core the drain shows 1.65 pF at f0 and 1.23 pF at 3f0, so the choke is 2.59 nH with the trap at 0.83 nH and 1.32 pF. The drain sees 20.4 to 21.7 ohm at f0 for 0.21 to 0.28 dB more filter and tuner loss, and the drain's DC level at tt rises from 3.18 to 3.22 V.
     - Drain impedance bench. network_loss_db of the rf bench. Row pout_band at ss_hot.
   * - 28
     - medium
     - The budget lines summed to 203 mW against a 270 mW total while the stage draws about 245 mW at tt, and at 25% PAE the output needs more than 300 mW.
     - The budget lines follow the rf bench, with PAE of 30% at tt and supply power at tt within 285 mW. With the open in place a drain resistance of 17 ohm took the supply power at tt to 308.6 mW, so the filter sets about 21 ohm (282.6 mW).
     - Row supply_power. The rf bench's pdc_mw at tt.
   * - 36
     - high
     - Every capacitor of the kit moves with the cap corner (cap_mim_m3_1 by about 12%, vpp by 13.6%), so a trap of the 25 ohm that the 3rd-harmonic open allows leaves 3.9 ohm at 2f0 at the slow corners, 0.18 of the f0 resistance against 0.1.
     - None within the kit's passives. A lower-impedance trap needs more MIM at the drain and loses the open at tt and ff_hot, and the MOS gate capacitance, which holds within 2%, would carry about 6.8 V peak in a trap against the 5.5 V oxide limit. Three attempts are recorded (Harmonic filter, The 2nd-harmonic short at the MIM corners).
     - Row drain_z2 at every corner, unmet at ss_cold, ss_hot and ff_hot and listed in signoff/pending.
   * - 37
     - high
     - The cascode's source current (85 mA average at ff_hot, 58 mA at ss_hot on the first-cut filter, more in RF) returned through the 0.6 um met1 substrate ring, which the four source bars reached through 28 via1 cuts on the side away from the vss pin. At ff_hot that is 3.0 mA a cut against 0.29 mA and up to 72 mA/um against 2.8 mA/um (tech LEF figures at 90 C), and about 13 ohm in the common source, 0.77 V at ss_hot. The extraction is capacitance only, so no bench saw it.
     - Alternating source and drain straps (met3 and met4, 3 um) run from the finger bars to a 12 um vss bus below the array and a 12 um drain bus above it, both met3 and met4, passing the ring at each end and pinned at both ends and at the centre. Finger met1 is 0.7 um with two via1 columns. Every element is sized against the tech LEF limits derated to 105 C. The ring carries no return current.
     - No check of signoff measures current density. The power-path table of the datasheet, computed from the drawing and the rf runs of the named sign-off run. DRC and LVS of signoff/pa_core.toml, rows pout_band and pae on the extracted core.
   * - 38
     - high
     - The 5 um met3 drain bus was pinned at its centre, so about 43 mA ran each way at ff_hot (8.5 mA/um against 6.8 mA/um at 90 C, 2.2 times the limit derated to 105 C). The gate pin sat 0.5 um beyond the end of the drain bus on the same edge.
     - The drain bus is 12 um of met3 and met4 with pins at both ends and at the centre. The gate leaves at the west end below the vss bus, about 72 um from the drain bus, and the extracted drain-to-gate capacitance fell from 45.8 to 40.5 fF.
     - The power-path table of the datasheet. LVS of signoff/pa_core.toml holds the pins, and the rf bench runs on the extracted core.
   * - 39
     - medium
     - The driver's header xmh was taken as under 3 ohm but is 16.4 to 24.4 ohm at 5 mA on the kit's model (24.4 ohm at ss_hot), and vtop had only 50 fF, so at 2.44 GHz the inverter saw the whole header resistance. At ss_hot vtop swung 0.25 V, the gate swing was 2.47 V peak to peak and the output 16.46 dBm (first-cut filter).
     - vtop is bypassed by 30 pF of MIM (2.2 ohm at f0). At ss_hot the gate swing rose to 2.55 V and the output to 16.57 dBm on the same filter, and the sleep current with the drive off is unchanged at 0.343 uA at ff_hot.
     - rf bench at ss_hot (gate_pp_v, pout_band, pae). Sleep bench at ff_hot. Wake-up at ss_hot.
   * - 40
     - medium
     - The core's own row drove the gate from an ideal 1.5 V sine through 5 ohm and 5 pF, biased it from an ideal current, loaded the drain with ideal 4 nH, 14 pF and 2 nH, and set the controls near code 26 with Lg of 1.7 nH, none of which the macro has. It read 17.64 dBm at ss_hot where the macro's drain fundamental was 18.07 dBm.
     - The bench drives the core from a 50 ohm source of 5 dBm through the input match, driver and interstage, biases it from the bias block and loads it with the harmonic filter, L0 and both branches at the code (1, 0) through the DAC buffers. On the first-cut filter it read 18.19 dBm at ss_hot against 18.17 dBm from the rf bench. The limit lies 1.5 dB under the schematic's lowest corner.
     - core_drain_power at every corner of signoff/pa_core.toml.
   * - 41
     - medium
     - The quiescent-current row was taken on a hand copy of the power stage with Lg of 1.7 nH, so no change of pa_core or of its layout reached bias_quiescent_mismatch, and the copy no longer matched the interstage (1.5 nH).
     - The startup bench instantiates pa_core and the interstage, so the extracted core stands in for the copy in the sign-off.
     - bias_quiescent_mismatch at tt with 5 samples. vg_settle and bias_startup at every corner. The fault circuit_boost_copy, caught by vg_settle.
   * - 42
     - high
     - A reset held low from power-up gives the flip-flops no edge in Icarus, and clk_req was low in reset, so the clock stayed stopped and 30 output bits were unknown after the release.
     - clk_req is high while rst_n is low, so the host runs the clock and the flip-flops clear on it. The release is synchronised by two flip-flops inside the sequencer, and the start pulse on the model's rst_n is gone.
     - logic_reset (reset test in Icarus, four cases, two of them held from power-up). The sequencer testbench. sequencer_cells.
   * - 43
     - high
     - With the clock already running when en rises, dac_en came 40 ns after en, 4.5 ns after bias start-up at ss_cold (35.3 ns).
     - BIAS lasts three cycles, so dac_en comes at least 50 ns after an en that rises with clk_req low. RUN is 120 ns after en with a stopped clock.
     - logic_bias_dwell (running-clock section of the logic bench, 50.7 ns). A wake-up run at ss_cold with the clock running, outside CI (dac_en 50.8 ns after en, vg within 1% at 36.7 ns).
   * - 44
     - medium
     - tune1 and tune2 were registered on every clock, so a code change just before RUN gave ready while the controls still settled.
     - The codes load in BIAS and RUN and are held in TUNE and OFF, so the DACs settle to one code before ready. A change during RUN is taken at once and its settling is the host's.
     - logic bench (reference model with code changes through TUNE). The sequencer testbench.
   * - 45
     - medium
     - The constraints timed the release of rst_n as a synchronous input, while the datasheet calls the reset asynchronous.
     - The reset asserts asynchronously and its release is synchronised inside the sequencer. rst_n is a false path, and recovery and removal are checked from the synchroniser.
     - flow_setup and flow_hold (recovery 7.88 ns and removal 0.39 ns at their worst, read from the routed design).
   * - 46
     - medium
     - .ci/run sets PYTHON_EXE to its venv when it is not preset, and the OpenROAD flow's own scripts then failed to import yaml, so the flow rows gave no value.
     - flow/run.sh gives the flow's make the first python that imports yaml (PYTHON_EXE, /usr/bin/python3, python3 on PATH) and fails with a message when none does.
     - The flow rows in a .ci/run with PYTHON_EXE unset.
   * - 47
     - medium
     - The datasheet's tables, generated from the CI run of commit c80cc7d, had their first line changed to name the run of commit 3a646fd without being generated again, the plots were drawn before that run existed, and ``make plots`` did not pass the run's name to the plots.
     - ``make plots RUN=... RUN_DIR=...`` passes the run's name and folder to doc/plots.py, doc/tables.py and layout/power_path.py. Each table names its run in its first line and each PNG in its metadata, the datasheet's captions name the same run, and no document says a figure is unchanged between runs without a comparison of their records.
     - The generated tables and PNGs of the datasheet, each naming the CI run they came from.
   * - 48
     - low
     - en high 131.3 to 141.0 ns and again from 151.3 ns, clock running: dac_en follows the last rise of bias_en by 30.7 ns.
     - None. The datasheet states the condition.
     - The same sequence on the RTL in Icarus, outside CI.
   * - 49
     - high
     - bias_en low for 64 ns at ss_cold: the boost timer was not reset, and the second wake took 218 ns.
     - ct1 is emptied in sleep in about 3 ns, and mb sinks only with hold.
     - Rows rewake_CORNER. make rewake-sweep.
