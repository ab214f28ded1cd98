# Tunable class-F power amplifier, 2.4 GHz, SKY130

This is a hard macro that delivers 16 dBm at 2.400 to 2.4835 GHz into an antenna whose impedance drifts. A class-F output network holds a 2nd-harmonic short and a 3rd-harmonic open at the drain, and a pi tuner behind it, whose two shunt branches are MIM capacitors in series with MOS varactor pairs, re-matches the fundamental. Two 5-bit DACs set the varactor controls. The macro sleeps between bursts, and a SystemVerilog sequencer wakes it. Every device is a SKY130 g5v0d10v5 MOS or a kit resistor or capacitor. Coils are lumped models with a Q of 12 at 2.44 GHz and are not drawn.

```
              Cb   Lin              Cc                Ld, L2C2, L3C3, Cs         L0
  rfin --+---||---^^^^--+-- driver --||--+-- gate  pa_core  drain -- filter --n1---^^^^---n2-- rfout
         |              Ci               Lg                                    |             |
       50 ohm                            vg (bias replica, decap)           branch 1      branch 2
                                                                              ctl1          ctl2
                                                                               |             |
   clk, en, rst_n, tune1, tune2 --> wake_seq --> level shifters --> bias, dac + buffer (x2), driver
```

## Results

Figures at 2.44 GHz, 5 dBm drive and 50 ohm with the 50 ohm code (1, 0), unless the row says otherwise. They come from the run `signoff run signoff/pa.toml` inside `.ci/run` on a clean clone of commit fe0df5c (the CI run), in which pa_core is its merged extraction and every other block its schematic, and the core's own row from `signoff run signoff/pa_core.toml` in the same run. Rows still open are listed in signoff/pending, which CI prints. doc/datasheet.rst gives every row of the sign-off with its worst figure.

| Figure | Specification | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| Output power after wake-up (dBm) | at least 16 | extracted core | 19.67 | 19.18 | 17.15 | 19.87 |
| Output power, 2.400 to 2.4835 GHz (dBm) | at least 16 | extracted core | 19.55 | 19.06 | 17.08 | 19.71 |
| PAE (%) | at least 15 | extracted core | 31.0 | 33.5 | 24.6 | 27.3 |
| 2nd harmonic, worst over the band (dBc) | at most -25 | extracted core | -39.6 | -49.8 | -45.4 | -36.4 |
| 3rd harmonic, worst over the band (dBc) | at most -25 | extracted core | -53.1 | -36.5 | -58.7 | -55.3 |
| Supply power, both supplies (mW) | at most 300 at tt | extracted core | 288.7 | 237.5 | 197.7 | 343.2 |
| Wake-up time (ns) | at most 200 | extracted core | 139.3 | 140.6 | 145.9 | 138.5 |
| Wake-up time at the end codes (ns) | at most 200 | extracted core | | | 146.3 | |
| Wake-up time after a sleep, clock running (ns) | at most 200 (own row) | extracted core | 128.3 | 129.5 | 134.4 | 127.0 |
| Sleep current, both supplies (uA) | at most 10 at ff_hot | extracted core | 0.18 | 0.39 | 0.39 | 1.86 |
| Tuned-load distance, \|G\| = 0.5 (dB) | at most 1 | model | 0.91 | 1.39 | 1.06 | 0.66 |
| Tuned-load distance, 5 mismatch samples (dB) | at most 1 | model | 0.87 to 0.94 | | | |
| 50 ohm output with the channel term (dBm) | at least 16 at tt (own row) | model | 18.31 | 17.31 | 15.67 | 18.86 |
| Model without the channel term against transistors at 50 ohm (dB) | at most 1 | model, extracted core | 0.31 | 0.24 | 0.21 | 0.33 |
| Small-signal gain, compression at 5 dBm (dB) | | model | 20.8, 7.8 | 20.6, 8.6 | 17.7, 7.2 | 20.8, 7.2 |
| PAE into 150 ohm with the model's code (31, 30) (%) | at least 15 at tt (stretch) | extracted core | 24.5 | | | |
| Gate-oxide and gate-source voltage, stress row case (V) | at most 5.5 | extracted core | | | | 4.86 |
| Drain-source voltage, stress row case (V) | at most 10.5 | extracted core | | | | 4.78 |
| Lowest n+ node, stress row case (V) | at least -0.3 | extracted core | | | | -0.17 |
| Drain impedance at 2f0 over Re Z(f0) | at most 0.1 (own row) | extracted core | 0.066 | 0.186 | 0.184 | 0.169 |
| Drain impedance at 3f0 over Re Z(f0) | at least 5 (own row) | extracted core | 10.4 | 7.07 | 6.10 | 7.95 |
| Drain fundamental (dBm) | | extracted core | 21.51 | 21.07 | 19.04 | 21.66 |
| Drain voltage 2nd, 3rd harmonic (dBc) | | extracted core | -33.8, -11.6 | -25.1, -11.2 | -25.7, -14.4 | -27.9, -11.4 |
| Filter and tuner loss (dB) | | extracted core | 1.84 | 1.88 | 1.89 | 1.80 |
| Gate swing, peak to peak (V) | | extracted core | 3.01 | 2.83 | 2.58 | 3.08 |
| Driver input DC level (V) | | extracted core | 1.56 | 1.43 | 1.42 | 1.69 |
| DAC buffer phase margin, worst (deg) | at least 60 | schematic | 72.2 | 71.5 | 72.3 | 72.3 |
| Control settling to 2 LSB (ns) | budget 50 | schematic, extracted branches | 31.9 | 45.6 | 40.3 | 32.1 |
| Bias start-up (ns) | at most 100 | schematic | 22.8 | 36.0 | 30.3 | 16.4 |
| vg settled on its decap (ns) | budget 40 | schematic | 23.9 | 36.1 | 32.9 | 17.5 |
| Core drain power, core alone (dBm) | at least 17.3 (own row) | Magic extraction (signoff/pa_core.toml) | 21.50 | 21.04 | 19.08 | 21.68 |

