Tuner
=====

The tuner is a CLC pi behind the harmonic filter: shunt branch 1 at n1, the series coil L0 (Q = 12) and shunt branch 2 at n2, which is rfout. Each branch is a cap_mim_m3_1 in series with an anti-series pair of nfet_g5v0d10v5 devices. The outer gate of the pair (x1, x2) takes the RF through the MIM and is held at vdd by a 2 kohm res_high_po. The inner device has its gate at vdd directly. The sources and drains of both devices form the centre node (g1, g2), which the DAC buffer drives through 1 kohm, and the bodies sit at vss. A low control voltage inverts both channels and gives the largest capacitance. A control near vdd depletes them. The DAC maps code k to vdd*(0.35 + 0.60*k/31).

.. table:: Tuner sizes

   ======  ======================  =================================  ==============
   Branch  Series MIM              Pair (each side)                   Feed resistors
   ======  ======================  =================================  ==============
   1       3 x 59.85 um (21.6 pF)  72 fingers of 10 um, l = 2 um      2 k / 1 k
   2       2 x 48.84 um (9.6 pF)   32 fingers of 10.125 um, l = 2 um  2 k / 1 k
   ======  ======================  =================================  ==============

L0 is 2.5 nH. The 50 ohm code is (1, 0), used by the rf, wakeup and sleep testbenches and by the model's 50 ohm figure. The MIM top plate faces n1 (n2), so the met3 bottom plate and its substrate capacitance sit on x1 (x2), in parallel with the pair. That orientation compresses the ratio less than the other, because a fixed capacitance on x1 is divided down by the MIM while one on n1 is not (for branch 1, 0.2 pF on x1 gives a ratio of 2.25 and on n1 a ratio of 2.12, from a 1.2 to 3.0 pF pair).

Branch tables
-------------

The branch testbench drives each branch at 2.44 GHz with its 50 ohm swing and with 1.5 times that swing, and steps the control from 0.4 to 3.5 V in steps of 0.1 V over the span. The 50 ohm swing follows vdd because the stage saturates: 0.85 vdd peak at n1 and 0.90 vdd at n2, the largest ratios of the rf testbench on the extracted core (n2 carries 2.96, 2.30 and 3.04 V peak at tt, ss_hot and ff_hot, run ``signoff sim signoff/pa.toml rf --corner C --at freq=2.44e9 --out build/work/tuner/rf_C``). The larger swing puts 4.5 V on n2 at tt, about what a detuned load reaches. The testbench writes branch.csv (50 ohm swing, read by the tuner estimate) and branch_large.csv, prints the harmonics against control for both swings, and keeps the figures h2max1_dbc, h2max2_dbc and centre_min_v. The same figures at the large swing carry the suffix _large.

The tables below come from the extracted core, run ``signoff sim signoff/pa.toml branch --corner tt,ss_hot,ff_hot -j 3 --out build/work/tuner/branch_a0``. C and Q are taken from the fundamental of the branch current, and H2 and H3 are its harmonics relative to the fundamental. The column "large" is H3 at 1.5 times the 50 ohm swing.

