# Linearity of the driver

The driver's compression and third-order products are set by three things: the load that the board presents at Q1's collector, how stiffly Q1's base is fed at DC and at the envelope frequencies, and Q1's current at each corner. The design that came out of this study puts a load-line match of 58 ohm at the collector and takes a 30 nH choke on the board, and keeps the stiff base feed of the mirror. With it the compression is monotonic at every CI corner and OP1dB has a wide margin, but OIP3 minus OP1dB stays far below 9 dB, and fast_hot gives no figure on the extracted netlist, where the schematic draws 16.8 mA at OP1dB. The core has no linearizer yet, and those rows stand in signoff/pending with their figures.

## Design

| Part | Before the study | After |
|---|---|---|
| Board output network | simultaneous conjugate match, 78 ohm at the collector | load-line match, 58 ohm at the collector |
| Board choke | 100 nH | 30 nH |
| Base feed | REF, r_ballast (138 ohm), BASE, with c_ref at REF | unchanged |

The resistance at the collector counts the chip's own output admittance with RFIN shorted, which holds the feedback branch and Q1's output conductance, beside the board. The load line of the sizing tool gives 57.8 ohm for the 0.34 V that the 1.6 V collector limit leaves at 1.26 V and 0 dBm, and gigdrive.match takes it when design/specification.toml names no other load.

The design's figures on the rc-extracted netlist, from `signoff run signoff/driver.toml` at commit bf5c455:

| Figure | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| Small-signal gain | 17.64 dB | 17.39 dB | no figure | 16.06 dB |
| OP1dB | +9.69 dBm | +9.19 dBm | no figure | +8.57 dBm |
| OIP3 at 1 MHz | 18.06 dBm | 15.20 dBm | no figure | 15.48 dBm |
| OIP3 minus OP1dB | 8.36 dB | 6.00 dB | no figure | 6.91 dB |
| VCC current at OP1dB | 14.84 mA | 13.72 mA | no figure | 12.67 mA |
| AM-PM at OP1dB | 1.39 degrees | 2.64 degrees | no figure | 1.50 degrees |
| Collector peak at OP1dB | 2.60 V | 2.46 V | no figure | 2.37 V |
| Rise after the 0.5 dB point | 0 | 0 | no figure | 0 |
| Least mean base current | -11.2 uA | -8.4 uA | no figure | +2.5 uA |

At fast_hot the transient stops at the +2 dBm step, where ngspice finds no time step for a Q1 instance, and the compression window there reaches past +1.5 dBm, so the run gives no figure. The same happens at fast_hot_low, fast_cold and hbt_fast_res_slow_cold in the crossings run. On the schematic fast_hot gave OP1dB +10.1 dBm, OIP3 minus OP1dB 9.34 dB and 16.8 mA at OP1dB. At the least supply current of 30 mismatch samples at slow_cold (sample 5, 4.20 mA against 4.70 mA), a run made from the sign-off deck with that sample's libraries and seed gave OP1dB +9.39 dBm, OIP3 minus OP1dB 5.46 dB and 13.93 mA.

## Bench

benches/linearity.sp drives the chip on the evaluation board from a 50 ohm source and runs one transient with a fixed 20 ps step. The 1 MHz pair at -37 dBm per tone and the 10 MHz pair at the same power run first, from the operating point. The single tone then steps down from +2 dBm to -44 dBm, 1 dB apart from +2 dBm to -14 dBm. Every segment starts with a 1 ns ramp, the first single-tone step with a 20 ns one, and settles for 45 ns before its window. A single-tone window is 19 carrier periods (10 ns), a 1 MHz window 1 us and a 10 MHz window 200 ns. At 1.2 V and 27 °C a second 1 MHz pair at -32 dBm follows, for the IM3 slope. The post script, `python -m gigdrive.measure linearity`, prints these figures:

| Figure | Meaning |
|---|---|
| op1db_dbm | output power at the first downward crossing of 1 dB below small signal, interpolated between the steps around it |
| crossing_N_up_dbm, crossing_N_down_dbm | every later crossing of the same level, as output power |
| oip3_dbm | the lesser of the two 1 MHz intercepts, from the output tone and the IM3 product on the same side |
| oip3_minus_op1db_db | oip3_dbm minus op1db_dbm |
| oip3_wide_dbm | the same at 10 MHz spacing, printed only |
| icc_max_ma | greatest mean VCC current over the steps up to OP1dB, the interpolated value at OP1dB included |
| am_pm_deg | greatest phase change of the gain from small signal up to OP1dB |
| vce_peak_v | peak collector voltage at OP1dB, from the window's first eight harmonics |
| gain_rise_db | greatest rise of the gain once it has fallen 0.5 dB below small signal, up to 8 dB of input past the crossing |
| base_min_ua | least mean current of Q1's base over the same window, read across r_ballast and r_series with the kit's resistance at the corner |
| im3_slope_lower, im3_slope_upper | IM3 slope between the two 1 MHz pairs, at 1.2 V and 27 °C |

A run fails, and gives no figure, when the IM3 slope lies more than 0.3 from 3, when a tone leaves less than 20 dB below the corner's own OP1dB, when the gain never falls 1 dB, when the sweep ends short of 8 dB past the crossing, when the steps around the crossing or inside that window are more than 1 dB apart, when the small-signal step lies less than 20 dB below the crossing, and when a segment does not hold its settling and its window in whole carrier periods and whole samples. The output is corrected for the few hundredths of a dB that linearize takes off a 1.9 GHz tone, by the same loss read on the source EMF, and a loss above 0.2 dB fails the run.