| Sequencer figure | Specification | Source | Value |
|---|---|---|---|
| Logic bench failures | 0 | RTL in Verilator | 0 |
| Unknown output bits after reset | 0 | RTL in Icarus | 0 |
| Time from en to dac_en with the clock running, en rising with clk_req low (ns) | at least 50 | RTL in Verilator | 50.7 |
| Setup and hold slack at 100 MHz, slow and fast corners, 5% derate (ns) | at least 0 | routed sequencer | 0.65, 0.13 |
| Routing, DRC and antenna violations and unrouted nets | 0 | routed sequencer | 0 |
| Order and timing errors of the kit cells at every corner | 0 | synthesised cells | 0 |

The sleep current is the larger of two readings after 50 ns asleep, with the drive on and with it off. With the drive off it is 0.35 uA at ff_hot and agrees within 0.05 uA between two 49-period windows. With the drive on it is higher and still moves between the windows by more than 0.05 uA, which stands in signoff/pending. The supply power at tt is 293.8 mW at its worst, at 2.400 GHz, within its limit, and 288.7 mW at 2.44 GHz, 3.7 mW over the 285 mW budget, because the drain is set slightly inductive for the tuned-load rows (doc/filter.rst, Sizing). The stress rows are the worst cases that ``make stress`` found over the eight loads on the first-cut filter, and the sweep was not repeated on the class-F filter. The tuned-load row misses at ss_cold and ss_hot: with the channel term the 50 ohm code delivers less than the codes that the detuned loads pick (Tuner branches, The model at every corner). The 2nd-harmonic short at the drain misses at the slow and fast corners, because every kit capacitor moves with the cap corner (doc/filter.rst).

Plots, drawn by doc/plots.py, tables by doc/tables.py and the power-path table by layout/power_path.py (`make plots RUN="..." RUN_DIR=...`) from a whole sign-off run, the CI run above: output power against frequency at each corner (doc/pout_band.png), delivered power over the \|G\| = 0.5 circle untuned and tuned (doc/tuned_load.png), output power against time during wake-up (doc/wakeup_tt.png), the drain, cascode source and output waveforms at 2.44 GHz (doc/rf_tt.png), and the effective capacitance and Q of both tuner branches against control voltage (doc/branch_tt.png). doc/layout_pa_core.png shows the drawn core.