.. table:: Branches at tt

   =======  =====  ====  =====  =====  =====  =====  ====  =====  =====  =====
   Control  C1     Q1    H2     H3     H3     C2     Q2    H2     H3     H3   
   (V)      (pF)         (dBc)  (dBc)  large  (pF)         (dBc)  (dBc)  large
   =======  =====  ====  =====  =====  =====  =====  ====  =====  =====  =====
   1.0      2.81   71    -36.4  -67.0  -30.1  1.27   36    -36.0  -77.3  -29.3
   1.2      2.77   70    -39.4  -43.2  -22.4  1.25   36    -39.8  -39.3  -22.7
   1.4      2.70   68    -50.4  -27.0  -19.0  1.21   34    -48.7  -25.3  -19.8
   1.6      2.56   64    -53.4  -19.3  -17.5  1.16   32    -46.4  -19.1  -18.4
   1.8      2.40   60    -46.6  -16.4  -17.2  1.09   30    -41.8  -16.6  -18.0
   2.0      2.22   55    -41.2  -15.9  -18.0  1.02   28    -38.1  -16.0  -18.6
   2.2      2.05   50    -37.0  -17.3  -20.0  0.95   25    -35.0  -16.9  -20.1
   2.4      1.90   46    -33.6  -20.8  -23.4  0.89   23    -32.2  -19.6  -22.9
   2.6      1.76   43    -31.1  -28.8  -30.0  0.82   21    -29.9  -25.7  -28.6
   2.8      1.65   40    -29.4  -33.7  -39.7  0.76   20    -28.2  -39.1  -42.3
   3.0      1.56   38    -28.1  -25.6  -25.5  0.72   18    -27.2  -25.8  -25.7
   3.2      1.51   37    -26.4  -26.0  -21.1  0.69   18    -26.1  -25.2  -20.5
   3.4      1.48   37    -24.3  -28.5  -19.8  0.68   18    -24.2  -27.1  -18.8
   =======  =====  ====  =====  =====  =====  =====  ====  =====  =====  =====

.. table:: Branches at ss_hot

   =======  =====  ====  =====  =====  =====  =====  ====  =====  =====  =====
   Control  C1     Q1    H2     H3     H3     C2     Q2    H2     H3     H3   
   (V)      (pF)         (dBc)  (dBc)  large  (pF)         (dBc)  (dBc)  large
   =======  =====  ====  =====  =====  =====  =====  ====  =====  =====  =====
   1.0      2.82   79    -38.8  -46.6  -25.4  1.28   41    -38.8  -43.6  -25.3
   1.2      2.76   77    -48.8  -31.2  -20.3  1.24   40    -50.1  -29.3  -20.9
   1.4      2.63   74    -50.0  -21.5  -18.1  1.19   38    -49.1  -21.1  -18.8
   1.6      2.46   68    -49.8  -17.4  -17.5  1.12   35    -46.0  -17.6  -18.2
   1.8      2.27   62    -50.2  -16.5  -18.2  1.04   32    -42.9  -16.6  -18.6
   2.0      2.08   57    -42.9  -17.9  -20.3  0.97   29    -39.1  -17.4  -20.1
   2.2      1.92   53    -37.6  -21.8  -24.3  0.90   27    -35.4  -20.4  -23.2
   2.4      1.78   49    -34.2  -32.1  -33.1  0.83   24    -32.5  -27.8  -29.9
   2.6      1.66   46    -31.8  -31.4  -33.5  0.77   23    -30.4  -34.0  -37.0
   2.8      1.58   44    -29.6  -26.0  -24.2  0.73   21    -28.8  -25.9  -24.4
   3.0      1.53   44    -26.9  -26.8  -21.1  0.70   21    -26.7  -25.9  -20.4
   3.2      1.51   44    -24.4  -29.2  -20.4  0.69   21    -24.4  -27.8  -19.4
   3.4      1.49   44    -22.9  -31.9  -20.9  0.68   21    -22.7  -30.3  -19.5
   =======  =====  ====  =====  =====  =====  =====  ====  =====  =====  =====

