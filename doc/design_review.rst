Design review
=============

The table carries the findings against the driver plan, the cases found in a second reading of it, the cases found when the first core was run again on its extracted netlist, those found while the sizing tool was built (rows 19 and 20), findings 18 to 22 of the review of the repaired core (rows 20 to 24), and findings 9, 10, 14 to 17, 23 and 28 of the linearity reviews (rows 25 to 32), which the linearity bench answers. Rows 13 to 17 answer findings 11, 12 and 13 of the review of the linearity changes (Design review of the driver plan, section Review of the linearity changes). Each row names the failing case, its severity, the fix in the design and the test or run that covers it. A row whose covering run needs a part that is not built yet names that part, and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - A reference-node capacitor large enough to hold the node at the 10 MHz two-tone beat (166 pF to 660 pF) filters the linearizer, so OP1dB rises while OIP3 does not.
     - high
     - c_ref shorts 1.9 GHz only. It is 60 x 60 um, about 5 pF, which a hand estimate from the q_ref pair's 1/gm of about 100 ohm puts at a pole near 300 MHz, ten times the 30 MHz bound.
     - Waits for the linearizer: the AC run of the envelope path and the two-tone runs at 10 MHz and 1 MHz spacing.
   * - 2
     - The current budget had no workable nominal once the driven rise and the linearizer's lift were counted.
     - high
     - Q1 is biased at 5 mA to 5.5 mA at tt from the two budget inequalities.
     - dc bench at every CI corner (supply_current, supply_current_mismatch), and the linearity bench at every CI corner (supply_current_driven), whose driven rise and misses are in doc/linearity.md and signoff/pending.
   * - 3
     - A diode-connected pMOS stacked on a diode-connected HBT needs 1.31 V or more at slow_cold and starves.
     - high
     - Every bias branch holds one junction. The delta-Vbe cell's pMOS diode sits above q_ptat, whose collector is free, and m_source feeds the diode-connected q_diode.
     - Operating points of every bias branch at slow_cold and slow_cold_high, recorded in the datasheet.
   * - 4
     - A dc bench that reads only the VCC pin's source misses Q1's current, which enters at RFOUT through the choke.
     - medium
     - One {vdd} source feeds the VCC pin and the board's choke in every bench.
     - dc bench, with icc compared once by hand against Q1's collector current plus the bias current in the datasheet.
   * - 5
     - Low-band stability was left to lossless board parts, which cannot change K.
     - medium
     - K is closed on chip by the feedback branch and r_series. The board's L and C stay ideal and lossless. The determinant is read with the board and at the chip pins.
     - sparam and sparam_chip benches at every CI corner (stability_k, stability_delta, stability_delta_chip), and the unit tests test_k_unchanged_by_lossless_embedding of gigdrive.measure and test_k_unchanged_by_lossless_embedding_while_the_determinant_changes of gigdrive.stability, in which a series L, a shunt C and a lossless line leave K unchanged and move the determinant.
   * - 6
     - The load line breaks the 1.6 V collector limit at the high supply.
     - medium
     - The load line takes the smaller of VCC_min minus Vknee and 1.6 V minus VCC_max.
     - tests/test_loadline.py, with the swing on each side of the bound and each bound just passed. The sizing table of python -m gigdrive size gives the 0.34 V collector bound and a 57.8 ohm optimum load, against about 142 ohm that the conjugate match puts at the collector, and doc/predictions.md gives the hand peak collector voltage at every corner. The linearity bench prints the simulated peak at OP1dB (vce_peak, a stretch row) and the least mean base current over the compression window at every CI corner, in doc/linearity.md.
   * - 7
     - The leakage budget held only for short switches, since a longer sg13_lv_nmos leaks more when off.
     - medium
     - Every sg13_lv_nmos that is off with EN low is 0.13 um long, 3.7 um wide in total. The reference is turned off at its pMOS gates, and its PTAT transistors' base is held at VSS so that the gate switch passes no current.
     - dc bench at fast_hot (leakage), with the share of each branch in the datasheet.
   * - 8
     - The linearity bench could not meet its time budget on a driver-size netlist.
     - high
     - The plan asks for every time constant of the bias network and the board below 10 ns, and the board's choke loop is slower. A transient at tt on the schematic of commit a2cc685, with a 1.9 GHz tone of -25 dBm switched on at 10 ns and an ngspice deck outside the project, raised the mean supply current from 6.06 mA to 6.68 mA. Taken over ten carrier periods, it came within 10 % of that step 27 ns after the tone started and within 1 % after 55 ns, and it overshot by 13 % of the step at 25 ns. REF and Q1's base moved by at most 1 mV and the reference's PG node by about 0.01 mV. The slow part is the choke current. With l_choke at 30 nH the same figures were 7 ns and 38 ns, and at 300 nH they were 58 ns and 106 ns. The choke and the DC block are chosen in the linearity study.
     - The transient above for the time constants, and the settling study and the timed runs of the linearity bench in doc/linearity.md (section Bench) and doc/driver.md (section Linearity). The board's choke is 30 nH, with which the mean supply current settles within 4 ns of a 1 dB step.
   * - 9
     - No corner ran fast process cold, slow process hot, or the MOS skews sf and fs, where gm and gain reach their extremes.
     - medium
     - Crossings fast_cold, slow_hot and the MOS skews at both temperature extremes were added to the crossings configuration.
     - signoff run of the crossings configuration, which runs sparam, sparam_return, sparam_chip, dc and startup at every crossing on the extracted netlist, tabulated in the datasheet.
   * - 10
     - No bench restarted the self-biased reference with EN while VCC stayed on, so a start-up that only kicks on a supply ramp would pass.
     - high
     - The start-up senses the reference's own current, so it acts whenever the cell is off and EN is high, and EN low clears it.
     - startup bench at every corner, from discharged nodes (startup_slow_ramp, startup_fast_ramp, restart_enable).
   * - 11
     - Gain and output power could be signed off with different off-chip matches.
     - medium
     - One board file holds the choke, the DC block and the match. gigdrive.match writes it from design/specification.toml and the schematic, and sign-off rebuilds it and compares it with the committed file. Every bench that drives the block through the board includes it unchanged, and the datasheet prints its values. sparam_chip and sparam_wide read the chip at its pins with a feed and a block outside their bands, and do not include it.
     - sparam, sparam_return, dc and startup include the board file, and the rebuilt check of signoff run signoff/driver.toml compares it. The linearity bench will include the same file.
   * - 12
     - Gain and stability were read with no inductance in the VSS return, which is shared by both ports.
     - medium
     - The greatest VSS return inductance is 0.1 nH, covering the emitter bar and the chip's connection. The board's match is computed at half of it.
     - sparam_return bench at every corner (gain_return, gain_mismatch_return, stability_k_return, stability_delta_return). The linearity bench will carry it too.
   * - 13
     - Gain under mismatch at slow_hot. On the first core's extracted netlist, 100 samples of sparam_return at slow_hot put 10 below 15 dB (least 14.54 dB against 15.64 dB nominal), and the fixed 30 samples put 2 below. Q1's current sets the gain (0.875 dB per mA there), and the mirror ratio's sigma was 10 % times the square root of 1/2 + 1/8, 7.9 %, since the kit gives every npn13G2 instance a 10 % sigma of area whatever its Nx. Finding 12.
     - high
     - Q1 is twenty instances of Nx=2 and q_ref three instances of Nx=1, a mirror sigma of 6.2 % at the same emitter area and about 0.4 mA of reference current. r_feedback went from 7 um to 7.5 um and the board was matched again. On the schematic, sparam_return at slow_hot rose from 15.96 dB to 16.49 dB with a least sample of 15.94 dB of 30. On the rc-extracted netlist of commit 19047d0 it is 16.37 dB, and 100 samples gave a least of 15.88 dB, a mean of 16.35 dB and a sigma of 0.23 dB, none below 15 dB. The plan's example of sixteen Q1 instances of Nx=5 and six reference instances cut the gain sigma further but doubled Q1's emitter area at the same current, and MAG at tt fell from 18.2 dB to 16.4 dB, so it was not taken. slow_hot is a CI corner.
     - gain_mismatch_slow_hot (locked) and gain_mismatch_return_slow_hot at slow_hot on the extracted netlist, and a 100-sample draw at slow_hot recorded in the datasheet as a score.
   * - 14
     - Sign-off extracted capacitance only. Q1's base bus, 1.1 um of Metal1 over 138 um fed from one end, put 2.4 ohm to 12.9 ohm ahead of the Q1 instances and cost 0.25 dB of gain that the extraction did not show.
     - medium
     - Sign-off extracts resistance too (parasitics = "rc"). Q1 is split into two halves of ten with r_series in the gap between them, and the bases sit on one Metal1 bar fed from its middle. A resistor ladder added by hand to the extracted netlist puts 0.7 ohm to 8.6 ohm ahead of the instances and 0.08 dB of gain on the bar, against 0.40 dB for the one-end bus. An equal feed through a TopMetal1 trunk cost 0.39 dB more gain in added base-emitter capacitance and was not taken. Magic ties the npn13G2 terminals straight to their nets, so the bar's own resistance is left out of the signed-off figures.
     - Every row of signoff run on the rc-extracted netlist at the CI corners.
   * - 15
     - The EN inverter crowbarred. At fast_hot the VCC current passed 1 uA from EN = 0.32 V, and 0.3 VCC is 0.378 V there. xm_reference_off took the pin itself as its gate, so Q1's current at fast_hot was 18 % low with EN at 0.65 VCC. Finding 13.
     - medium
     - EN drives a long pMOS pull-up over eight minimal 0.13 um nMOS in series, then an inverter pair restores ENI and ENB, which drive every switch. A study of the stage alone gave 0.115 uA at 0.3 VCC at fast_hot, and the input stage has its own 0.2 uA line in the leakage budget.
     - dc bench at every corner: enable_low_level (VCC current with EN at 0.3 VCC), enable_low_level_internal (ENI read as low) and enable_high_level (Q1's current with EN at 0.7 VCC within 2 % of its value at VCC).
   * - 16
     - K below the band. The least K sat at the 0.1 GHz edge at every corner, and at the chip pins K fell to 0.57 to 0.77 at 10 MHz on the first core. On the new core, K at 1 MHz is about 0 and K crosses 1 between 24 MHz and 38 MHz, because c_in leaves the input port nearly lossless there. A series RC from the base to VSS cannot help, since its conductance only rises with frequency. Finding 11.
     - medium
     - Three attempts on the schematic at the four CI corners. Four times c_feedback moved the K = 1 crossing to 12 MHz to 20 MHz, and reaching 1 MHz would need about 64 plates. A bypassed resistor in the base feed (1 kohm with 3 pF, and 300 ohm with 8.4 pF, r_ref_base scaled to hold Q1's current) lowered mu to 0.36 to 0.58 and broke the 10 ns settling bound. r_input_shunt, about 10 kohm of rppd from RFIN to VSS, raised the least K from 1 MHz to 50 GHz to 1.026 to 1.055 and the least mu to 1.022 to 1.038 for 0.04 dB of gain, and was taken.
     - Stretch rows stability_k_wide and stability_mu_wide on the sparam_wide bench at every CI corner, and the unit tests of mu and the band in gigdrive.measure.
   * - 17
     - The start-up rows divide by the same deck's operating-point current, so a deck that settled in the state with no current would read 1.
     - medium
     - Each end current is also held against a floor of 4.2 mA, 90 % of the dc bench's least supply current on the extracted netlist.
     - startup bench at every corner: startup_slow_current, startup_fast_current and restart_current.
   * - 18
     - The start-up ratios divide by an operating point that ngspice solves only to its default reltol of 1e-3. With the kit's tap cells in the layout, the extracted netlist at slow_hot stopped at 5.248 mA in the startup deck against 5.228 mA in the dc deck and at the end of every transient, so the three ratio rows read 0.9961 (signoff run signoff/driver.toml at commit a501651).
     - low
     - The startup deck solves its operating point to reltol 1e-4, which gave 5.2275 mA and ratios of 1.000 at slow_hot and tt.
     - startup bench at every corner (startup_slow_ramp, startup_fast_ramp, restart_enable).
   * - 19
     - K is read over a sweep by picking its least value, and on a stable design stability_k cannot tell the least from the greatest, since both exceed 1.
     - medium
     - gigdrive.stability holds the one set of sweep picks, which the sparam post script imports. A bare npn13G2 (Nx=4 at 3.6 mA, base through an ideal tee, collector on 300 ohm) is conditionally stable inside the band, K falling from 2.9 at 0.1 GHz to 0.10 at 5.6 GHz, and its S-parameters are written by the project's own deck into tests/cases/stability.
     - The [[fault]] k_sweep_swap of signoff/driver.toml swaps least and greatest in the picks, and test_bare_npn13g2_is_conditionally_stable_inside_the_band fails on it (faults check of signoff run signoff/driver.toml).
   * - 20
     - On the schematic at fast_hot_low, a bench whose emitters return through an inductor finds no operating point. sparam_return and benches/match.sp stop after gmin stepping, source stepping and the transient operating point fail, and 5 of 30 mismatch samples of sparam_return fail as well. The log shows the HBT self-heating node reaching NaN. A start from the zero-current state lands on the working state, so the reference has no second state and the miss is Newton's start. Found by python -m gigdrive.sim. Finding 19.
     - medium
     - Every bench whose operating point is its starting point (sparam, sparam_return, sparam_chip, sparam_wide, dc, match.sp and the enable bench) sets a .nodeset of 0.74 V on BASE, QB, REF and QREF, VCC less 0.6 V on the reference's PG node, 0.7 V on VBE and 0.07 V on EMB. The startup bench's ramps still start from discharged nodes, because a nodeset there would hide a start-up fault. The start stays sensitive, and the miss stands in signoff/pending. VBIC starts every HBT at its critical voltage whatever the nodeset, and ngspice puts a NaN on a self-heating node back to zero only once in a run, so a second NaN stops every later method. With a nodeset on BASE, QB and REF alone, 2 of 31 runs still failed at fast_hot_low. Values from 0.72 V to 0.78 V on Q1's base and the reference each left one to three of the 62 runs of sparam_return and match.sp at fast_hot_low failing, each at other samples, so the value of the plan was kept.
     - sparam_return on the schematic at the twelve corners of the crossings configuration, nominal and 30 samples each (signoff sim signoff/driver_crossings.toml sparam_return sparam --schematic --samples 30 with every corner, commit 6957ed3): 370 of 372 runs converge. fast_hot_low sample 5 and slow_hot sample 9 find no operating point and are listed misses. match.sp on the schematic at fast_hot_low, nominal and 30 samples, run through a scratch configuration outside the project with l_return_match at 0.05 nH: all 31 converge. Every signed-off run on the extracted netlist converges.
   * - 21
     - In-band K falls below 1 under mismatch at a corner no configuration ran. With MOS ff, HBT bcs, RES wcs, CAP bcs, 1.26 V and -40 °C the extracted netlist gave K = 1.0048 at 1.78 GHz, and 4 of 30 samples fell below 1 (least 0.9966). Only r_feedback and r_series load the stage near 2 GHz, and cold fast HBTs raise gm while slow rppd weakens the feedback. Finding 18.
     - high
     - That corner is the crossing hbt_fast_res_slow_cold. r_series went from 0.5 um to 0.6 um, the cheaper of the two candidates in gain, and the board was matched again. K is at least 1.033 at every crossing on the extracted netlist before mismatch, and the least of 30 samples at hbt_fast_res_slow_cold is 1.025. Gain at slow_hot fell by 0.48 dB on the board and by 0.37 dB with the VSS return.
     - stability_k_mismatch at slow_cold in CI and stability_k_mismatch_crossing in the crossings run (signoff run signoff/driver_crossings.toml), both locked. The gain cost is in the datasheet, section Stability margin.
   * - 22
     - The gain rows hold only with a ground that a plain package does not give. Gain at slow_hot on the extracted netlist was 16.35 dB with 0.1 nH in the VSS return, 14.32 dB with 0.3 nH and 12.66 dB with 0.5 nH. Finding 20.
     - medium
     - The datasheet states the VSS return as a package requirement of at most 0.1 nH, with the number of parallel down-bonds that reach it worked by hand.
     - signoff sim signoff/driver.toml sparam_return --at l_return_max=0,0.1n,0.2n,0.3n,0.5n at tt and slow_hot, tabulated in the datasheet, section Package ground.
   * - 23
     - Q1's current spreads more under mismatch than the mirror alone. 100 samples of the dc bench at fast_hot gave a sigma of 8.1 % against the mirror's 6.2 %, because the delta-Vbe pair adds about 3.4 %. Finding 21.
     - medium
     - The datasheet states the whole spread, with the mirror's and the delta-Vbe pair's shares, each beside its hand figure. The linearity study states OP1dB at the least Q1 current of a 30-sample draw at slow_cold as well as at the nominal. That waits for the linearity bench, whose rows stand in signoff/pending.
     - A 100-sample draw of the dc bench at fast_hot and slow_cold, in the datasheet, section Mismatch of Q1's current.
   * - 24
     - The signed-off figures leave out the wires to every npn13G2 terminal. signoff's pex note says that Magic extracts no resistance in them, so Q1's base bar and emitter fingers are missing. Finding 22.
     - low
     - A 'tool:' row in signoff/pending keeps the item open. The wires bench stands in. It rewrites Q1's instances of the schematic onto their own base-bar nodes and emitter-finger resistors, from the geometry that the layout script writes beside the GDS and the kit's sheet and via resistances, and runs sparam_return on that netlist beside the plain schematic.
     - The wires bench at slow_hot and fast_hot (signoff sim signoff/driver.toml wires --schematic), in the datasheet, section Wire resistance at the npn13G2 terminals, and tests/test_wires.py.
   * - 25
     - The spacing rule could pass and fail the same core, and intercepts taken 11 dB below OP1dB with no slope check were not small-signal figures. Finding 9.
     - high
     - The row's OIP3 is read at 1 MHz spacing (1.899 GHz and 1.900 GHz, a 1 us window) with a tone power at least 20 dB below the corner's own OP1dB, and at 1.2 V and 27 °C a second pair 5 dB higher checks the IM3 slope against 3 within 0.3. A failed check, a tone too close to OP1dB or a window that is not whole periods fails the run. The 10 MHz pair is printed and gates nothing.
     - The linearity bench at every CI corner (oip3_minus_op1db) and tests/test_linearity.py, with slopes of 2.69, 2.71, 3.29 and 3.31 on each side, tones 19.9 dB and 20.1 dB below OP1dB, and windows one sample short.
   * - 26
     - The behavioural linearizer's conclusion would have driven its strength to zero, since a lift that follows the envelope cancels the memoryless IM3 at 1 MHz as well. Finding 10.
     - high
     - The linearizer study steps the strength and the envelope phase at both spacings. The linearity bench prints both spacings' intercepts for it.
     - Waits for the linearizer, its study and its removal fault, which stand in signoff/pending.
   * - 27
     - No single load keeps the collector within 1.6 V up to OP1dB at every corner and meets op1db. Finding 14.
     - high
     - The load-line match holds 57.8 ohm at the collector, sized for the 1.6 V limit at 1.26 V. vce_peak is a stretch row and is printed. The base feed must keep the mean base current from reversing at fast_hot.
     - The linearity bench at every CI corner prints vce_peak and the least mean base current over the window. At commit bf5c455 the peak was 2.37 V to 2.60 V at tt, slow_cold and slow_hot, and fast_hot gave no figure.
   * - 28
     - A 5 dB compression window passed the core that motivated it, and a late or absent crossing left the window unsimulated. Finding 15.
     - high
     - OP1dB is the first downward crossing of 1 dB below small signal. The single tone covers 8 dB of input past it in steps of at most 1 dB, and a run with no crossing or a window not covered fails.
     - tests/test_linearity.py: a curve that dips and returns, one that stays down, one with no crossing, a window cut short, steps of 1.0 dB and 1.1 dB across the crossing and inside the window, and a curve stepped down against the same curve stepped up.
   * - 29
     - The base feed decides the return past OP1dB, and the feed was bounded only at OP1dB. Finding 16.
     - high
     - The least mean base current over the whole window is printed at every corner. A split feed that softened the base was studied and not taken, because the base's capacitance made it a 40 ns time constant (doc/linearity.md, section The base feed).
     - The linearity bench at every CI corner (base_min_ua). At commit bf5c455 the least mean base current was -11.2 uA at tt and -8.4 uA at slow_cold, and fast_hot gave no figure, which stands in signoff/pending.
   * - 30
     - A row that only asks for -1 dB is one-sided: a dip that stops at -0.96 dB, or one that returns to -1.02 dB, passes with no margin. Finding 17.
     - medium
     - compression_monotonic: once the gain has fallen 0.5 dB below small signal it may rise by at most 0.1 dB, up to 8 dB of input past OP1dB.
     - compression_monotonic at every CI corner and at the crossings, and tests/test_linearity.py with rises of 0.09 dB and 0.11 dB.
   * - 31
     - The gain re-expanded at every corner and OP1dB jumped to the hard compression, because the conjugate match put about 140 ohm at the collector from the board alone. Finding 23.
     - high
     - gigdrive.match writes a load-line match. The collector sees 57.8 ohm with the chip's own output admittance counted, and the input is matched under that load. The gain given up is 0.56 dB at tt against the conjugate match.
     - compression_monotonic at every CI corner, and tests/test_match.py for the load-line board against a second method. At commit bf5c455 the gain never rose after the 0.5 dB point at tt, slow_cold and slow_hot.
   * - 32
     - The load-line match alone left OP1dB short at the slow corners, and Q1's current spread over the corners and the climbing mean current decide the linearity rows. Finding 28.
     - high
     - The study of doc/linearity.md maps the load, the base feed, Q1's current, the choke, the second-harmonic termination and the feedback. With the stiff mirror feed OP1dB has a wide margin at tt, slow_cold and slow_hot, OIP3 minus OP1dB misses there, and the supply current at OP1dB reaches 15.7 mA at a crossing, which the linearizer is to mend. fast_hot and three fast crossings give no linearity figure. Q1's current spread stays a budget row in signoff/pending.
     - The linearity bench at every CI corner (op1db, oip3_minus_op1db, supply_current_driven), with the misses in signoff/pending.
