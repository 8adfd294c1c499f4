Design review
=============

The table carries the findings against the driver plan and the cases found in a second reading of it. Each row names the failing case, its severity, the fix in the design and the test or run that covers it. A row whose covering run needs a part that is not built yet names that part, and the part stands in signoff/pending.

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
     - dc bench at every CI corner (supply_current, supply_current_mismatch). The driven rise waits for the linearity bench.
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
     - sparam and sparam_chip benches at every CI corner (stability_k, stability_delta, stability_delta_chip), and the unit test test_k_unchanged_by_lossless_embedding of gigdrive.measure, in which a series L and shunt C leave K unchanged and move the determinant.
   * - 6
     - The load line breaks the 1.6 V collector limit at the high supply.
     - medium
     - The load line takes the smaller of VCC_min minus Vknee and 1.6 V minus VCC_max.
     - Waits for gigdrive.loadline and the linearity bench (vce_peak and the least base current).
   * - 7
     - The leakage budget held only for short switches, since a longer sg13_lv_nmos leaks more when off.
     - medium
     - Every sg13_lv_nmos that is off with EN low is 0.13 um long, 2.5 um wide in total. The reference is turned off at its pMOS gates, and its PTAT transistors' base is held at VSS so that the gate switch passes no current.
     - dc bench at fast_hot (leakage), with the share of each branch in the datasheet.
   * - 8
     - The linearity bench could not meet its time budget on a driver-size netlist.
     - high
     - Every time constant of the bias network and the board stays below 10 ns.
     - Waits for the linearity bench, whose first run is timed and recorded in the budget.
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
     - One board file holds the choke, the DC block and the match. Every bench includes it unchanged, and the datasheet prints its values.
     - Every bench that drives the block includes the board file; the linearity bench will include the same file.
   * - 12
     - Gain and stability were read with no inductance in the VSS return, which is shared by both ports.
     - medium
     - The greatest VSS return inductance is 0.1 nH, covering the emitter bar and the chip's connection. The board's match is computed at half of it.
     - sparam_return bench at every corner (gain_return, gain_mismatch_return, stability_k_return, stability_delta_return). The linearity bench will carry it too.