.. table:: Branches at ff_hot

   =======  =====  ====  =====  =====  =====  =====  ====  =====  =====  =====
   Control  C1     Q1    H2     H3     H3     C2     Q2    H2     H3     H3   
   (V)      (pF)         (dBc)  (dBc)  large  (pF)         (dBc)  (dBc)  large
   =======  =====  ====  =====  =====  =====  =====  ====  =====  =====  =====
   1.0      2.77   66    -35.2  -53.8  -56.3  1.25   34    -34.8  -53.0  -47.2
   1.2      2.74   65    -36.8  -78.5  -31.1  1.24   33    -36.4  -71.8  -29.7
   1.4      2.71   65    -39.0  -45.2  -23.3  1.22   32    -39.0  -41.6  -23.2
   1.6      2.66   63    -43.7  -30.5  -19.5  1.20   32    -43.5  -28.2  -20.0
   1.8      2.55   60    -46.5  -21.5  -17.7  1.15   30    -43.5  -20.9  -18.3
   2.0      2.41   56    -43.5  -17.4  -16.9  1.09   28    -40.3  -17.5  -17.6
   2.2      2.26   52    -40.0  -15.9  -17.0  1.03   26    -37.3  -16.1  -17.6
   2.4      2.11   48    -36.8  -16.0  -17.9  0.97   24    -34.6  -16.1  -18.3
   2.6      1.96   44    -33.8  -17.7  -19.8  0.91   22    -32.2  -17.3  -19.9
   2.8      1.82   41    -31.3  -21.0  -22.8  0.85   20    -30.0  -20.0  -22.5
   3.0      1.70   38    -29.3  -28.7  -28.4  0.79   19    -28.2  -26.2  -27.5
   3.2      1.59   36    -27.8  -35.6  -48.6  0.74   17    -26.8  -41.1  -43.5
   3.4      1.52   34    -26.8  -26.4  -27.4  0.70   16    -26.0  -26.8  -27.7
   =======  =====  ====  =====  =====  =====  =====  ====  =====  =====  =====

At the 50 ohm swing branch 1 spans 1.47 to 2.91 pF (ratio 1.97) and branch 2 spans 0.68 to 1.32 pF (1.95) at tt, with 1.92 and 1.88 at ff_hot. The schematic at the old swing of 1.64 V gave 2.30 and 2.19. Two things take the difference: the extracted bottom plates and wiring on x1 and x2, and a swing nearly twice as large, whose fundamental averages the C-V curve. Q is 37 to 71 for branch 1 and 18 to 38 for branch 2. Q in depletion is set by the kit's body resistance network (rbodymod = 1, 50 ohm per instance), so it rises with the number of instances and is higher on the extracted core, with one instance a finger, than on the schematic.

The 3rd harmonic of the branch current is -35 dBc or better only at the inversion end (below about 1.25 V at tt) and in a narrow null near 2.7 to 2.8 V whose position moves with corner and vdd. The depletion end reaches only -24 to -30 dBc, because the gates sit at vdd, so at 0.95 vdd the channel is only about 0.17 V from zero gate-source bias while each device swings about 1.4 V peak. At the large swing no control holds -35 dBc except the same null.

Load-pull at n1
---------------

The chain (input match, driver, interstage, power stage, filter and bias) is load-pulled at n1 with the branch RF ports grounded, on the extracted core, at 57 points of R from 6 to 90 ohm and X from -55 to +25 ohm, each a 52 ns transient. The tables are model/results/loadpull_C.csv, each naming its command, deck header and circuit hash. They were run on the class-F filter as ``make loadpull LOADPULL_CELLS=build/work/lp/cells_G.spice JOBS=3``, where cells_G.spice is the cells.spice of an rf run at tt on the circuit of commit 61756d9 (the extracted core, the present filter and the driver with its supply decap). The drain figure is the fundamental power into the filter, because the drawn core's devices carry no schematic names.

.. table:: Load-pull of the extracted chain

   ======  ==========  ================  =========  ========
   Corner  Peak (dBm)  Optimum (ohm)     PAE max    CPU
   ======  ==========  ================  =========  ========
   tt      20.47       20 - j25          40.0 %     2.7 min
   ss_hot  17.98       27 - j10          33.8 %     2.6 min
   ff_hot  20.66       27 - j25          37.5 %     2.9 min
   ======  ==========  ================  =========  ========

Within 0.8 dB of the peak the plateau spans 15 to 45 ohm at every corner, and -25 to -10 ohm at tt (to 0 ohm at ss_hot, -40 to 0 ohm at ff_hot). With the first-cut filter the peaks were 19.90, 17.74 and 20.25 dBm at 27 - j25, 35 - j25 and 27 - j10 ohm.

Estimate and the 50 ohm code
----------------------------

