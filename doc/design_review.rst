Design review
=============

The plan was reviewed before design work by reading and hand calculation, and each finding was
worked through a concrete case. The table keeps the result with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At R = 10 kohm the resistors alone give 172 to 175 uVrms at the 85 C corners with res high,
       so the total reaches 195 to 219 uVrms against the 200 uVrms limit.
     - blocks a row
     - R = 5 kohm per side with swing scaling on the capacitors (122 uVrms from the resistors).
     - the noise integral in tests/test_synth.py, and filter_noise at ss_hot and ff_hot
   * - 2
     - A 1 MHz gain row of 0 +-0.25 dB at tt fails with 50 dB op-amps (-0.29 dB).
     - costs a row
     - 55 dB in-place gain target at tt, selectivity as the typical-only whole-circuit row, and
       0 +-0.5 dB gain at every corner.
     - filter_tran (gain, selectivity_tt)
   * - 3
     - The CMFB loop closes inside the op-amp, so it can't be opened once the op-amp is extracted.
     - blocks a row
     - cmc_out and cmc_in are separate op-amp pins, joined by a wire in boclin_filter.
     - filter_loops, with its Tian probe on each cmc_out to cmc_in wire (cmfb_pm, codes 0 and 31)
   * - 4
     - With C(0) at 0.68 of nominal the bank leaves 1.4 to 2.5% of range at the cold corners.
     - costs margin
     - C(0) = 0.70 of nominal and C(31) / C(0) = 2.1 (0.70 to 1.47), typical at code 12. The
       tuning loop's release moved C(0) two units lower (0.650), with tt at code 13.
     - filter_ac (cutoff at every corner, with the chosen code printed)
   * - 5
     - vcm at 0.65 V on ss_cold leaves the PMOS tails 0.17 V and cuts the switch overdrive to 0.21 V.
       vcm at 0.55 V puts the output's low end at 0.20 V.
     - costs margin
     - tails sized for 0.17 V, and vcm of 0.55 and 0.65 V added to the crossings.
     - the crossings run outside CI on filter_ac and filter_loops, which belongs to the corner work
       and is not run yet
   * - 6
     - The power-up bench held the code on fixed buffers, so the register's reset and write were
       never part of the whole-circuit run.
     - costs a row
     - boclin holds boclin_filter with the gate netlist of boclin_tune, and filter_tran resets and
       writes the register while the filter runs.
     - filter_tran (powerup, gain, selectivity_tt)
   * - 7
     - After retuning, the Q = 4.54 section 10% low gives 0.71 dB of ripple, and a 70 dB, 800 MHz
       op-amp lags 0.65 degrees, outside the old 0.5 degree window.
     - costs margin
     - integrator phase error window of 0.3 degrees lead to 0.7 degrees lag, 1 GHz loop
       unity-gain frequency.
     - the integrator phase error belongs to the corner work that follows. filter_ac already
       judges the ripple at all five corners (0.52 to 0.59 dB with the banks' lead resistors).
   * - 8
     - The CPU estimate was low, the two-tone transient dominates (40 to 110 CPU-minutes).
     - none
     - estimate corrected, no design change.
     - the time of each CI run
   * - 9
     - Only filter_tran joins the register to the filter. A reversed code bus (12 read as 6,
       13 as 22) or an ignored write still passes gain and selectivity, and a fixed code 13
       never shows the whole circuit tuned at the other corners.
     - costs a row
     - filter_tran runs filter_ac's code search on the filter, writes the
       complement of the code it finds and then the code itself, and compares the five code
       lines with 12 after reset and with each written code.
     - filter_tran, row code_path at every corner
   * - 10
     - The input, feedforward and CMFB pairs were pfet_01v8 with their gates at vcm. At ss_cold
       with vcm at 0.65 V their tails kept a few millivolts, and opamp_block drew 2.07 mA there
       against 2.50 mA at tt.
     - costs margin
     - pfet_01v8_lvt pairs (input 0.5 um, feedforward and CMFB 0.35 um) and nfet_01v8_lvt loads,
       cross pair and second stage. The tails keep 0.34 V at that corner.
     - opamp_block prints tail_vsd and ff_tail_vsd, judged against 0.17 V at every crossing by
       ``make crossings`` (doc/corners.rst)
   * - 11
     - Twenty mismatch samples of opamp_block at ss_cold gave 57.1 to 69.9 dB of in-place gain,
       one sample near the sign change of the first stage's net load conductance.
     - costs margin
     - the cross ratio was re-centred for the lvt loads (1.091), which leaves 38 to 97 uS of net
       conductance over the corners.
     - ``make mismatch``, 200 samples at ss_cold and ff_cold with the gain's sign printed, all +1
       (doc/corners.rst)
   * - 12
     - The op-amp cell and the design notes gave different figures for the cross ratio and the
       net conductance.
     - none
     - one statement, beside the cross pair in cells/boclin_opamp.spice, and the design note
       points there.
     - reading of both files
   * - 13
     - The SAR keeps a bit when the ramp passes k Vr, so it returns the floor of the exact code. A
       replica half a unit larger would return one code below the nearest, 10.4 MHz at tt and 10.5
       to 10.8 MHz at the hot corners.
     - blocks a row
     - The replica's fixed part is set so that the decision changes half a code above the code
       whose cutoff is 10 MHz at tt (REPLICA_CODE in synth/ladder.py), less the ramp node's own
       capacitance.
     - rctune_block (threshold_code at the five corners, cal_threshold_tt) and filter_cal
       (cal_cutoff, cal_code)
   * - 14
     - The replica sees the same RC at ss_hot and ff_hot, but at one code the filter's cutoff
       differs by 2.1 to 2.6% between them, from the op-amps and switches, against 0.5% in the old
       budget, which also lacked the V-to-I amplifier's offset and the drift after a calibration.
     - blocks a row at a die on a code boundary
     - The budget states the measured spread (3.55% worst case) and the levers that would close it.
       The loop's target is centred on the corners, the five corners are the test and the
       crossings are run outside CI. The datasheet gives the drift and when to recalibrate.
     - filter_cal (cal_cutoff at the five corners, exact_code against the replica's
       threshold_code for the op-amps' spread)
   * - 15
     - A ramp one period after the loop is enabled starts with the V-to-I mirror unsettled, the
       MSB drops and ss_cold loads 15 or less.
     - blocks a row
     - A counted start-up of 80 periods with Cr held in reset after every enable, 129 periods from
       start to load.
     - rctune_block (startup_error_pct at every corner), filter_cal (cal_code and cal_cycles)
   * - 16
     - pd during a search, or a release of rst_n with pd high, let the search run with the loop off
       and load a false code.
     - blocks a row
     - Only a search that ran whole may load. pd clears the sequencer at once and keeps the
       request, which runs from the start-up count after pd falls, and the loop holds decision
       low while it is off.
     - logic_bench (pd, write, reset and cal in every phase of a search) and filter_pd
       (code_changed and cal_done_errors on transistors)
   * - 17
     - The transistor-level calibration at five corners and twenty samples, rerun by the
       comparator fault, would take CI past 30 minutes.
     - costs CI time
     - filter_cal runs at the five corners with the filter out of the transient, and the samples
       and the comparator fault run on rctune_block.
     - the time of each CI run
   * - 19
     - Two paths at code 13 over 20 fixed-seed samples at tt, with the extracted op-amp, differ by
       up to 0.28 dB of gain and 1.54 degrees of phase from 312.5 kHz to 8.125 MHz, about 33 dB of
       image rejection. The body mismatch of res_high_po at 1.41 um sets it.
     - blocks the I/Q rows
     - Every resistor of the filter and of the loop at 5.73 um, in three or more series segments.
     - filter_ac over 20 samples at tt (cutoff, ripple, offset) and rctune_block over 20 samples
       (cal_threshold), before and after in doc/design_notes.rst; iq_ac when the pair is built
   * - 20
     - The clean-clone CI run took 29 min 43 s on 8 cores. filter_cal took 13 to 15 minutes a
       corner, filter_pd 10 to 11 and filter_tran 7 to 8, each with the register's kit cells in a
       long transient.
     - costs CI time
     - filter_cal and filter_pd run the register from its RTL through d_cosim, behind the gate
       netlist's own output drivers and with a kit flop on the decision. filter_tran keeps the kit
       cells and runs its power-up with the register beside its tones on the filter alone, and
       ``make tt`` builds and runs its benches side by side.
     - the time of the clean-clone CI run and of ``make tt``, with each bench's minutes in
       doc/design_notes.rst (CI time, Run time of the typical corner)
   * - 21
     - A calibration starts on the release of rst_n. With iref switched on after the MSB trial the
       loop loaded 12 at tt, and with no iref it loaded 15 (about 4% low), 29 at ss_cold and 20 at
       ff_hot. Each search ran whole, so cal_done rose on each false code.
     - blocks the self-tuned cutoff
     - boclin_refcheck compares a copy of the reference diode's current with a resistor pull-up
       while the loop is on. Any period of a calibration without a valid reference sends the
       sequencer back to the start of its 80-period count, so a search starts only after 80
       periods of valid reference and loads only if it stayed through the last decision.
     - cal_reference at tt (a calibration with iref missing and one with iref arriving after the
       MSB decision), refcheck_dc's threshold at every corner, logic_bench's cases of a missing,
       late and lost reference
   * - 23
     - The loop's threshold moved 0.26 to 0.32 codes between 1.62 and 1.98 V at tt with the
       passives fixed.
     - costs margin on cal_cutoff
     - The row rctune_supply holds the change to 0.05 codes or less at codes 4, 13 and 24. With
       the numerics of line 24 it is 0.002 to 0.029 codes, and the 0.31 codes of the crossings
       run at tt were the old bench's scatter. boclin_rctune needed no change for it.
     - rctune_block part 2 at tt (rctune_supply), and parts 0 and 1 with vdd at 1.62 and 1.98 V
   * - 24
     - rctune_block's threshold scattered by up to 0.31 codes between runs of the same loop, at the
       default truncation tolerance with 0.5 ns steps.
     - blocks cal_threshold's meaning
     - Every transient of rctune_block at ``trtol=1`` with a 0.1 ns step bound. 0.1 and 0.05 ns
       give thresholds within 0.0012 codes at tt, ss_cold and ff_hot.
     - rctune_block with step_bound at 0.05 ns, recorded in doc/design_notes.rst
   * - 26
     - A 5 kohm resistor at 5.73 um has about 55 fF to substrate and lags about 0.14 degrees at
       9.44 MHz as a line, but the kit lumps its capacitance at its two ends, so a single device
       between a virtual ground and a driven output shows no lag.
     - costs margin
     - Each resistor is three series segments in the synthesis and the schematic, so the benches
       see 8/9 of the lag, and each bank's lead carries the lag of the branches into it.
     - filter_ac ripple and filter_loops at the corners and the crossings
   * - 27
     - Bit 4 of the code carries about 1.2 pF on ten banks and 2.4 pF on twenty, against buf_2's
       0.149 pF in the kit's slow Liberty, so the flow sized and buffered drivers that the
       transistor netlist does not have.
     - costs margin
     - The code bits are driven by buf_8 (bits 0 to 2), buf_12 and buf_16, and the flow places
       the netlist that the benches simulate, with those drivers kept and the loads of twenty
       banks.
     - logic_flow (setup, hold, route) and filter_tran's code path at every corner; iq_code when
       the pair is built
