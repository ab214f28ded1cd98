Design failures
===============

Each note gives what failed, its cause and the fix now in the design.

Power device width
------------------

A single nfet_g5v0d10v5 instance of 1500 um with 200 fingers stopped the simulation with a binning error, because the kit's model bins cover a limited total width per instance. Each of the two cascode devices is now two instances of 750 um with 100 fingers of 7.5 um.

Tuner branch
------------

The first varactor pair had its gates at the centre node and its sources, drains and bodies on the outer nodes. The branch ratio came to 1.53, because at the high end of the control range the channel accumulated instead of depleting, and the capacitance rose again. The pair now has its gates on the outer nodes (held at vdd), its sources and drains at the centre node, and its bodies at vss, so a rising control voltage only deepens the depletion. The ratio rose to 2.30 for branch 1 and 2.19 for branch 2 (Tuner branches, Results at typical).

Control span and the 3rd harmonic
---------------------------------

With the first DAC span of 0.10 to 0.85 of vdd, the 50 ohm code put the controls near 2.4 V at 3.3 V, where the branch capacitance changes fastest. The rf bench then gave -22.8 dBc of 3rd harmonic at the output (run ``signoff sim signoff/pa.toml rf --corner tt`` with that span). The span is now 0.35 to 0.95 of vdd. The 50 ohm code (26) sits at about 2.8 V, in deep depletion, and the low end of the span holds the centre node about 0.8 V further from junction turn-on than before.

Control in sleep
----------------

The DAC buffers first pulled ctl1 and ctl2 to vss in sleep. With the varactor gates at vdd this put the full supply across each varactor's oxide for as long as the macro sleeps, against a DC gate-to-channel limit of 3.4 V at 3.6 V. The buffers now pull their outputs to vdd in sleep, so the varactors sit at zero bias.

Coil subcircuit parameter
-------------------------

The coil subcircuit first computed its series resistance in a ``.param`` line inside the subcircuit. Where the netlist repeats the subcircuit definition (each block that uses a coil includes it), ngspice took the inner ``.param`` as a second formal parameter and stopped with a parameter mismatch. The resistance is now an expression on the resistor itself.

Bench parameter names
---------------------

A ``.csparam`` given the same name as a vector of the run was read back as the vector, so the frequency written beside the waveforms was wrong. Every ``.csparam`` of the benches now has a name of its own (f_rf, vccd_v).

Clock seen twice by the sequencer model
---------------------------------------

The first wakeup runs stepped the sequencer at twice the clock rate, so dac_en rose 41 ns and drv_en 61 ns after en instead of 61 and 111 ns, and the wake time looked shorter than it is. The input bridges of the d_cosim wrapper had two thresholds (0.3 and 0.7 of vccd), and on a falling clock edge with sharp corners the unknown state between them was taken by Icarus as a further clock edge. The bridges now have a single threshold at vccd/2. A scratch deck with the wrapper alone and a plain pulse clock showed both the fault and the fix.

Wakeup bench time step
----------------------

ngspice lowers trtol to 1 once XSPICE devices are present, which roughly doubles the run time of the wakeup bench. Restoring it with ``.options xtrtol=7`` stopped the run at 86 ns with a time step too small at an output bridge of the sequencer model, so the wakeup bench keeps the default and its run time stands in the bench time table.

DAC buffer stability
--------------------

With the output decap in place and plain Miller capacitors on the two output gates, the phase margin at the top codes fell to about 53 degrees at ff_hot. Each Miller capacitor now has 1.5 kohm in series, which moves the zero into the left half-plane, and the margin is 70 degrees or more at every corner (run ``signoff sim signoff/pa.toml buffer --corner ff_hot``). A slew boost with a narrow dead zone conducted at codes 30 and 31 and cost about 20 degrees, so the boost is now fully off near balance.

DAC output clamp
----------------

The first DAC held its output low through a clamp in sleep. With the buffers pulling the controls to vdd in sleep, the clamp would have drawn current through the string, so it was removed and the string is switched at its foot. In sleep the taps float up to vdd.

Boost cell out of step with the replica
---------------------------------------