The estimate is ``python3 -m model.tuner --loadpull model/results/loadpull_C.csv --branch BRANCH_CSV --vdd V --l0 2.5n``, with and without ``--channel``, where BRANCH_CSV is the branch.csv of the branch bench run by ``make loadpull`` for its header (build/work/model/branch_C). The 50 ohm code is one code for every corner: among the codes whose controls keep both branches at -35 dBc or better at every corner, the one with the smallest largest shortfall against each corner's best code at 50 ohm. On the branch tables only codes 0 and 1 of each branch meet the rule at every corner, and the code stays (1, 0). On the class-F filter the best code at 50 ohm at ss_hot is (23, 31) at 17.35 dBm without the channel term, so the rule costs 0.44 dB there, and (31, 31) at 17.13 dBm with it, against 15.04 dBm at (1, 0).

.. table:: Estimate on the class-F filter, L0 = 2.5 nH, code (1, 0)

   ======  ================  ================  ===============  ===============
   Corner  Distance (dB)     Distance (dB)     50 ohm (dBm)     50 ohm (dBm)
           without channel   with channel      without channel  with channel
   ======  ================  ================  ===============  ===============
   tt      0.90              -0.12             19.40            17.48
   ss_hot  0.86              -0.16             16.91            15.04
   ff_hot  0.72              0.05              19.65            18.09
   ======  ================  ================  ===============  ===============

With the first-cut filter the same estimate gave 0.77, 1.03 and 1.04 dB without the channel term and -0.20, -0.74 and 0.28 dB with it, and 16.26 and 14.38 dBm at 50 ohm at ss_hot. The open raises the 50 ohm figure by 0.46 to 0.65 dB at every corner, and the distance without the channel term falls at ss_hot and ff_hot. A negative distance means that every load of magnitude 0.5 gets more power from its best code than the 50 ohm code delivers. With the channel term the inversion end has a Q of only 4.5 to 5.9 (channel 3.5 to 4.6 ohm and gate 0.56 ohm for branch 1), and the 50 ohm code loses about 1.6 to 1.9 dB in the tuner.

A filter that left the drain capacitive (21.2 - j2.8 ohm at tt) gave 1.08, 1.58 and 1.26 dB without the channel term on its own grids, and the model's distance at tt with the channel term rose to 1.05 dB, over the limit of tuned_load_mismatch. That is why the drain is set slightly inductive (Harmonic filter, Sizing).

.. table:: Best code at each load, without the channel term

   =====  ============  ========  ========  ========
   Angle  Load (ohm)    tt        ss_hot    ff_hot
   =====  ============  ========  ========  ========
   0      150           (31, 31)  (31, 0)   (31, 31)
   45     69 + j65      (31, 8)   (31, 0)   (31, 8)
   90     30 + j40      (27, 0)   (31, 0)   (28, 0)
   135    19 + j18      (13, 0)   (19, 0)   (19, 0)
   180    16.7          (0, 3)    (6, 6)    (5, 1)
   225    19 - j18      (0, 31)   (0, 31)   (0, 31)
   270    30 - j40      (0, 31)   (0, 31)   (0, 31)
   315    69 - j65      (31, 31)  (31, 23)  (31, 31)
   =====  ============  ========  ========  ========

.. table:: Best code at each load, with the channel term

   =====  ============  ========  ========  ========
   Angle  Load (ohm)    tt        ss_hot    ff_hot
   =====  ============  ========  ========  ========
   0      150           (31, 31)  (31, 31)  (31, 31)
   45     69 + j65      (31, 17)  (31, 13)  (31, 15)
   90     30 + j40      (31, 13)  (31, 11)  (31, 13)
   135    19 + j18      (19, 9)   (21, 8)   (21, 6)
   180    16.7          (14, 31)  (17, 31)  (16, 31)
   225    19 - j18      (12, 31)  (15, 31)  (12, 31)
   270    30 - j40      (21, 31)  (24, 31)  (22, 31)
   315    69 - j65      (31, 31)  (31, 31)  (31, 31)
   =====  ============  ========  ========  ========