The 45 ns of settling is nine thermal time constants of a Q1 instance (about 5 ns on the kit's card) and many of the 30 nH choke's loop. With the 100 nH choke the mean supply current took 21 ns to 29 ns to come within 0.5 % after a 1 dB step, against 4 ns with 30 nH. A weak slower mode remains, most likely the feedback branch's r_feedback and c_feedback (about 15 ns at tt and 18 ns at slow_cold): after a 1 dB step near compression the gain stood 0.009 dB above its final value at 25 ns and 0.004 dB at 42 ns (slow_cold, schematic, 30 nH). The settling is therefore taken from the measured tail and not from five times that constant, which would not fit the bench's time budget.

The fixed step and the tone power were chosen on the extracted netlist of the core before the study, at tt. Against 10 ps, a 20 ps step moved the 1 MHz intercept at -42 dBm by 0.09 dB, the compression curve by at most 0.06 dB and the mean supply current by 0.4 %, and a 25 ps step moved the intercept by 0.21 dB. At -47 dBm per tone the IM3 product lay near -108 dBm, where the 20 ps run's numerical floor moved the intercept by 2.2 dB against 10 ps, so the pairs were moved to -42 dBm. On the design's load-line board the products at -47 dBm fell near -120 dBm and the slope between -42 dBm and -37 dBm missed 3 by more than 0.3 at tt, so the pairs run at -37 dBm and -32 dBm, where the products lie near -94 dBm and the slope at tt was 3.12.

On the design's extracted netlist at tt, with the committed bench, 5 ps and 10 ps runs were compared with the 20 ps run of the sign-off. Against 5 ps the 20 ps step moved OP1dB by 0.17 dB, OIP3 by 0.05 dB, OIP3 minus OP1dB by 0.22 dB and the supply current at OP1dB by 1.7 %, while 10 ps moved OIP3 by 0.37 dB. The 2 ps run was not made, so the step's agreement with 2 ps within 0.2 dB is not shown and stands in signoff/pending. On the schematic, with pairs at -47 dBm, the intercept moved by up to 1.35 dB between 20 ps, 10 ps and 5 ps, and a reltol of 1e-5 made OP1dB and the supply current agree between 20 ps and 10 ps to 0.001 dB at 3.6 times the run time.

## What sets the compression

### The load

With the conjugate board the collector sees about 78 ohm, and 140 ohm from the board alone. At tt the gain fell to -1.16 dB at -14 dBm, came back to -0.93 dB at -11 dBm and compressed for good from there, because Q1's mean base current turned negative once the collector passed about 2.4 V. The first crossing gave OP1dB +1.85 dBm, OIP3 10.4 dBm, OIP3 minus OP1dB 8.6 dB and a rise of 0.24 dB after the 0.5 dB point. At slow_cold the figures were +0.31 dBm, 8.4 dBm and 8.1 dB, with a rise of 0.14 dB. The load-line board at 58 ohm ends the return at every corner, but with the stiff base of the first feed the gain is held flat by a mean collector current that climbs with drive. At slow_cold Q1's supply current rose from 4.8 mA to 13.8 mA at OP1dB, OP1dB moved to +8.6 dBm, OIP3 to 14.0 dBm, and OIP3 minus OP1dB fell to 5.4 dB.

With the split feed of the next section (r_feed 0.5 x 3.2 um, r_feedback 7.5 um, 30 nH choke), the load was moved on the same chip and the board matched again for each load. At 45 ohm the fast_hot run stopped at the +1 dBm step, where ngspice found no time step for Q1 (gear integration did not help), so that corner has no figure. The small-signal gain hardly moves with it, but a higher load raises OP1dB faster than OIP3 and lets the collector swing into the VBIC card's avalanche at fast_hot, where Q1's mean base current reverses and the supply current runs away.

| Load at the collector | Corner | OP1dB | OIP3 | OIP3 minus OP1dB | VCC current at OP1dB | Least base current |
|---|---|---|---|---|---|---|
| 45 ohm | tt | +1.61 dBm | 11.84 dBm | 10.23 dB | 7.77 mA | +65.9 uA |
| 45 ohm | slow_cold | -0.37 dBm | 9.95 dBm | 10.32 dB | 6.19 mA | +51.8 uA |
| 45 ohm | fast_hot | stopped at +1 dBm | | | | |
| 45 ohm | slow_hot | -1.79 dBm | 8.43 dBm | 10.22 dB | 5.77 mA | +147.7 uA |
| 58 ohm | tt | +4.10 dBm | 13.45 dBm | 9.35 dB | 8.67 mA | +65.8 uA |
| 58 ohm | slow_cold | +1.93 dBm | 11.21 dBm | 9.28 dB | 6.76 mA | +51.7 uA |
| 58 ohm | fast_hot | +9.91 dBm | 20.18 dBm | 10.27 dB | 16.25 mA | +9.6 uA |
| 58 ohm | slow_hot | -0.22 dBm | 10.01 dBm | 10.23 dB | 5.91 mA | +147.7 uA |
| 65 ohm | tt | +6.18 dBm | 14.34 dBm | 8.16 dB | 9.99 mA | +65.8 uA |
| 65 ohm | slow_cold | +3.34 dBm | 11.98 dBm | 8.64 dB | 7.29 mA | +51.6 uA |
| 65 ohm | fast_hot | +9.79 dBm | 19.38 dBm | 9.59 dB | 73.5 mA | -526 uA |
| 65 ohm | slow_hot | +0.70 dBm | 10.78 dBm | 10.07 dB | 6.04 mA | +147.7 uA |
| 70 ohm | tt | +7.46 dBm | 15.22 dBm | 7.75 dB | 11.02 mA | +65.8 uA |
| 70 ohm | slow_cold | +4.37 dBm | 12.51 dBm | 8.14 dB | 7.78 mA | +51.6 uA |
| 70 ohm | fast_hot | +9.61 dBm | 17.95 dBm | 8.35 dB | 85.8 mA | -572 uA |
| 70 ohm | slow_hot | +1.31 dBm | 11.23 dBm | 9.92 dB | 6.15 mA | +147.6 uA |

### The base feed

Q1's mean current climbs with drive when its base voltage is held stiff, because the mean of an exponential rises with the swing. The mirror holds the base within about 1 mV over the whole sweep, so with the load-line board the gain stays flat while the current climbs, and the stage compresses late and hard. A resistor between the mirror's node REF and r_ballast (r_feed, with c_ref moved to its far end so that r_ballast still loads the base at 1.9 GHz for K) lets the rise of Q1's mean base current pull the base down. The mean current then climbs less and the gain compresses earlier and more gradually, closer to a cubic. r_ref_base grew with the feed, to about 40/3 of Q1's feed resistance, to keep the mirror balanced against the current gain.

| r_feed | Corner | OP1dB | OIP3 | OIP3 minus OP1dB | VCC current at OP1dB |
|---|---|---|---|---|---|
| none, 100 nH choke | slow_cold | +8.58 dBm | 13.97 dBm | 5.39 dB | 13.75 mA |
| none, 100 nH choke | slow_hot | +7.52 dBm | 13.31 dBm | 5.79 dB | 12.11 mA |
| 0.5 x 1.6 um, about 0.9 kohm, 100 nH choke | slow_cold | +3.66 dBm | 12.16 dBm | 8.50 dB | 8.18 mA |
| 0.5 x 1.6 um, 100 nH choke | slow_hot | +1.22 dBm | 10.77 dBm | 9.54 dB | 6.73 mA |
| 0.5 x 2.7 um, about 1.4 kohm | tt | +4.85 dBm | 13.66 dBm | 8.81 dB | 9.26 mA |
| 0.5 x 2.7 um | slow_cold | +2.55 dBm | 11.40 dBm | 8.84 dB | 7.14 mA |
| 0.5 x 2.7 um | fast_hot | +9.96 dBm | 20.21 dBm | 10.25 dB | 16.34 mA |
| 0.5 x 2.7 um | slow_hot | +0.20 dBm | 10.20 dBm | 10.00 dB | 6.06 mA |
| 0.5 x 3.2 um, about 1.7 kohm | tt | +4.10 dBm | 13.45 dBm | 9.35 dB | 8.67 mA |
| 0.5 x 3.2 um | slow_cold | +1.93 dBm | 11.21 dBm | 9.28 dB | 6.76 mA |
| 0.5 x 3.2 um | fast_hot | +9.91 dBm | 20.18 dBm | 10.27 dB | 16.25 mA |
| 0.5 x 3.2 um | slow_hot | -0.22 dBm | 10.01 dBm | 10.23 dB | 5.91 mA |
| 0.5 x 3.6 um, about 1.95 kohm, with its own 30 x 30 um cap | tt | +3.80 dBm | 13.69 dBm | 9.90 dB | 8.51 mA |
| 0.5 x 3.6 um | slow_cold | +1.67 dBm | 11.36 dBm | 9.69 dB | 6.65 mA |
| 0.5 x 3.6 um | fast_hot | +9.97 dBm | 19.74 dBm | 9.77 dB | 16.75 mA |
| 0.5 x 3.6 um | slow_hot | -0.30 dBm | 10.07 dBm | 10.37 dB | 5.94 mA |

A softer feed lowers OP1dB and raises OIP3 minus OP1dB at every corner but fast_hot. There the card's current gain is highest, so the same current gives the least base current and the least drop across the feed, and the gain stays flat until the collector reaches the avalanche. slow_hot, with the least gain, is where OP1dB runs out first. With r_feed at 3.2 um (about 1.77 kohm at tt) and r_feedback at 8 um, tt and slow_cold met oip3_minus_op1db (9.43 dB and 9.33 dB), slow_hot missed op1db (-0.28 dBm) and fast_hot drew 16.49 mA at OP1dB.

The split feed was not taken, for three reasons found when it was drawn and extracted. First, BASE carries c_in and both c_feedback plates, about 20 pF, which now charge through about 1.9 kohm, a time constant near 40 ns against the plan's 10 ns bound for the bias network. Inside a 57 ns single-tone step the gain at slow_cold was still moving by 0.02 dB between 42 ns and 51 ns, so the bench's settling would have to grow about fourfold. Second, the same pole lies near 4 MHz, far below the 30 MHz to which the linearizer's correction must reach Q1's base within 1 dB. Third, on the extracted netlist the EN turn-on time rose from 125 ns to 284 ns at tt and from 175 ns to 371 ns at slow_cold, past the 200 ns stretch row. It raised mu from 1 MHz to 50 GHz from 1.027 to 1.044 and cost 0.1 dB of gain. A feed soft enough to matter and fast enough for the bound needs less capacitance at the base than c_feedback now puts there, and c_feedback closes the band below 100 MHz (design review, row 16).

### Q1's current over the corners

Q1's current at tt is 5.31 mA. Over the CI corners it runs from 4.33 mA at slow_cold (-18.5 %) to 6.60 mA at fast_hot (+24.2 %), against the plan's budget of ±18 %, and the budget row stays in signoff/pending. The dc bench at the crossings splits the spread (schematic, with the split feed of the section above and r_feedback at 8 um, whose currents lie about 4 % below the design's):

| Cause | Crossings compared | Change of Q1's current |
|---|---|---|
| HBT against resistor and capacitor corner | hbt_slow_passive_fast, hbt_fast_passive_slow | +11.6 %, -9.8 % |
| Temperature, -40 °C to 85 °C | fast_cold to fast_hot, slow_cold to slow_hot | +6.5 %, +5.2 % |
| Supply, 1.14 V to 1.26 V | fast_hot_low to fast_hot, slow_cold to slow_cold_high | +4.1 %, +4.4 % |
| MOS skew | mos_sf_cold against mos_fs_cold | 0.5 % |

The passive corner is the largest share. It comes from the reference's rsil resistor and cannot be cancelled without a trim or an off-chip reference. The temperature share, about +450 ppm/K, is what a Vbe/R share in the reference could cancel, and the supply share comes from the output conductance of the reference's pMOS mirror. Neither was changed here. The spread is what the linearity rows trade against each other: slow_hot, with the least gain, runs out of OP1dB, while fast_hot, with the most current, draws the most at OP1dB.

### The collector's termination at the beat

The choke and the DC block set the collector's termination at the two-tone beat. With the 100 nH choke the 10 MHz intercept at tt was 11.5 dBm and with 30 nH 15.0 dBm, while the 1 MHz intercept stayed at 13.5 dBm (split feed, schematic). With 30 nH the least base current at fast_hot stayed positive (9.6 uA) where the 100 nH choke let it reverse (-24 uA), and OP1dB at slow_hot was 0.5 dB higher. The board takes 30 nH, with the 100 pF block, whose series resonance with the choke lies near 92 MHz.

### Second-harmonic terminations

The board leaves the second harmonic to the output network. A trap on the board that shorts the collector at 3.8 GHz and leaves 1.9 GHz alone (100 pF, 0.333 nH, and 1 nH parallel with 7.02 pF to VSS, ideal and used for this run only) changed the linearity a great deal. At slow_cold OP1dB rose from +1.86 dBm to +7.84 dBm and OIP3 from 11.20 dBm to 17.14 dBm, at slow_hot OP1dB from -0.28 dBm to +4.76 dBm with OIP3 minus OP1dB at 9.95 dB, but at fast_hot OIP3 minus OP1dB fell to 4.67 dB, and the tt run failed its slope check (3.32). The second harmonic at the collector is therefore part of what sets both figures. The design keeps the board without a trap, and a harmonic termination is left as a candidate for the linearizer work.

### The feedback

The load-line board costs 0.56 dB of gain at tt against the conjugate board (`python -m gigdrive.match --compare`). With the split feed, the gain at slow_hot on the board with the 0.1 nH return fell from 16.24 dB to 15.68 dB on the schematic, too little margin for the 30 mismatch samples there, and a longer r_feedback was tried: 8 um gave 15.82 dB, and 8.5 um 15.95 dB, but 8.5 um took the least K at slow_cold on the schematic from 1.040 to 1.027. With the stiff feed of the design the same figure is 15.93 dB on the schematic, and r_feedback stays at 7.5 um.

| r_feedback | Corner | OP1dB | OIP3 minus OP1dB | VCC current at OP1dB |
|---|---|---|---|---|
| 7.5 um | tt | +4.10 dBm | 9.35 dB | 8.67 mA |
| 7.5 um | slow_cold | +1.93 dBm | 9.28 dB | 6.76 mA |
| 7.5 um | fast_hot | +9.91 dBm | 10.27 dB | 16.25 mA |
| 7.5 um | slow_hot | -0.22 dBm | 10.23 dB | 5.91 mA |
| 8 um | tt | +4.01 dBm | 9.43 dB | 8.62 mA |
| 8 um | slow_cold | +1.86 dBm | 9.33 dB | 6.73 mA |
| 8 um | fast_hot | +9.99 dBm | 10.17 dB | 16.49 mA |
| 8 um | slow_hot | -0.28 dBm | 10.21 dB | 5.90 mA |

The feedback moves the linearity little.

### AM-PM

AM-PM at OP1dB was 3.3 degrees at tt, 4.5 degrees at slow_cold, 6.7 degrees (a lag) at fast_hot and 3.3 degrees at slow_hot on the schematic with the split feed and r_feedback at 8 um, against the 1.5 degree stretch row. The design's extracted figures are in the table of section Design. It grows with the collector load: the 45 ohm load gave 0.4 degrees at tt and 1.2 degrees at slow_cold, and the second-harmonic trap 0.3 degrees to 1.8 degrees away from fast_hot. The phase change comes with the swing at the collector, through Q1's base-collector capacitance, and the linearizer's junction is the plan's means to offset it.

## Current and the core alone

Q1's current was moved by the width of the reference's m_mirror, 13 % each way, on the schematic with the split feed and r_feedback at 8 um.

| Q1 current at tt | Corner | OP1dB | OIP3 minus OP1dB | VCC current at OP1dB | Least base current |
|---|---|---|---|---|---|
| 4.62 mA (-13 %) | tt | +3.53 dBm | 9.04 dB | 7.92 mA | +57.0 uA |
| 4.62 mA | slow_cold | +1.30 dBm | 9.04 dB | 6.17 mA | +45.0 uA |
| 4.62 mA | fast_hot | +9.60 dBm | 9.14 dB | 15.10 mA | +49.4 uA |
| 4.62 mA | slow_hot | -1.09 dBm | 10.10 dB | 5.26 mA | +128.1 uA |
| 5.31 mA | tt | +4.01 dBm | 9.43 dB | 8.62 mA | +65.8 uA |
| 5.31 mA | slow_cold | +1.86 dBm | 9.33 dB | 6.73 mA | +51.7 uA |
| 5.31 mA | fast_hot | +9.99 dBm | 10.17 dB | 16.49 mA | -5.8 uA |
| 5.31 mA | slow_hot | -0.28 dBm | 10.21 dB | 5.90 mA | +147.7 uA |
| 6.00 mA (+13 %) | tt | +4.84 dBm | 9.73 dB | 9.63 mA | +74.8 uA |
| 6.00 mA | slow_cold | +2.57 dBm | 9.64 dB | 7.41 mA | +58.4 uA |
| 6.00 mA | fast_hot | +10.40 dBm | 9.89 dB | 84.3 mA | -537 uA |
| 6.00 mA | slow_hot | +0.55 dBm | 10.29 dB | 6.57 mA | +167.4 uA |

No current in these runs meets every row at every CI corner. 13 % less current still draws 15.1 mA at OP1dB at fast_hot and leaves OP1dB at slow_hot at -1.09 dBm, and 13 % more lifts OP1dB at slow_hot to +0.55 dBm but lets the collector reach the avalanche at fast_hot, where the supply current runs away. No current of the split feed meets every row. The same current steps were not run on the design's stiff feed, whose OIP3 minus OP1dB stands 3 dB short at slow_cold. No least current of the core alone that meets every row was found, and the best figures reached are the design's, at 5.31 mA, against which the linearizer's saving is to be stated.

## Runs

The study's figures come from `signoff sim` runs of benches/linearity.sp on the schematic, on copies of the project with the core of commit c29ebd7 and the change named in each table. Earlier versions of the bench were used, and none of them is the committed one:

| Rows | Settling | Single tone | Pairs |
|---|---|---|---|
| conjugate board | 25 ns at tt, 90 ns at slow_cold | stepped up to -4 dBm | -42 dBm, slope pair at -47 dBm |
| load-line board with the first feed, 100 nH and 30 nH choke | 90 ns | stepped up to +2 dBm | -42 dBm, slope pair at -37 dBm |
| split feed with the 100 nH choke | 90 ns | stepped down from 0 dBm | -42 dBm, slope pair at -37 dBm |
| every other row of the study | 45 ns | stepped down from +1 dBm | -42 dBm, slope pair at -37 dBm |

The design's own figures come from the sign-off runs named above, with the committed bench.