## Output-power margin

The margin at ss_hot was set from the parasitics that the first drawing of the core added. They were counted on the chain at ss_hot and 2.44 GHz with the first-cut code (26, 26), by removing groups of the extracted capacitors from the merged netlist (chain deck with the extracted core, Lg 1.7 nH). Without any of them the chain delivers 17.56 dBm, and with all of them 17.13 dBm.

| Parasitic | Loss at ss_hot (dB) |
|---|---|
| gate strap (418 fF on the gate) | 0.28, and 0.13 once Lg is retuned to 1.5 nH |
| drain bus (438 fF on the drain) | 0.20 |
| MIM bottom plates and branch wiring (x1, x2, n1, n2) | 0.07 |
| all together | 0.43, and 0.28 once Lg is retuned |

The target for the schematic at ss_hot is therefore 16 + 0.43 + 0.5 = 16.93 dBm at the band edges. The power stage was made to saturate at every corner to reach it: the driver is twice as wide and the vg replica runs at twice the current density, which lifted the schematic's worst figure at ss_hot from 16.01 to 16.65 dBm with the first-cut code (run ``signoff sim signoff/pa.toml rf --corner ss_hot`` before the core was drawn), still 0.28 dB short of the target. The schematic's multi-finger devices are modelled in the kit's wide-device bin, however, and the drawn core, simulated finger for finger, delivered 17.05 dBm there with the same code. At the 50 ohm code (1, 0) that the harmonic rule of the tuner leaves, that drawing delivered 16.21 dBm at ss_hot, short of the 16.5 dBm budget.

The power path was then redrawn for its current (datasheet, Power path), which raised the extracted capacitance on the drain from 438 to 605 fF and on the gate from 418 to 436 fF and cost 0.06 dB at the upper band edge at ss_hot (16.15 dBm). With the decap on the driver's supply header the first-cut filter gives 16.26 dBm there, and the class-F filter lifts the lowest output over the band at ss_hot to 17.08 dBm (runs ``signoff sim signoff/pa.toml rf --corner ss_hot`` on the circuit of commit 61756d9 with each filter), above the 16.5 dBm budget (doc/filter.rst).

## Blocks

| Block | File | Contents |
|---|---|---|
| pa_core | spice/pa_core.spice, layout/pa_core.py, layout/power_path.py | cascode pair (2 x 1.5 mm), both tuner branches; drawn and extracted, with the power path's current densities |
| driver | spice/driver.spice | class-AB inverter with feedback resistor, power-down header and its decap |
| bias | spice/bias.spice | constant-gm reference with start-up, vg replica with boost, buffer bias |
| dac | spice/dac.spice | 32-tap resistor string with switch tree |
| dac_buffer | spice/dac_buffer.spice | rail-to-rail follower with output decap |
| level_shift | spice/level_shift.spice | vccd to vdd shifter that resolves off without vccd |
| harmonic_filter | spice/harmonic_filter.spice | 2nd-harmonic trap and 3rd-harmonic open at the intrinsic drain, dc block (doc/filter.rst) |
| input_match, interstage, decap, coil | spice/ | passive networks |
| pa_top | spice/pa_top.spice | the macro |
| wake_seq | rtl/wake_seq.sv, benches/logic/, flow/ | wake-up sequencer, its logic bench and its OpenROAD flow |
| model | model/ | Python model from block simulations: drain model, branches, DACs, tuner |