Without the channel term the end codes serve most loads, and branch 1 at code 0 with branch 2 at code 31 covers 225 and 270 degrees at every corner. The largest shortfall falls at 270 degrees at tt (0.90 dB) and at 135 and 180 degrees at ss_hot and ff_hot. The sweep of the end codes over load angle in 1 degree steps was made on the first-cut filter and was not repeated.

Attempts
--------

Each attempt changed spice/pa_core.spice and the layout script together, was extracted, and ran the branch testbench at tt, ss_hot and ff_hot (runs ``build/work/tuner/branch_aN``). The attempts ran on the first-cut filter and its load-pull grids, and the last row is the present branches on the class-F filter. The distances are the largest over the eight loads at each corner at the joint 50 ohm code of the rule, as tt / ss_hot / ff_hot, and the 50 ohm figure is that of ss_hot.

.. table:: Attempts

   =================  ====  ===========  =======  ==================  =====================  =====================
   Branches           L0    Ratio 1 / 2  Code     Without channel     With channel           50 ohm at ss_hot
                      (nH)  (tt)                  (dB)                (dB)                   (dBm, without / with)
   =================  ====  ===========  =======  ==================  =====================  =====================
   present, l = 2 um  2.0   1.97 / 1.95  (1, 0)   0.83 / 1.11 / 1.17  -0.59 / -0.27 / 0.08   15.93 / 14.43
   present, l = 2 um  2.5   1.97 / 1.95  (1, 0)   0.77 / 1.03 / 1.04  -0.20 / -0.74 / 0.28   16.26 / 14.38
   1: l = 1 um        2.0   1.76 / 1.75  (24, 1)  1.71 / 2.62 / 1.99  1.41 / 2.34 / 1.80     16.64 / 16.30
   2: l = 4 um        2.0   2.12 / 2.09  (1, 0)   0.74 / 0.92 / 1.03  -2.33 / -2.64 / -1.50  16.04 / 12.34
   2: l = 4 um        2.5   2.12 / 2.09  (1, 0)   0.74 / 0.72 / 1.14  -2.21 / -2.89 / -1.38  16.33 / 11.94
   3: 5 um fingers    2.0   1.86 / 1.84  (1, 0)   0.89 / 1.44 / 1.30  -0.53 / 0.02 / 0.16    15.78 / 14.33
   3: 5 um fingers    2.5   1.86 / 1.84  (1, 0)   0.76 / 1.23 / 0.95  -0.46 / -0.59 / 0.05   16.16 / 14.26
   present, class F   2.5   1.97 / 1.95  (1, 0)   0.90 / 0.86 / 0.72  -0.12 / -0.16 / 0.05   16.91 / 15.04
   =================  ====  ===========  =======  ==================  =====================  =====================

Attempt 1 kept the gate area at l = 1 um (twice the fingers), which cuts the channel resistance by four but lowers the ratio to about 1.75. Its null falls on one code at every corner, so the rule allows (24, 1), and the distance rises to 2.62 dB at ss_hot. Attempt 2 kept the gate area at l = 4 um (half the fingers). It gains ratio and the best distance without the channel term, but the channel Q at the inversion end falls to about 1.5, so the 50 ohm code loses 4.6 dB. Attempt 3 used 5 um fingers at twice the count. Q in depletion rises to 44 (branch 1) and 21 (branch 2), but the larger share of overlap and fringe capacitance lowers the ratio to 1.86 and the distance rises. Larger MIMs (4/3 and 3/2 of the present ones, and twice) were checked on the tables of the present branches and lower the ratio, because the bottom plate on x1 grows with them. No attempt keeps every corner under 1 dB without the channel term together with a 50 ohm figure near the best, so the present branches are kept with L0 = 2.5 nH.

Transistor check
----------------

The rf testbench ran at code (1, 0) and L0 = 2.5 nH on the extracted core and the class-F filter, at 2.4, 2.44 and 2.4835 GHz, in the CI run of commit fe0df5c. The kit's model has no channel resistance, so these figures stand beside the estimate without the channel term.