When xmp3 and xmp4 of the bias block were moved to l = 0.7 um, out of the l = 0.5 um model bins whose Pclm is negative, the boost device xmp5 was left at the old length. It was then no longer 15 copies of xmp4, so the boost cell pulled vg to a value other than the replica's, and the replica had to walk vg back on its 30 pF decap. vg took 93 ns to settle at tt and 121 ns at ss_hot against 40 ns, and the bias start-up took 99 ns at ss_cold (run ``signoff sim signoff/pa.toml startup`` at each corner). xmp5 now has the length and finger width of xmp4, and vg settles in 17 to 36 ns at the four corners (17.5 to 36.1 ns in the CI run of commit fe0df5c).

Multi-finger devices against their fingers
------------------------------------------

The extracted core at first ran 15 times slower than the schematic (94 s against 6 s for the chain at ss_hot), because Magic writes one device a finger and the core has 608. Merging each group of parallel fingers into one instance of w = 750 um and nf = 100, as the schematic has it, ran fast but gave 0.75 dB less output at ss_hot than the finger-by-finger netlist. The kit's model picks its bin from the instance width, and its corner shift of the threshold scales with 7/w, so an instance of 750 um is modelled as one wide finger rather than as 100 fingers of 7.5 um. layout/merge_fingers.py now keeps the finger's own width and multiplies it with m and mult (mult keeps the kit's mismatch scaling), which agrees with the finger-by-finger netlist within 0.07 dB and runs in 6 s. The schematic's multi-finger devices carry the same modelling error, so figures from ``--schematic`` runs differ from the drawn core's by up to about 0.9 dB at ss_hot.

Control settling at the slow corners
------------------------------------

The wake step from vdd to code 0 first settled at the centre node of branch 1 in 63.6 ns at ss_cold and 54.7 ns at ss_hot, against a budget of 50 ns. With the DAC replaced by an ideal step the buffer alone still took 66 ns at ss_cold, so the buffer was the main cause. Three causes were found.

- The tails of both pmos pairs floated near 1 V in sleep and took 15 to 25 ns to charge from their 10 uA and 20 uA sources, so the pmos detector gave no falling boost for the first half of the step. The tails are now held at vdd in sleep.
- The falling boost is limited by the pmos detector, whose tail source runs short of headroom at the low codes and at ss_cold carries well under its nominal current. With the pmos detector's reference at 0.65 of its tail its surplus never became positive at ss_cold, and the output slewed at about 0.06 V per ns. That reference is now half the tail, the nmos detector's reference is raised to 0.72 of its tail, and both boost mirrors are 12 to 1.
- After a boost the gates were restored by a first stage of 6 uA and 10 uA tails, so the output undershot the code by up to 0.25 V and took 30 ns or more to return. The first stage now runs at twice its former current (12 uA nmos tail, 20 uA pmos tail, 30 uA sinks).

Raising both boost mirrors to 27 to 1 with the old references settled in time at ss_cold but left the falling boost conducting near balance at the top codes, and the phase margin at ff_hot fell from 70 to 59 degrees. A charge kick on the falling boost's diode from the enable edge saved 2 to 3 ns but gave a 0.15 V undershoot, so it was left out.

The DAC units are now 0.7 kohm instead of 1 kohm, because in sleep the string floats up to vdd and its own discharge through the switch tree took about 20 ns to come within 2 LSB at code 0. The row now holds at every corner (45.6 ns at ss_cold, run ``signoff sim signoff/pa.toml buffer --corner ss_cold``).

Branch testbench swing
----------------------

The branch testbench drove n1 with 1.64 V and n2 with 2.28 V peak, the swing expected at 16.9 dBm. The saturated stage on the extracted core delivers 17.2 to 19.7 dBm into 50 ohm, and the rf testbench shows 2.3 to 3.0 V peak on rfout. At the old swing the 3rd harmonic of the branch current at the depletion end read -44 dBc at tt, against -28.5 dBc at the real swing, so the harmonic rule of the 50 ohm code looked easy to meet near the depletion end. The testbench now drives 0.85 vdd at n1 and 0.90 vdd at n2, and sweeps again at 1.5 times that swing.

Drain current of the extracted core
-----------------------------------

The rf testbench and the load-pull deck saved the drain current of xm2a and xm2b by their schematic names. The extracted core has no such devices, so every run stopped with "no such device or model name". The drain current is now taken as the current entering the harmonic filter.

Tuner coverage under the harmonic rule
--------------------------------------

With the branches at their real swing, the 3rd harmonic of the branch current is -35 dBc or better only in deep inversion and in a narrow null near 2.7 to 2.8 V that moves with corner. The gates sit at vdd, so at 0.95 vdd each device is only about 0.17 V from zero gate-source bias while it swings about 1.4 V, and the depletion end reaches only -24 to -30 dBc. The rule therefore leaves codes 0 and 1, where the estimated channel term gives a Q of about 5. The 50 ohm code (1, 0) delivers 16.2 dBm at ss_hot on the extracted core and about 14.4 dBm in the estimate with the channel term. Three attempts (Tuner branches, Attempts) did not bring every corner under 1 dB with a usable 50 ohm figure. There is no fix in this design: it needs a deeper depletion end, such as a lower gate bias of the varactors, and stands in signoff/pending.

Layout fault build
------------------

The planted drain-via fault first rebuilt the whole layout target, whose extraction step refuses a layout that fails LVS. The build then failed before the LVS check, and signoff counted the fault as not caught. The fault's build now makes only the GDS, and LVS catches it.

Reset held from time zero
-------------------------

The reset test in Icarus holds rst_n low from its declaration in two of its four cases. Icarus then gives the flip-flops no falling edge, and clk_req was low in reset, so the clock stayed stopped and no flip-flop was reset. Gating every output by rst_n cleared the 14 bits that were unknown in reset, but after the release 30 output bits followed flip-flops that were never reset. clk_req is now high while rst_n is low, so the host runs the clock and every flip-flop clears on its edges, and the release is synchronised by two flip-flops inside the sequencer. The start pulse that the d_cosim wrapper gave the model's rst_n was removed, and the wake-up bench's host gives one clock edge in reset. The test gives 0 unknown bits.

DAC settling under mismatch in the model
----------------------------------------

The model applies the branch swing to each DAC buffer at codes 0 and 31 and first required the control to settle within 1 mV between two windows 16 ns apart. In mismatch sample 2 at tt the buffer of branch 1 keeps a slow wobble of about 3 mV at code 0 (period near 40 ns), so the model run stopped. The same samples give the buffer its low phase margin (buffer_pm_mismatch). A wobble of 3 mV is a twentieth of an LSB and moves the branch by far less than the tuner's resolution, so the settling limit is now a tenth of the smallest LSB (5 mV), and the mean of the last window is used.

Sign-off run time
-----------------

With the model, agree, load150, logic and flow benches the whole sign-off took 33 minutes on 8 cores in the working tree, against the 30-minute aim of CI. signoff starts the runs of the locked rows first and those of the project's own rows after them, so the end-code wake-up run (row wakeup_end_codes, 11.5 minutes under load) started only at 19.2 minutes, when the four locked wake-up runs, themselves 16 to 19 minutes long with every core busy, had finished. The awake runs (rf, stress, agree, load150) and the model's chain runs were cut from 90 and 60 ns to 52 ns, because every run settles at the first pair of windows after 40 ns to 0.004 dB (chain 0.009 dB) against 0.05 dB. The model's chain points now share one ngspice process, both branches run in one transient, and the drain model is fitted to seven points instead of nine (0.19, 0.17 and 0.22 dB rms against the recorded grids). With these changes the CI run on a clean clone of commit c80cc7d still took 32.9 minutes. A step limit of 16 ps for the end-code run gave a wake time of 133.197 ns, the same as at 8 ps, but the run still took 9.2 minutes, which suggests that ngspice's own error control sets the step there, so it was not kept. Running the core's configuration on two cores left the CI run at 33.8 minutes (commit 90ca79f). A scratch configuration showed that signoff takes the rows of included files in their order, but with the two longest project rows (the end-code wake-up and the sleep current at every corner) included ahead of the locked file, the CI run still began with the locked rows' runs, so that change was taken back. The run time stays over its aim (35.8 minutes for commit 3a646fd).

No 3rd-harmonic open at the drain
---------------------------------

The first filter fed the drain through a 4 nH choke and shorted 2f0 with a 3.3 nH trap, and took its 3rd-harmonic behaviour from the parallel tank in the series path. The choke and the trap are both inductive at 7.32 GHz, and the cascode's output capacitance sits across them, so the intrinsic drain saw 28 to 32 ohm at 3f0 against 18 to 20 ohm at f0 (drain impedance bench on the core as first drawn). The low H3 at rfout came from the series tank alone, and no bench looked at the drain until then. The trap's 3.3 nH also moved its short with the MIM corner to 5 to 18 ohm. The trap (0.91 nH, 1.18 pF) and a 1.96 nH choke now resonate the drain capacitance at 3f0, which gives 128 to 204 ohm there at every corner, and the drain impedance bench holds both harmonics as rows (Harmonic filter).

Source return through the tap ring
----------------------------------

The first drawing of the cascode returned the source current through its substrate ring. The four source bars reached the east side of the 0.6 um met1 ring through 28 via1 cuts, and the vss pin sat on the west side, so the whole stage current went round the ring. At ff_hot (85 mA) that is 3.0 mA a cut against 0.29 mA, and up to 72 mA/um in the ring against 2.8 mA/um, the tech LEF figures at 90 C. The ring also put about 13 ohm in the common source, 0.77 V at ss_hot. The extraction is capacitance only, so no bench showed it. Alternating source and drain straps of met3 and met4 now carry the current to a vss bus below the array and a drain bus above it. Both buses pass the ring at each end and are pinned at both ends and at the centre. The ring is tied to the source bars at one side only and carries no return current (datasheet, Power path).

Tables relabelled instead of regenerated
----------------------------------------

The datasheet's tables were generated from the CI run of commit c80cc7d, and a later change rewrote their first line to name the CI run of commit 3a646fd without generating them again. The plots had been drawn before that run existed, and ``make plots`` passed the run's name to doc/tables.py only. A relabelled table states figures of one run under the name of another. doc/plots.py now writes the run's name into each PNG's metadata, ``make plots`` passes RUN to both generators, the datasheet's captions name the same run, and no document says that a figure is unchanged between runs unless their records were compared.

Boost not re-armed after a short sleep
--------------------------------------

A wake that followed a sleep of a few tens of nanoseconds got no vg boost. In sleep xmsg empties the 30 pF vg decap in about 50 ns, but the boost timer was reset only as ct1 discharged through rt1, which took about 67 ns, so for about 70 ns of sleep t1 stayed above the threshold of the NOR that raises link. A wake in that window got no boost, or a link pulse of a few ns during which mb, its gate already on vg, drew current from the decap before hold had turned mp5 on. The 210 uA replica then recharged the decap alone. The wakeup bench wakes only from the sleeping operating point, where the timer is reset, so no bench had slept for less than the timer's reset time. On the rewake bench at ss_cold the second wake took 218.4 ns with bias_en low for 64 ns and 214.8 ns with 66 ns, and 172.1 ns with 68 ns (runs of 480 ns after en). With the bench's own run of 280 ns the output was still rising at its end with 62, 64, 66 and 70 ns (0.13 to 0.90 dB between the last two 8-period windows 100 ns apart), so no wake time was given.

xmtr now empties ct1 from enb in about 3 ns. A scratch deck of the bias block with its vg load showed that this alone was not enough: at ss_cold, sleeps of 2.55 and 2.6 ns left t1 just under the threshold, the link pulsed for 7 and 13 ns without hold, vg fell from 1.09 to 0.93 V and took 121 to 128 ns to come within 1%. xmnq therefore puts hold in series with mng, so mb sinks nothing from vg before mp5 sources, and xmnd is held off by linkb while the link is closed. In the same deck every sleep of 3.3 ns or more then brings vg within 1% in 15 to 36 ns at the four corners, as a long sleep does. A sleep of about 1 to 3 ns leaves the bias core itself only partly down, and vg then takes up to 131 ns to come within 1% (ss_cold, 1.5 ns). Over the lengths of ``make rewake-sweep`` the second wake on the macro takes 119.3 to 134.4 ns at the four corners, and 124.2 to 132.4 ns after 1 to 3.1 ns of sleep (Corners and crossings, Wake after a sleep).