pa_core is drawn by layout/pa_core.py with klayout.db, every size a constant at the top of the script (doc/layout_pa_core.png). The cascode pair is drawn as four rows of finger stacks (source, gate of m1, mid, gate of m2, drain), 100 gates a row, inside a p-tap ring with tap strips between the rows. Alternating source and drain straps of met3 and met4 carry the source current down to a 12 um vss bus below the array and the drain current up to a 12 um drain bus above it, each pinned at both ends and at its centre, and the gate leaves at the west end below the vss bus. The extraction is capacitance only, so layout/power_path.py computes the current density and IR drop of every bus, strap and via array of the power path from the drawing and the rf bench's drain current (datasheet, Power path). The outer and inner devices of each varactor pair alternate finger by finger. The core is 390 x 148 um. Magic extracts it with capacitance only, one device a finger, and layout/merge_fingers.py joins each group of parallel fingers into one instance with m and mult, which every bench of signoff/pa.toml then simulates. The harmonic filter and its drain impedance are described in doc/filter.rst, the tuner, its branch tables, the load-pulls and the coverage estimate in doc/tuner.rst, the crossing runs and the model check in doc/corners.rst, design failures in doc/failures.rst, and the design review table in doc/design_review.rst.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| rfin | input | RF | 50 ohm input, 5 dBm |
| rfout | output | RF | 50 ohm antenna port |
| vdd | supply | 3.0 to 3.6 V | RF blocks, bias, DACs, shifter outputs |
| vccd | supply | 1.62 to 1.98 V | sequencer, shifter inputs |
| vss | ground | | |
| clk | input | vccd | 100 MHz, may stop while clk_req is low |
| clk_req | output | vccd | high for en, busy or rst_n low; the clock must run within 20 ns of its rise |
| rst_n | input | vccd | asynchronous reset, active low; its release is synchronised on the clock |
| en | input | vccd | wake request |
| tune1[4:0], tune2[4:0] | input | vccd | tuner codes, taken in BIAS and RUN and held through TUNE |
| ready, busy | output | vccd | RUN reached, sequencer away from OFF |

## Sign-off

The project is judged by `signoff`, a tool the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

There are two configurations. signoff/pa_core.toml (kind analog) holds the drawn core to DRC in KLayout and Magic, to LVS against spice/pa_core.spice and to its own row (core_drain_power, the core driven from the 50 ohm source through the input match, driver and interstage and loaded by the filter and tuner at the 50 ohm code), and plants a layout fault (a via missing under one row of drain straps) that LVS must catch. signoff/pa.toml (kind models) holds every row of the specification and the project's own rows, simulating the extracted core in every bench. Its planted faults are a circuit fault in the bias block (a boost device left at its old length), caught by the vg settling row; a circuit fault that moves the model (the coupling MIM between driver and gate entered at a tenth of its side), caught by the model's 50 ohm row at tt; and a logic fault (drv_en decoded one state early), caught by the logic bench.

Among the project's own rows, rewake_tt, rewake_ss_cold, rewake_ss_hot and rewake_ff_hot time a second wake (benches/rewake.sp): the macro stays awake for 240 ns, bias_en is then low for the length that ``make rewake-sweep`` found slowest at that corner, and en rises again with the clock running. drain_z2 and drain_z3 hold the 2nd-harmonic short and the 3rd-harmonic open at the intrinsic drain. Their bench (benches/drain_z.sp) drives an AC current into the drain of the whole macro, awake and quiescent at the 50 ohm code, and prints the impedance at f, 2f and 3f of 2.44 GHz and of both band edges.

Besides the ngspice decks, signoff/pa.toml runs five command benches:

| Bench | Command | What it runs |
|---|---|---|
| model | `python3 -m model bench` | the model of model/ from its own block simulations at the run's corner, every code at every load |
| agree | `python3 -m model agree` | the model without the channel term, then the rf deck at 50 ohm and 2.44 GHz on transistors |
| load150 | `python3 -m model load150` | the model's best code for 150 ohm, then the rf deck into 150 ohm with it |
| logic | `bash benches/logic/run.sh` | the sequencer against its reference model in Verilator, and the reset test in Icarus |
| flow | `bash flow/run.sh` | the sequencer through the stock OpenROAD flow (sky130hd, 100 MHz), timed at the slow and fast corners with a 5% derate |

Besides signoff, the project needs ngspice 45 with the Icarus d_cosim support (ivlng), Icarus Verilog, Verilator 5 with a C++ compiler, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Magic, Netgen, KLayout with its Python module, Python 3 and the sky130A kit under $PDK_ROOT.