.. table:: rf testbench at the 50 ohm code, CI run of commit fe0df5c

   =======  ===============  ========  ===============  ===============
   Corner   Pout (dBm)       PAE (%)   H2 (dBc)         H3 (dBc)
   =======  ===============  ========  ===============  ===============
   tt       19.55 to 19.77   31.0      -41.5 to -39.6   -53.2 to -53.1
   ss_cold  19.06 to 19.28   33.5      -55.0 to -49.8   -37.9 to -36.5
   ss_hot   17.08 to 17.18   24.6      -46.4 to -45.4   -60.5 to -58.7
   ff_hot   19.71 to 19.98   27.3      -38.5 to -36.4   -57.9 to -55.3
   =======  ===============  ========  ===============  ===============

Both harmonics stay below -30 dBc at every corner. Output power at ss_hot keeps 1.08 dB over 16 dBm and 0.58 dB over the 16.5 dBm budget, and the estimate with the channel term puts it at about 15.0 dBm. The centre node of branch 2 stays at 0.06 V or higher at every corner with 3.4 V on rfout (row centre_node_low). The 50 ohm swing on rfout reaches about 3.0 V at tt, so a detuned load carries more than the 3.4 V of that check.

The model at every corner
-------------------------

The sign-off judges the tuner on the model (model/), which rebuilds every table above from block simulations at the run's corner: seven load-pull points of the chain with a fitted drain model in place of the grid, the branches over 15 controls and 4 RF amplitudes with their amplitudes solved at each load, the DAC outputs at all 32 codes, and the channel term. The row tuned_load takes the distance of the best power from the 50 ohm figure on either side.

.. table:: The model in the CI run of commit fe0df5c, code (1, 0)

   =======  =============  =================  ===================  =====================
   Corner   Distance (dB)  Worst angle (deg)  50 ohm figure (dBm)  Without channel (dBm)
   =======  =============  =================  ===================  =====================
   tt       0.91           0                  18.31                19.99
   ss_cold  1.39           0                  17.31                19.42
   ss_hot   1.06           315                15.67                17.36
   ff_hot   0.66           180                18.86                20.19
   =======  =============  =================  ===================  =====================

The last column is the model of the agree bench, which leaves the channel term out, and it lies within 0.21 to 0.33 dB of the whole macro on transistors (row agreement). With the first-cut filter the distances were 0.82, 1.83, 1.07 and 0.90 dB (CI run of commit 3a646fd). The channel term costs the 50 ohm code about 1.7 dB, because code (1, 0) holds both branches in inversion, where the channel resistance is largest, while the detuned loads pick depletion-side codes.

The choice of the 50 ohm code decides the figure. ``python3 -m model.codes`` reads the same run's tables of every code at every load (model_surface.csv of each model run) and gives the distance of every possible 50 ohm code. On the class-F filter the best code at 50 ohm ((23, 30) at tt, 1.65 dB above (1, 0)) leaves the detuned loads up to 2.16 dB short at tt, but the single code (2, 15) brings every corner within 0.84 dB (0.84, 0.84, 0.79 and 0.81 dB at tt, ss_cold, ss_hot and ff_hot), where the first-cut filter left 1.07 dB at best. That code lies outside the harmonic rule of this cut, whose choice among the codes also depends on the output harmonics on transistors, so the code stays (1, 0) and the row stands in signoff/pending.

Limits of this cut
------------------

The harmonic rule and the 50 ohm output power cannot both be met by these branches. The rule allows only the inversion end, where the branches carry their largest capacitance and, with the channel term, a Q near 5. The depletion end would need the channel well below threshold over the whole RF swing, which the gate bias at vdd does not give at 0.95 vdd. On the class-F filter the estimate's 50 ohm figure at ss_hot is 16.91 dBm without the channel term and 15.04 dBm with it, and the model's is 17.36 and 15.67 dBm, against 16 dBm.

The load-pull grid does not cover every impedance that the codes present. On the class-F filter's grid at ss_hot up to 124 of the 1024 codes fall outside it at the 69 + j65 ohm load, which the estimate counts as unavailable.