## Running

Set up and run the main bench at the typical corner:

    python3 -m pip install -r requirements.txt && make sim BENCH=rf CORNER=tt

Run the tests and the whole sign-off, as CI does:

    make check

`make check` runs the measurement and model tests and the sequencer testbench in Icarus while it draws and extracts pa_core, and then runs `signoff run` on both configurations side by side, keeping each log in build/logs. `.ci/run` installs what it needs, runs `make check`, prints signoff/pending and fails unless both verdicts are PASS or OPEN.

Longer runs outside CI, each recorded in the document named:

| Target | What it runs | Recorded in |
|---|---|---|
| make loadpull | the chain at n1 over 57 impedances at tt, ss_hot and ff_hot | model/results, doc/tuner.rst |
| make drain-check | the model at tt, ss_hot and ff_hot, its fitted drain model against the recorded load-pull grids | model/results/drain_check_CORNER.csv, doc/datasheet.rst |
| make stress | the macro at ff_hot into the eight loads of \|G\| = 0.5, each with its best code and with the 50 ohm code | doc/corners.rst |
| make rewake-sweep | the rewake bench over sleep lengths at every corner, 50 to 100 ns in 2 ns steps at ss_cold | doc/corners.rst, doc/rewake_table.rst |
| make crossings | each block's shortest bench at the crossings of process, supply, temperature and passives | doc/corners.rst |
| make layout doc/layout_pa_core.png | the layout, its extraction and its picture | |
| make plots | the datasheet's plots and tables from the last whole sign-off run (needs doc/requirements.txt) | doc/datasheet.rst |

## Bench CPU time

CPU time of single runs on this machine (ngspice on one thread), timed with `time` around `signoff sim signoff/pa.toml BENCH --corner C`, or read from the command benches' own cpu_s figure in the CI run, while other simulations shared the machine. The runs not listed here were not timed one by one in this revision.

| Bench | Runs in the sign-off | CPU time per run |
|---|---|---|
| wakeup, wakeup_codes | 4 and 1 | 4.5 to 5.3 min alone at each corner with the 290 ns run (signoff sim, one run at a time); 5.8 to 7.5 min of wall time (wakeup) in the CI run; 14.7 min (ss_cold) and 11.5 to 14 min (wakeup_codes at ss_hot) in earlier CI runs with every core busy |
| rewake | 4 | 10.8 to 13.6 min of wall time in the CI run; 17.3 CPU-min (ss_cold, 68 ns of sleep, with few other runs beside it); 18 to 54 min each in make rewake-sweep, with up to twelve runs sharing 8 cores (ten of the sweep and two others) |
| sleep | 4 | 5.8 min (ff_hot) |
| rf, stress | 12 and 2 | 3.7 min (rf at ss_hot, 90 ns, timed before the core was drawn; the runs now stop at 52 ns) |
| model | 4 and 5 mismatch samples | 2.1 min alone at tt, 1.0 to 1.5 min in the CI run |
| agree, load150 | 4 and 1 | 1.8 to 2.3 min in the CI run (the model and one rf run) |
| logic, flow | 1 and 1 | 0.5 min, 1.6 min |
| drain_z | 4 | 10 s (tt, the whole macro's operating point and three AC sweeps) |
| core (signoff/pa_core.toml) | 4 | 35 s (tt, Magic's one device a finger) |
| chain deck of the extracted core (scratch) | | 5 s merged, 94 s one device a finger |

`.ci/run` on a clean clone of commit fe0df5c with an empty HOME, PYTHON_EXE unset and a copy of the shared folder beside it took 23.4 minutes on 8 cores (`make check` 1393 s), within the 30-minute aim, while no other simulation ran on the machine. The CI run of commit f9531d0, before the rewake rows, took 12.8 minutes. The longest runs of the sign-off are now the four rewake runs. signoff starts them after the runs of the locked rows, 7.6 to 8.6 minutes into the sign-off, so they end it 19.4 to 21.8 minutes in (doc/failures.rst, Sign-off run time).
