Design notes
============

Failures met while building, each with its cause and the fix that was kept.

Benches
-------

``.if`` in a deck
   A deck that chose its circuit with ``.if`` and a parameter stopped with undefined parameters
   inside the kit's model files. ngspice's conditional netlist breaks the substitution of the
   kit's own ``.param`` lines. The benches switch circuits with resistor values set by
   ``alterparam`` and ``reset`` instead.

Shared control code
   ``source`` of a file with the code search replaced the loaded circuit, and a script file named
   as a command was not found. The search is a file of control lines that each deck includes with
   ``.include`` inside ``.control``, which is expanded when the deck is read.

Register in the code search
   The tuning register has no meaningful operating point, so filter_tran could not search the
   code through it. During the search the five code lines inside boclin were held through 1 ohm,
   and the transient opened these resistors to 1e12 ohm before the register was reset and written.
   Each operating point still took 8 to 17 s, so filter_tran now searches on the filter alone
   (CI time, below).

Comparisons in control lines
   A ``let`` with ``>`` stopped with "ambiguous output redirect", because the control language
   reads ``>`` as a redirect. The code checks in filter_tran compare with ``gt`` and ``ne``.

Noise measures
   ``meas`` refuses a noise plot, so the input-referred density at 1 MHz could not be read that
   way. filter_noise prints the band integral that ``.noise`` gives itself (``inoise_total``),
   which is the figure the specification asks for.

A write that changes nothing
   At tt the search picked code 12 with the first bank, the reset code, so a write of the chosen code alone
   would not show whether the write reached the banks. filter_tran first writes the complement of
   the chosen code (31 minus it), so every code line toggles, and then the chosen code, and it
   checks all three states.

Power-down current and the clock's restart
   filter_pd averaged the supply current over the 0.4 us before pd fell, and its clock restarts
   two periods before that, so the register's kit cells switched for 44 ns inside the window. Of
   the 2.51 uA at tt they gave 2.36 uA, against 3 nA with the clock stopped (the gate netlist alone
   in the same state, with and without the restart). The window now ends where the clock
   restarts, and the kit-cell bench reads 0.146 uA at tt and 0.428 uA at ff_hot.

Run time of rctune_block
   Each of the five trials of the search ran from power-down through the 80-period start-up, so
   the search simulated about 14 us of the 20 us of a run, and the 20 samples and five corners
   took 61 CPU minutes of the sign-off run. Only the first trial now runs from power-down, which
   keeps the start-up and power-down figures, and the other four start with the loop settled, as
   the threshold's bisection does. Its start-up error is within 0.003% at every corner. At tt,
   ss_cold and ff_hot the search's code, the threshold and every other figure are the same to the
   last printed digit, and a run takes 0.75 minutes of CPU at tt against about 2.5.

Numerics of rctune_block
   The search and the threshold's bisection ran at the default truncation tolerance with 0.5 ns
   steps, where the latch's decision at a given window depends on where the steps fall around the
   sample edge. On the same circuit at tt and 1.98 V, the deck of release 2, with every trial from
   power-down, read a threshold of 13.216 with the search at code 14, and the deck with the later
   trials from the settled loop reads 13.501 with the search at 13 (benches/crossings.toml at
   tt_1v98). The 0.31 codes between tt_1v62 and tt_1v98 in doc/crossings_loop.rst are this
   scatter. Every transient of rctune_block now runs at ``trtol=1`` with a 0.1 ns step bound,
   which the deck's step_bound parameter sets. With 0.05 ns the threshold at the search's code
   moves by 0.0001 codes at tt (13.5143 against 13.5144), 0.0012 at ss_cold (27.1881 against
   27.1869) and 0.0001 at ff_hot (4.1997 against 4.1996). The threshold at code 13 alone reads
   13.512 with both bounds (0.0306 against 0.0308% of RC), and the supply term at code 13 reads
   0.0106 against 0.0145 codes.

Supply term of the loop
   rctune_block's part 2 moves the supply from 1.62 to 1.98 V within one run at tt, on the same
   models, and bisects the threshold at each supply to 0.005 codes. The threshold moves by 0.002,
   0.011 and 0.029 codes at codes 4, 13 and 24, against the 0.05 codes of rctune_supply. An
   earlier run of the same deck with other first brackets gave 0.004, 0.011 and 0.021 codes, so
   the figure is good to about 0.01 codes. Runs at tt with vdd set to 1.62 and 1.98 V read 13.521
   and 13.502 at code 13, and the old deck 13.531 and 13.501. At 1.98 V the ramp's own crossing of
   k Vr comes earlier by 0.015 and 0.005 codes at codes 4 and 13 and later by 0.006 codes at 24
   (ramp_supply_shift_codes), while the comparator decides about 0.1 ns later after that crossing,
   which takes 0.016 to 0.024 codes off the threshold. The 0.26 to 0.32 codes that the review
   found were the old numerics above, and the row holds on boclin_rctune as it is.

Operating point of the loop's latch
   At 1.62 V the operating point settled the set-reset latch of boclin_rctune midway, with h and
   hb at 0.82 V, in spite of the nodeset. Each transient began with the decision line high and
   22 uA of crowbar current, which the old deck averaged into on_current: 375.0 against 353.1 uA
   at tt and 1.62 V, 373.8 against 352.2 uA at ss_hot, and 353.5 to 429.9 uA over the 20 samples
   at tt. The deck now holds the latch's state through the operating point with ``.ic``, so every
   transient starts settled.

Run time of rctune_block with 0.1 ns steps
   A 0.1 ns step bound costs about 3.4 times as much per transient as 0.5 ns, and with the old
   structure a run at tt took 102 CPU seconds where the old deck took 58. Four changes make the
   bench cheaper than before. The code lines and the bias block's pd input hold a rail through
   every run and now come from sources, and the logic's flop on decision is its D pin's 1.98 fF
   from the kit's Liberty. These six buf_2 and the flop took about half of each transient: one
   226 ns integration took 4.1 to 5.4 s of analysis with them and 2.2 to 2.4 s without, one run
   at a time. pd, reset and sample keep their buf_2, which cost under a tenth, for their edges.
   The code, the window, the supply and the edges are set by ``alter`` on the sources, where the
   old deck ran ``alterparam`` and ``reset`` 30 times a run at about 0.45 s each. The settled
   trials release reset 5 ns into the transient, since the operating point already holds the
   settled reset state.

   Each trial also measures when its ramp crosses k Vr, with no comparator in it. The
   bisection starts from a bracket around that crossing plus the comparator's lag, tries an end
   that no trial has taken, and moves the bracket out when the decision does not change inside
   it. It stops at 0.01 codes, 0.005 in part 2. The search's trials give the crossings of the
   codes on both sides of the threshold, whose difference is the window per code. A second
   bisection at the next code agreed with it to the bisection's resolution: 5.142, 3.7865 and
   6.8093 ns at tt, ss_cold and ff_hot. The deck parameter part picks what a run measures. The
   rows at the corners run part 0, with the search, start-up, currents, margin and the threshold
   at the search's code. cal_threshold and cal_threshold_tt run part 1, the threshold at code 13
   with the crossings of codes 13 and 14, and rctune_supply runs part 2 at codes 4, 13 and 24.
   A run of part 0 takes 12 or 13 transients, one of them 2.3 us long, a run of part 1 takes 6,
   or 7 in 2 of the 20 samples, and a run of part 2 takes 11 or 12. With the planted comparator
   fault the decision does not change within four moves of the bracket, so part 1 prints
   threshold_code -1 and -19.6% for cal_threshold_tt after 10 transients.

   Run side by side with the old deck at tt, which took 42 to 46 CPU seconds a run, part 0 took
   42, part 1 14 and part 2 30. The bench's 29 runs of the sign-off, five corners, 20 samples and
   the nominal run of part 1 and three of part 2, took 722 CPU seconds against 1285 for the old
   deck's 25 runs, each on one core at the same time on a loaded machine. The final deck's run
   took 752 s beside other work.

   The figures before and after, from the same two runs:

   ===================  =========  =========  =========  =========  =========  =========
   Figure               tt before  tt after   ss_cold    ss_cold    ff_hot     ff_hot
                                              before     after      before     after
   ===================  =========  =========  =========  =========  =========  =========
   search_code          13         13         27         27         4          4
   threshold_code       13.514     13.514     27.189     27.188     4.1944     4.1997
   threshold_error_pct  0.0366     0.0368     33.93      34.98      -24.052    -24.049
   startup_error_pct    -0.0004    -0.0005    -0.0014    -0.0001    0.00002    0
   pd_current_ua        0.0024285  0.0024285  6.72e-05   6.72e-05   0.47418    0.47418
   on_current_ua        369.81     369.81     343.94     343.94     387.38     387.38
   read_failures        0          0          0          0          0          0
   rctune_pm_deg        65.733     65.733     60.971     60.971     69.433     69.433
   rctune_ugf_mhz       5.902      5.902      6.4087     6.4087     5.0257     5.0257
   ===================  =========  =========  =========  =========  =========  =========

   cal_threshold_tt now reads part 1, 0.0306% at tt, the same threshold as part 0 to 0.002
   codes. Away from tt, threshold_error_pct carries the window per code 13.5 codes from the
   search's code. The old deck took it from two bisections at 0.5 ns, 3.70 ns per code at ss_cold
   against the 3.7865 ns of both the crossings and a bisection at 0.1 ns, which put its
   threshold_error_pct 1.05 points low. The start-up error stays within 0.0015%, and
   on_current_ua changed only where the old deck's latch started midway (above).

   Over the 20 samples at tt cal_threshold reads -0.42 to +0.42% of RC (sigma 0.229%) against
   -0.25 to +0.39% (sigma 0.182%) with the old deck. The samples draw other mismatch, since
   the netlist lost six buf_2 ahead of boclin_rctune. The new deck with those cells put back
   draws the old samples and reads -0.27 to +0.43% (sigma 0.187%), each sample within 0.088% of
   RC (0.035 codes) of the old deck's. Over these samples the comparator decides from 0.3 ns
   before to 1.0 ns after the ramp crosses k Vr (sigma about 0.4 ns, 0.08 codes), and the
   crossing itself spreads by a sigma of about 0.27 ns, so the comparator's offset is the larger
   part of the loop's random error.

Run time of filter_tran
   filter_tran held every step of its 7 us transient to 0.5 ns and took 9.2 minutes of CPU at tt
   and 8.9 at ff_hot, 1.4 of them in the code search. Only the tones need short steps.
   Trapezoidal integration warps the response at the 20 MHz blocker by about (2 pi f h)^2 / 12,
   so select_db read 0.05 dB high with a 1 ns bound, 0.9 dB high with ``trtol=1`` (3.4 ns steps)
   and 3.5 dB high with the default tolerance (7 ns). The transient now sets its steps by
   truncation error alone (``trtol=0.03``), which gives about 1 ns on the tones and less at the
   logic's edges, and up to 50 ns in the quiet window. The window after the ramp is 5.6 us long, past the powerup row's 5 us,
   and costs a few seconds. The writes follow it, and the tones settle for 0.8 us before one whole
   period, over which an ideal Chebyshev response reads select_db within 0.01 dB of its steady
   state. The post reads the settling where the output enters the band between two points, since
   the steps after the ramp are now 2 to 3 ns long, and it fails when an output's mean over the
   tones lies more than the band from the level it settled to.

   The run now takes 5.3 minutes at tt and 5.7 at ff_hot. Run side by side under the same load,
   the old and new decks took 14.6 and 7.4 minutes, with 34,914 and 13,363 transient iterations.
   power_mw and code_errors are unchanged at both corners. select_db reads 0.06 dB higher
   (44.02 against 43.96 dB at tt, 43.98 against 43.92 at ff_hot) from the longer steps on the
   blocker, and gain_db 0.0003 and 0.0007 dB lower. settle_us is 0.0140 us at tt and 0.0243 us at
   ff_hot, as the new post reads from the old records. ss_cold, ss_hot and ff_cold hold every row
   with the new deck, at 7.8 to 8.4 minutes each while every core of the machine was busy.

   With the search on the filter alone the transient is most of the run, and about a third of its
   steps are a few picoseconds long at the logic's edges. Run side by side at tt, ``trtol`` of
   0.03, 0.06 and 0.1 took 345, 293 and 265 s of CPU, with the same codes, power and settling
   (0.0140 us) and gain within 0.0001 dB, while select_db read 44.008, 44.057 and 44.112 dB. The
   deck now takes 0.1, so select_db reads about 0.15 dB above the 43.96 dB of uniform 0.5 ns steps.

   ``make tt`` still took 5 min 41 s, because filter_tran ran alone for its last two minutes. The
   tones were a third of its transient, and nearly all of that went on the register's kit cells,
   which are solved at every 1.5 ns step although they hold still after the writes. The transient
   is now two decks that benches/filter_tran.py starts together after the search, one ngspice
   each. benches/filter_powerup.sp is boclin with its kit-cell register from the ramp to the end
   of the idle-power window at 7.2 us, and gives the codes, power and settling.
   benches/filter_tones.sp is boclin_filter at the search's code behind filter_ac's code drivers,
   from its operating point, with the same mixer, references, load and tones, which settle for
   0.8 us before their one whole period. It gives gain and selectivity. The check on a late drift
   now compares each output's level from 7.05 to 7.2 us, after the writes, with the end of the
   settling window. Both outputs were within 1 uV there at all five corners.

   Run side by side with the old deck, the old transient took 197 s at tt and 210 s at ff_hot,
   and the power-up deck took 115 and 118 s while the tone deck took 12 and 14 s. The bench took
   122 s of wall time against 206 s at tt, and 124 against 216 s at ff_hot. A second pair at tt,
   with more load on the machine, took 252 s against 135 and 20 s. Each deck's CPU time lay within
   a second of its wall time wherever it was sampled outside ``make tt``. The codes and power are
   unchanged. Settling is unchanged at ff_hot and reads 0.013983 against 0.014008 us at tt, since
   the steps in the ramp fall a little differently once the tone sources are gone. gain_db moved
   by 0.0003 dB at tt (-0.01879 against -0.01905 dB) and 0.0002 dB at ff_hot. select_db moved by
   0.0005 dB at tt (44.1120 against 44.1125 dB) and 0.005 dB at ff_hot (43.811 against
   43.816 dB). The tones' period holds the same 1.55 ns mean step in both decks, but the tones now
   start from the filter's own operating point instead of from boclin after the writes, so the
   steps fall at other instants on the blocker. The power-up deck took 145 to 150 s at ss_cold,
   ss_hot and ff_cold, the tone deck 16 to 18 s, and every row held there.

   ``make tt`` in a fresh clone with an empty HOME took 4 min 40 s on 8 cores that other work
   shared. filter_tran still ended last, a minute after filter_pd, and its power-up deck took
   180 s of CPU beside the other runs.

Run time of the typical corner
   CPU minutes of each bench at tt, measured one run at a time on a machine shared with other
   work, are below. The load changed between runs, so they are good to about a factor of 1.5, and
   filter_cal ran while every core was busy. The after figures of filter_cal and filter_pd are those
   of the register from its RTL (CI time, below).

   ============  ====  ======  =====
   Bench         Runs  Before  After
   ============  ====  ======  =====
   filter_ac     21    4.5     4.5
   filter_loops  2     1.7     1.7
   filter_noise  1     0.4     0.4
   filter_iip3   1     1.3     1.3
   filter_tran   1     9.2     5.3
   filter_cal    1     22.2    2.2
   filter_pd     1     15.3    1.4
   ============  ====  ======  =====

   ``make tt`` called ``signoff sim`` for the seven benches one after another. One call with every
   bench runs their runs side by side, but starts them in the configuration's order, so with seven
   cores filter_tran began about a minute after filter_ac and the five filter benches took
   5 min 27 s. The target now starts filter_pd, filter_cal and filter_tran at once, each in its
   own folder under build/tt, and runs the other benches in one more call on the remaining cores
   of ``TT_JOBS`` (all of them by default). Its wall time is that of the longest single run,
   filter_tran's, and it took 5 min 24 s on 8 cores of an otherwise idle machine, 24 s over the
   5 minutes aimed at.

   A later run on a clean clone took 5 min 41 s: 38 s installing the Python packages, 55 s of
   build in all, 40 s in which each ``signoff sim`` call extracts the kit cells, and then filter_tran
   alone for two minutes. The build's environment now leaves out pytest and matplotlib, which
   only ``make test`` and ``make plots`` use (requirements-test.txt), and ``make tt`` builds its
   parts side by side. filter_tran's power-up and tones now run side by side (Run time of
   filter_tran, above), and the same clean-clone run took 4 min 40 s, with about 37 s of build.

Circuits
--------

PMOS threshold against length
   A pfet_01v8 diode of 4 um needs 0.84 V of source-gate voltage at 20 uA at l = 0.15 um, but
   1.22 V at 0.5 um and 1.56 V at 2 um (tt, 27 C). The PMOS pairs whose gates sit at vcm were first
   kept at 0.15 to 0.18 um, and even so their tails ran in triode at ss_cold (next note).

Tails in triode at ss_cold
   With pfet_01v8 pairs the tails kept a few millivolts at ss_cold with vcm at 0.65 V, and
   opamp_block drew 2.07 mA there against 2.50 mA at tt. The input, feedforward and CMFB pairs and
   the CMFB's replica became pfet_01v8_lvt, and the tails now keep 0.34 V there. Three attempts
   were needed. With both pairs at l = 0.35 um the input pair fell into triode at ff_hot (0.15 V
   across it, 26 dB of gain), because the lvt pair needs only 0.21 V of source-gate voltage there
   while the NMOS load diodes sit at 0.68 V. Both pairs at 0.5 um or 0.8 um cut the loop's
   unity-gain frequency from 540 to 445 and 265 MHz at tt. The fix kept is an input pair of
   0.5 um, a feedforward pair of 0.35 um, and loads, cross pair and second stage as
   nfet_01v8_lvt. The lvt loads sit 0.11 V lower, which leaves the pair 0.3 V at ff_hot, and
   their lower flicker noise took the op-amp from 7.4 to 5.6 nV per root hertz at 1 MHz (the
   filter's noise from 179 to 167 uVrms at ss_hot).

Output common mode 67 mV high at ff_hot
   After the move to lvt the feedforward tail at l = 0.15 um ran in weak inversion at ff_hot,
   where drain-induced barrier lowering doubled its current against the CMFB's diode, whose drain
   sits 0.5 V higher once the lvt replica drops into triode. A tail of 0.5 um held the ratio
   but its gate capacitance took the CMFB margin in the filter to 55 degrees at ss_hot. The tail
   and the diode are 0.25 um long, which gives 70 degrees in the filter and an output common mode
   of 573 to 584 mV in opamp_block.

Short pfet_01v8 output resistance
   At l = 0.15 um a pfet_01v8 has a gds/Id of 1.3 to 1.6 per volt. The feedforward pair loads
   the outputs directly and costs about 4 dB of DC gain, and the first stage relies on its
   cross-coupled loads to cancel the input pair's conductance.

CMFB pinned at first power-up
   The first CMFB held the outputs at 470 mV, because its l = 0.15 um output mirror lost half of
   its ratio at 0.36 V of drain voltage. The error amplifier now drives an 8 to 1 NMOS mirror into
   a PMOS diode at cmc_out, 1/25 of the feedforward tail.

CMFB phase margin of 18 degrees
   The output common-mode pole (about 100 MHz) sat near the poles at cmc_out and at the error
   amplifier's loads (about 300 MHz each). A 1 pF capacitor from the sense node to vss, with the
   125 fF shunts across the sense resistors, makes a lag-lead (pole near 9 MHz, zero near 45 MHz)
   that lowers the loop gain before the output pole and keeps it whole at DC.

First-stage flicker noise
   With the NMOS loads at l = 0.5 um the op-amp gave 13 nV per root hertz at 1 MHz, mostly their
   flicker noise. Loads and second stage at l = 1 um give 8.8 nV per root hertz. The second stage
   has the loads' length as well, because at l = 0.5 um its threshold differed by 34 mV and it
   ran at half of its mirrored current.

Latch margin of the first stage
   The cross pair's ratio to the diodes sets how much of the diodes' conductance is cancelled.
   With the lvt loads the ratio of 1.18 left a negative net conductance at four of the five
   corners, so the first stage would latch. The ratio was lowered, and the net value at each
   corner is given beside the cross pair in cells/boclin_opamp.spice. ``make mismatch`` checks
   the sign of the gain over 200 samples at both cold corners.

Output common mode off by up to 52 mV
   The feedforward tail and the CMFB's PMOS diode were both 0.15 um long but at very different
   drain voltages, so their current ratio ran from 9 (ss_cold, tail in triode) to 30 (ff_hot),
   and the outputs sat 34 mV low to 52 mV high. The diode became a copy of the tail under a copy
   of the feedforward pair with its gate at vcm, so it sees the tail's drain voltage. The block
   bench now reads 582 to 614 mV. More error gain moved it by about 1 mV and cost up to
   30 degrees of margin, because what is left is set by current ratios.

CMFB margin at ss_cold
   In the filter the CMFB loops had 45 degrees at ss_cold. The tail in triode couples the
   output common mode back through the virtual grounds and the integrating capacitors, which
   adds lag from 10 to 40 MHz, and a larger ground capacitor on the sense node made it worse
   (35 degrees). Shunt capacitors of 390 fF across the sense resistors with 1.6 pF to vss put a
   zero near 15 MHz, and the worst loop now has 82 degrees at ss_cold.

Shorter input pair
   An input pair at l = 0.15 um, for headroom, cost 15 dB of DC gain, because its output
   conductance is 2.5 times higher and upsets the cancellation in the cross-coupled load. The
   pair was kept longer and made wider instead.

Longer first-stage loads
   Loads of 2 um cut the noise by 27% but left 44.6 dB of gain at ff_hot and 1.13 dB of ripple.
   They are 1.5 um long.

Ripple over 1 dB at ff_hot
   With the quieter op-amp the ripple reached 0.87 dB at tt and 1.11 dB at ff_hot, against 0.50 dB
   for the ideal ladder. The op-amps' excess phase raises the Q of the resonant loops. A resistor
   in series with each bank puts a zero at 1/(rz c) that cancels it. Ideal resistors with
   rz c of 160, 250 and 350 ps gave 0.66, 0.61 and 0.54 dB at tt and 0.84, 0.69 and 0.64 dB at
   ff_hot, and the op-amp margins fell by about 8 degrees. The synthesis sizes a res_generic_po
   for each bank at 350 ps.

Register at ff_cold
   At ff_cold the dfrtp_1 flops captured a 1 where their input was 0 on the first write after
   reset, so filter_tran read code 23 for 5. The kit's cell netlists carry no junction areas or
   wire capacitance, and the bare flop races. The kit cells are simulated with the capacitance
   extracted from their layout (``parasitics = "c"``), and the write is then correct. Without
   that capacitance the first write after reset also fails at tt (``signoff sim --schematic``
   drops it from the kit cells too, and code_path read 1 error at tt and at ff_cold), so
   ``make schematic`` empties only the op-amp's layout and keeps the kit cells extracted. The
   register's hold timing is left to the logic's flow and its hold row, which are not built yet.

In-band HD3 of -49.5 dBc at ff_hot
   filter_hd3 gave -49.5 dBc for a 0.5 V peak output at 1 MHz at ff_hot, against -67 to -75 dBc
   at the other corners, with the fundamental 0.8% short of its small-signal level. A 10 Mohm
   pull on the floating plate of each off bit left it unchanged, so the bank was not the cause.
   The feedforward pair's gates sit at the input common mode and its drains at the output's, both
   at vcm, so it keeps only its source-gate voltage across it: 0.30 V at ff_hot, where the lvt
   threshold is 0.11 V, and the output's 0.25 V peak on each side left 0.07 V, into triode. A
   pfet_01v8 pair would take the tail into triode at ss_cold (Tails in triode at ss_cold). With
   the wells of the pair and of the CMFB's replica on vdd, the body effect raises that voltage by
   0.13 V at ff_hot and by 0.06 V at ss_cold, where the feedforward tail keeps 0.35 V. HD3 at
   ff_hot is -62.1 dBc on the extracted core (``make datasheet``), out-of-band IIP3 there rose from
   28.5 to 33.6 dBV, and the loop's unity gain at tt from 410 to 472 MHz, as the source node lost
   the well's capacitance.

Bank range for the tuning loop
   The corners and crossings chose codes 1 (ff_hot) to 26 (ss_cold), so the hot corners had one
   code left below them, too little for the loop's own error or a die beyond the corners. C0 is
   two units lower (0.650 of nominal, with the unit unchanged), which moves every code up by two.
   tt lands at 13 and the corners at 3 to 28.

Drawn core
----------

Run time of the extracted op-amp
   Magic writes every finger of the drawn op-amp as its own device, 811 of them against 28 in
   the schematic, and with five op-amps each filter_ac run took 3 minutes against 40 s. The
   sign-off run was stopped after 13 minutes with the transient benches still to come.
   layout/merge_fingers.py joins the fingers that share their four nets, model and size into one
   device with nf and the summed junction areas, the form the schematic uses, and the
   configurations name its output as the op-amp's extraction. At tt filter_ac gave 10.117 MHz,
   0.569 dB and 44.01 dB both ways, and the first two loops of filter_loops agreed within
   0.3 degrees. A whole sign-off run takes about 2 minutes again.

CMFB margin after extraction
   With the extracted op-amp the worst CMFB loop fell from 70.3 to 61.8 degrees at the five
   corners, and to 55.9 degrees at ss with 1.98 V at -20 C in the crossings. The error
   amplifier's cross pair was lengthened from 0.3 to 2 um, which lowers the loop gain. That
   crossing now has 62.9 degrees after extraction, and the output common mode of opamp_block
   moved about 10 mV nearer vcm.

Logic netlist
-------------

Output drivers
   ``check -assert`` failed after ``iopadmap`` placed buf_2 drivers on the code outputs, because
   Yosys did not know the kit cells' pin directions. The script reads the Liberty file with
   ``read_liberty -lib`` first.

Code drivers under their load
   The code outputs had buf_2 drivers, which the kit's slow Liberty rates for 0.149 pF, against
   1.16 pF on bit 4 with ten banks and 2.46 pF with the twenty of an I and Q pair. The flow
   synthesised the RTL again and sized and buffered its own drivers, so the netlist it timed was
   not the one the benches simulate. rtl/synth.tcl now maps code bits 0 to 2 to buf_8, bit 3 to
   buf_12 and bit 4 to buf_16, whose edges with twenty banks are 1.4 to 4.8 ns at the slow corner
   from the Liberty tables. The flow places that netlist (``SYNTH_NETLIST_FILES``) with every
   output driver and its net kept (flow/keep_drivers.tcl) and no port buffers of its own, and its
   output loads are those of twenty banks. The flow still adds its clock tree and hold buffers.

Model
-----

In-place gain as the model's gain
   The first fit took the op-amp's gain in place, the differential output over the differential
   input with the integrator's network around it, and gave the model stiff outputs. Above 300 MHz
   that ratio flattens at -3 to -5 dB with its phase near -180 degrees, which is the network's
   own path from the virtual grounds to the outputs through the integrating capacitors, and no
   two-pole fit follows it. model_block.inc now also drives a current into the outputs, and the
   two runs give the op-amp's open-circuit gain and its output impedance apart. The gain is a
   plain two-pole, one-zero response to 1 GHz (878, 0.93 MHz, 164 MHz and a zero at 101 MHz at
   ss_cold), and the output is 760 ohm with 1.2 pF a side, so the model's second pole sits at its
   own output node and moves with the load of each position.

Input capacitance
   The input pairs load each virtual ground with about 1.9 pF, and their gate-drain capacitance to
   the opposite output, 19 fF, shows as 8 pF at low frequency by the Miller effect. The model
   carries both, fitted from the input currents of the same two runs, because 1.9 pF beside the
   9 pF integrating capacitors moves the loops' feedback factor.

Transfer of the faulted op-amp
   With the feedforward gates exchanged, the DC transfer folds back beyond 0.4 V of drive and the
   fit of the swing failed on a transfer that does not rise. The fit now keeps the points outward
   from zero while the incremental gain stays above a tenth of its value there. The same fault
   gives a negative gate-drain capacitance, since the pairs then bridge to the output on their own
   side, and the fit allows that sign.

DC steps in the control section
   Vectors made after an analysis belong to its plot, so the stepped DC transfer could not index
   them and its ``wrdata`` refused a plot without a scale. Each step's op now echoes one line of
   the record.

Records of the model against level
   After the figure parser was shared, model/agree.py still read the spectrum post's lines of the
   IIP3 record with a pattern that was no longer defined, so ``make model-records`` would have
   stopped at its first level. It reads them with the shared parser.

Tuning loop
-----------

Mirror into the replica bank
   The first V-to-I held Vr across Rr with an amplifier and copied the current into the bank
   through a PMOS mirror matched to 0.1%. A pfet_01v8 of that size needs 1.65 V of source-gate
   voltage at 40 uA, more than the supply at ss_cold, and an lvt mirror needs an lvt input pair
   at 0.4 V on the 10 and 40 kohm nodes, whose poles with the mirror's 20 pF gave 20 to 25
   degrees of margin and a ringing start-up. Rr now sits in the source of the small PMOS that
   feeds the bank, and a two-stage amplifier with Miller compensation and a nulling resistor holds
   that source at vdd - Vr, so the bank takes Vr / Rr with no mirror (61 to 70 degrees).

Kick of the latch on k Vr
   A strong-arm latch with large inputs, fed through the followers, pulled k Vr (60 kohm of source)
   down by 0.4 V at each latch, so every decision was 1. A cascoded preamplifier now sits in front
   of a small strong-arm.

Drift of k Vr
   Above about 1 MHz k Vr moves with its follower's source, because the follower's well is on its
   source, and the preamplifier's steering raised it by 7 mV (1.2%). 4 pF of MIM on k Vr holds it
   within 0.1% and still settles in 250 ns.

Follower lag
   Followers in strong inversion at 40 uA lagged the ramp by 3 ns, and with their wells on vdd
   they loaded the ramp with 17% of their gate capacitance. They are wide devices in weak inversion
   at 80 uA on their own wells, and the lag is within 0.1% of RC.

Latch offset at ff_cold
   The latch outputs drove NAND gates whose Miller load depended on the last decision, and a fast
   clock and a wide tail pumped internal nodes 0.7 V above vdd, which offset the decision by up to
   70 mV at ff_cold. Inverters now buffer both outputs into a NOR set-reset latch, with a 2/0.5
   tail, and the offset is within 3 mV at every corner.

Supply reference of the bench's decision level
   rctune_block took vdd from ``@vvdd[dc]`` before any analysis, which reads 0, so a decision of
   10 uV counted as 1 and broke the search at ss_cold. The level now comes from an operating point.

Truncation tolerance in the calibration bench
   At the default ``trtol`` the steps across the clock edges of the whole loop reached 0.5 ns. At
   ff_cold the start-up count jumped back to 79 once, so no code was loaded within the run, and
   at ss_hot the latch set the wrong way with the ramp 14 mV above k Vr, so the search returned 3
   for 4. Both were right with 0.1 ns steps. The calibration and power-down benches set
   ``trtol=1``, which gives the right decisions and count at every corner for about 1.8 times the
   run time. rctune_block drives the loop from PWL sources, whose corners place steps at every
   edge.

Power-down current
   With only the bias lines pulled to vdd, the CMFB line of each op-amp climbed through
   subthreshold current for tens of microseconds after pd rose, and the feedforward tails under
   it drew 6.4 uA one microsecond after pd and 0.24 uA after 30 us. The bias block now pulls the
   five CMFB lines to vdd too, which gives 0.5 uA one microsecond after pd.

Calibration without a reference
   A calibration starts on the release of rst_n, and the chip's reference may come up later. The
   design review's runs of the calibration deck found code 12 at tt with iref switched on after the
   MSB trial, and 15 with no iref (about 4% low), 29 at ss_cold and 20 at ff_hot, where 3 or 4 is
   right. Each search ran whole, so cal_done rose on each of these codes. cal_reference on the
   design before the check, with the bandgap's 1 Mohm left in place, marked 25 with the reference
   missing and 28 with it arriving at 2.6 us, against 13. boclin_refcheck now compares a copy of one
   finger of the reference diode with a res_high_po pull-up while the loop is on, and drives ref_ok
   into the register. The register takes it through two flops, and any period of a calibration
   without a valid reference sends the sequencer back to the start of its 80-period count with the
   code and cal_done untouched. A search therefore starts only after 80 periods of valid reference,
   and loads only if the reference stayed through its last decision. The calibration runs by itself
   once the reference is there, and takes one period more than before (131 at tt), for the
   synchroniser.

   cal_reference runs boclin_control and the bias block from the release of rst_n three times,
   with the reference present, missing, and switched on at 2.6 us, after the MSB decision. At tt
   the loop loads 13 with the reference present. With it missing nothing is loaded in 136
   periods, and the code stays 12 with cal_done low. With it late, the calibration runs again and
   loads 13 with cal_done high 130 periods after it arrives. The same runs at ss_cold and ff_hot,
   outside CI, load 27 and 4 and mark no false code either. The three transients took 6.7 to 9.5 CPU
   minutes at tt in four runs under changing load, 5.8 at ss_cold and 7.5 at ff_hot. Its
   transients take the calibration's 2 ns step bound between clock edges too. With it the bench
   gave the same figures at tt, and its three runs took 7.7 minutes beside filter_cal against 7.2
   minutes with 0.5 ns steps, within the host's spread.

   The benches that run the loop keep their figures, before and after the check, each run with
   ``signoff sim`` alone at one corner:

   ===========  =======  =========================================  =========================================
   Bench        Corner   Before                                     After
   ===========  =======  =========================================  =========================================
   filter_cal   tt       code 13, 10.108 MHz, 130 periods           code 13, 10.108 MHz, 131 periods
   filter_cal   ss_cold  code 27, 10.134 MHz, 130 periods           code 27, 10.134 MHz, 131 periods
   filter_pd    tt       0.1434 uA, wake 0.0503 us, no error        0.1435 uA, wake 0.0508 us, no error
   filter_pd    ff_hot   0.4183 uA, wake 0.0707 us, no error        0.4185 uA, wake 0.0709 us, no error
   filter_tran  tt       24.756 mW, 44.008 dB, -0.0187 dB, 14.0 ns  24.756 mW, 44.112 dB, -0.0191 dB, 14.0 ns
   ===========  =======  =========================================  =========================================

   The after runs of filter_cal and filter_pd's at ff_hot already had the calibration's 2 ns step
   bound and filter_pd's 0.2 us supply ramp, which the before runs did not.

   filter_tran's figures are power, selectivity, gain and settling, with no code error. Its
   selectivity moved by 0.1 dB although the check is off in that run. The truncation tolerance
   sets the steps on the tones, and the check's nodes change them, as other netlist changes did
   before (Run time of filter_tran, above).

Threshold of the reference check
   refcheck_dc reads a valid reference from 4.5 uA of diode current at ss_hot to 7.7 uA at
   ff_cold, and from 4.3 to 8.1 uA over the crossings (ff_hot at 1.62 V with high passives, ss_cold
   at 1.98 V), against the 1.1 to 1.4 uA that the bandgap's 1 Mohm passes with its current off.
   The pull-up and the output inverter set it, so it moves with the supply and the resistor corner
   (5.3 to 6.5 uA at tt from 1.62 to 1.98 V). The check draws 3.7 to 6.6 uA while the loop is on.
   Off, it holds ok low, and with its two inverters' PMOS at l = 0.35 um it leaks 7 pA at tt and
   0.12 nA at ff_hot. At l = 0.15 um they leaked 0.1 uA at ff_hot, a quarter of the IP's current
   in power-down there, and the resistor was then 280 kohm for the same threshold.

Logic and flow
--------------

Icarus versions
   The machine has Icarus 12 and 13. A reset driver written as ``fork ... join_none`` inside an
   automatic task stopped Icarus 12 on an internal assertion. It is now a process of its own,
   started by an event, and both versions give the same figures.

Synthesis period
   The stock flow takes the first ``-period`` of the SDC as picoseconds for ABC, so synthesis aimed
   at 20 ps. flow/config.mk set ``ABC_CLOCK_PERIOD_IN_PS`` until the flow took the project's own
   netlist (Code drivers under their load).

Slack of each corner
   The flow's metrics give one worst slack over both corners, and ``report_worst_slack -corner``
   is refused (STA-0562). flow/corner_slack.tcl writes ``report_checks -corner`` for each corner
   after the final report, and flow/run.py reads those.

Slow corner
   At 1.60 V the kit's cells are slower at -40 C than at 100 C (dfrtp_1 clock to output 0.594
   against 0.572 ns), so the slow library is ss_n40C_1v60. The fast one is ff_n40C_1v95, the
   kit's highest supply, 30 mV under the specification's 1.98 V.

Removal at the fast corner
   After the clock tree the removal check from rst_n read -0.374 ns at the fast corner. Timing
   repair after the tree, with ``HOLD_SLACK_MARGIN`` at 0.1 ns, added one delay buffer on rst_n.

Flow's run folder
   The flow's steps write into make's working folder, and FLOW_HOME is writable here. flow/run.py
   runs the flow's Makefile from the run folder, and drops MAKEFLAGS and MAKELEVEL so that an outer
   make does not reach it.

Die of the tuning logic
   With the SAR and sequencer the flow stopped at 107.5% utilisation in the 60 by 60 um die
   (GPL-0301). The logic with its 23 flops, 19 output drivers and repair buffers needs about
   1600 um2, and the die is 80 by 80 um with the core from 10 to 70 um, at 50%.

Power-domain cells in synthesis
   ABC mapped plain gates onto the kit's lpflow isolation cells, which belong to power domains and
   would have put two unusual cells into the transistor netlist. rtl/synth.tcl excludes lpflow and
   probe cells, as the kit's own flow configuration does.

Icarus 13
   Icarus 13 refused a bench process that used a variable before its declaration, which Icarus 12
   compiled. Declarations come first, and both versions give the same figures.

Recovery of the reference synchroniser
   Both flops of the reference check were first reset from rst_n and pd. The flow then read
   -0.143 ns of recovery slack at the fast corner, because a release that the host times half a
   period after the rising edge meets the second flop's falling edge. The second flop now has no
   reset. It follows the first flop's reset at its next edge, and the sequencer is idle until
   then. Yosys maps it as dfxtp_1 behind a clock inverter, and the flow closes with 7.32 ns of
   setup and 0.092 ns of hold slack and no routing violation.

Loss in the last period of a window
   logic_bench's first cases of a lost reference placed the loss anywhere in a bit's window and
   never in its last period, so a register that loaded without checking the reference passed.
   In the reference-loss cases the loss in a window now falls in its last period, and the bench
   requires a latch without its reference at every bit. A register that loads without the check,
   or that takes the reference through one flop, fails it.

Kit cells of the larger logic
   With the reference check ABC mapped the logic onto another mix of kit cells, 34 types of which
   ten were not used before. The cell entries of signoff/boclin.toml and filter_tran's cell list
   follow the gate netlist, and the decision's flop in the RTL benches keeps its own entry.

Matched resistors
-----------------

Resistor width
   At 1.41 um the body mismatch of res_high_po set the match of two paths. The filter's
   resistors are now 5.73 um wide, the widest of the kit's fixed widths, which divides the body
   term by 4.1 at the same resistance. Each is three equal segments in series. The loop's Rr,
   its divider and the string of its current source use the segments of the filter's 5 kohm
   resistors (6 for Rr, 24 and 36 for the divider, 24 for the string), so that Rr keeps the
   filter's share of head and body. The loop's preamplifier loads and its nulling resistor stay at
   1.41 um, where a wide device would only slow them. The kit that the benches load gives the body
   2.06% / sqrt(w l) and each head 6.3% / sqrt(w), against the 3.55% and 7.61% of the kit's
   reference model files.

Segment lengths
   The segment lengths come from the kit's head (345.8 ohm over the width plus 0.156 um, once per
   device) and body (325 ohm per square over the length plus 0.247 um and the width less 1 nm),
   which synth/ladder.py models. One ngspice operating point of w = 5.73 um, l = 28.1 um at 30 C
   reads 1666.86 ohm at tt, 1893.24 at ss with the high sheet and 1424.75 at ff with the low one,
   as the model does to 0.01 ohm. The fet corners also move the poly's width by 11 nm, which moved a
   1.41 um resistor by 0.78% and moves a 5.73 um one by 0.19%.

Lag of the segments
   The kit lumps each segment's capacitance at its two ends (0.106 fF/um2 over its length and
   2.08 um of heads, with no edge term in the model that the benches load), so three segments
   show 8/9 of a line's w R C / 6, 0.139 degrees at 9.44 MHz for 5 kohm with its 55 fF. With the
   old leads this lag would move the ideal ladder's response by up to 0.09 dB. Each bank's lead
   now also carries the lag of the state branches into it, weighted by their conductance since the
   states peak alike, 9.5 to 26.3 ps on top of the 350 ps. The ideal ladder with the lag and these
   leads lies within 0.008 dB of the ladder without either. filter_ac gives 0.559 dB of ripple at
   tt against 0.5585 dB before, and the worst op-amp and CMFB margins are 76.4 and 70.3 degrees
   (77.1 and 69.9 before).

Area
   Each path's resistors, both sides, take 6,503 um2 of drawn body against 386 um2 at 1.41 um. The
   loop's segments take 14,512 um2 against 867 um2.

Codes and cutoff at the corners
   The search's codes did not move: 13 at tt, 28 at ss_cold, 4 at ss_hot, 27 at ff_cold and 3 at
   ff_hot. Against the 1.41 um resistors the new ones lie 0.6% higher at ss and 0.6% lower at ff,
   from the poly's width, so ff_hot at code 3 rose from 10.13 to 10.19 MHz. The loop loaded 13,
   27, 4, 27 and 4 in filter_cal (26 at ff_cold before), and the cutoff at the loaded code lies
   from 9.84 MHz at ff_hot to 10.13 MHz at ss_cold, against 9.79 to 10.24 MHz before. The noise
   at ss_hot is 170.3 uVrms against 168 before.

Mismatch rows
   Twenty fixed-seed samples at tt with the extracted op-amp, before and after:

   ================================  =====================  ======================
   Row                               1.41 um                5.73 um, 3 segments
   ================================  =====================  ======================
   cutoff (cutoff_mismatch)          9.89 to 10.13 MHz      10.10 to 10.12 MHz
   ripple (ripple_mismatch), worst   0.60 dB                0.58 dB
   output offset, 3 sigma            18.6 mV                14.0 mV
   loop threshold (cal_threshold)    -0.67 to +0.70% of RC  -0.25 to +0.39% of RC
   ================================  =====================  ======================

   The after column is the sign-off run of the present design (``signoff run signoff/boclin.toml``
   on a clean clone), the before column that of release 2. Every sample keeps code 13, where three
   of the 20 went to 14 before. The loop threshold's sigma fell from 0.35 to 0.18%, and its nominal
   value at tt is +0.037% against +0.012%. The offset comes from the op-amps. It read 18.3 mV on
   the new resistors with the old code drivers, and 14.0 mV with the sized drivers, because a
   netlist with other devices draws other mismatch for each sample.

CI time
-------

Whole run
   The clean-clone ``.ci/run`` with an empty HOME took 29 min 43 s on 8 cores at release 2. With
   the register from its RTL in filter_cal and filter_pd, the shorter filter_tran, the search of
   rctune_block from the settled loop and the matched resistors, it took 21 min 7 s, of which the
   sign-off of signoff/boclin.toml took 17.5 minutes for its rows and 1.4 minutes for the planted
   faults, and that of signoff/boclin_opamp.toml 1.5 minutes after it. The planted op-amp and
   CMFB faults now run the loop margins at tt alone (opamp_pm_tt and cmfb_pm_tt), two runs each in
   place of ten, which they fail at -76 and 40 degrees, and ``make signoff`` runs the two
   configurations side by side. The run then took 19 min 55 s. The rows take about 138 CPU minutes,
   so a machine with fewer cores would take longer. filter_tran (five runs of up to 8 minutes under
   that load), rctune_block (25 runs) and filter_cal are the largest parts.

   Later clean-clone runs of the whole CI, each with SIGNOFF PASS on both configurations, took
   20 min 19 s and 22 min 59 s. The last, after
   filter_tran's power-up and tones were split (Run time of filter_tran), took 35 min 41 s and
   168 CPU minutes while four other ngspice runs held half the cores throughout, against 123 CPU
   minutes for the run before it. Its sign-off of signoff/boclin.toml took 31.8 minutes for the
   rows and 2.7 for the planted faults. No run of the present tree on an idle machine is recorded
   here.

Code search without a reload
   ``alterparam`` takes effect only through ``reset``, which parses the whole netlist again, and
   the search did that up to eight times a run. The search now sets each code by ``alter`` on the
   five sources ahead of the code drivers (benches/set_code.inc). filter_ac took 21 s of CPU at tt
   against 27, with the same code and figures to the last digit. The decks now keep their save
   lists after the search, which ``reset`` used to drop, so filter_noise saves every vector before
   ``.noise`` (it read nothing at first), and filter_hd3 sets its tone with ``alter`` too, since a
   ``reset`` would put the code back to the deck's default.

Code search from a first guess
   The bisection over 32 codes took five cutoffs and then two more for the nearer code. The
   search now takes the cutoff at code 16, guesses the crossing from the banks' 1/(C0 + code Cu)
   with C0 = 28.2 Cu, and walks from there to the two codes around 10 MHz, which took three
   cutoffs at tt and ff_hot and four at ss_cold. It chose the same code with the same cutoff at
   those corners and in all 20 mismatch samples at tt, and filter_cal's fractional code at tt is
   unchanged (13.365).

filter_tran's search on the filter
   filter_tran searched through boclin with the register's kit cells, and its eight operating
   points took 253 s at tt, most of the run. benches/filter_tran.py now runs filter_ac's deck on
   the filter for the code (15 s), then boclin's transient with that code written. The transient's
   sources start from zero at t = 0, where the search's DC values had started it from a powered
   circuit, which changes neither its steps (3513 accepted) nor its figures: at tt the codes,
   power (24.756 mW) and settling (0.0140 us) are the same, gain -0.0187 against -0.0189 dB and
   selectivity 44.008 against 44.007 dB. The transient alone took 190 to 305 s of CPU at tt in
   runs of the same deck, as the machine's other load changed, so CPU minutes here carry about
   that spread.

Step bound of filter_iip3
   filter_iip3 held its 3 us two-tone transient to 0.2 ns, 122 points a period of the 41 MHz
   tone. With 0.4 ns the IIP3 moved from 34.796 to 34.789 dBV at tt and from 33.556 to
   33.526 dBV at ff_hot, and a run took 86 s of CPU at tt against about 120.

Step bound of the calibration
   The calibration's transient took its 0.5 ns time step as the step bound too, so every clock
   period held about 44 steps between its edges, where only the ramps move. With a 2 ns bound and
   ``trtol=1`` kept for the edges, the loop loaded the same code in the same 130 periods at tt,
   ss_hot and ff_cold, with the same cutoffs, and a run took 114 to 141 s of CPU against about 160.

Supply ramp of filter_pd
   filter_pd ramped its supply over 1 us and released rst_n at 1.2 us, although it judges nothing
   before the write, and the ramp held about a sixth of its steps. A 0.2 us ramp with rst_n
   released at 0.5 us moves the whole sequence 0.7 us earlier and leaves every figure in place:
   pd_current 0.1434 and 0.4184 uA, wake 0.0503 and 0.0700 us (0.0707 before) at tt and ff_hot,
   with the same codes and flags. A run took 135 s of CPU at both corners.

Register from its RTL in filter_cal and filter_pd
   Both benches spent nearly all their time on the register's kit cells, about 1500 transistors
   solved at every step of a long transient. They now run rtl/boclin_tune.sv in Icarus through
   ngspice's d_cosim (benches/boclin_cosim.inc). rtl/json_to_spice.py writes the RTL's bridges and
   the gate netlist's own output drivers from the same Yosys netlist into
   build/rtl/boclin_tune_cosim.spice, so the drivers follow any change of those cells. filter_tran
   keeps the kit cells and judges the code path at every corner. The decision from boclin_rctune
   goes into a kit flop clocked on the falling edge of clk, half a period after sample rose, so
   the RTL has it before the rising edge on which the gate netlist uses it. The latch thus has
   12.5 ns to resolve instead of nearly a period.

   CPU minutes of one corner, kit cells against RTL, on a machine shared with other runs:

   ==========  ======  =========  ===
   Bench       Corner  Kit cells  RTL
   ==========  ======  =========  ===
   filter_cal  tt      14.4       2.2
   filter_cal  ff_hot  22.3       2.3
   filter_pd   tt      13.3       1.4
   filter_pd   ff_hot  13.9       1.7
   ==========  ======  =========  ===

   The RTL runs took 1.5 to 2.1 minutes for filter_cal and 1.3 to 1.9 for filter_pd at the other
   corners. filter_cal loads the same code in the same 130 periods at all five corners as the
   kit-cell sign-off run, and its cutoff, ripple and fractional code are equal to the last digit
   at tt and ff_hot. In filter_pd the codes, cal_done and the loop's state are the same. The
   wake time moves by up to 1.6 ns (0.0716 against 0.0700 us at ff_hot), which is the spacing of
   the record's points, and the power-down current is 1.2% lower at tt and 2.9% lower at ff_hot
   (0.144 against 0.146 uA, 0.416 against 0.428 uA). The RTL leaves out the leakage of the
   register's gates, which the gate netlist alone gives as 3 nA at tt and 18 nA at ff_hot with its
   drivers.

Step bound of filter_pd
   The 0.5 ns bound was for the kit cells. With the register's edges as events a 5 ns bound gives
   the same codes and current and a wake time within 2 ns, in 1.7 instead of 2.8 minutes at
   ff_hot. The calibration keeps its steps and ``trtol=1``, which the latch's decisions need.

Time unit of the RTL image
   Icarus's default timescale is 1 s, and d_cosim advances it in steps of the image's time
   precision, so the register never left time 0 and its outputs stayed low. The Makefile compiles
   the image with a timescale of 1 ns / 1 ps from a command file.

One analysis a run
   An ``op`` ahead of the transient left the register dead in the transient, with "This VVP
   simulation has already run and can not be reused", since Icarus starts once in an ngspice run.
   The decks with d_cosim run one transient, and filter_cal's AC stays in its own deck.

Posts as scripts
   The posts ran ``python3 benches/spectrum.py``, which broke once spectrum.py took its printing
   from benches/figures.py, since a script has no package above it. Every post and model/agree.py
   now run it as ``python -m benches.spectrum`` from the build's environment, as the command
   benches run theirs. ``make tt`` caught it.

Case of the image's path
   ngspice lowers the case of a model's strings, so an image under a path with capitals was not
   found. The run printed only "Unable to open input file" and the register's outputs stayed
   low. signoff links a deck's $ROOT files into the run folder, and benches/decks.py does the same
   for a command bench's decks, fails on a missing file and counts that message as a failure.

Operating point with the RTL
   d_cosim runs nothing at the operating point, so the register's outputs start low, with the
   loop on, its ramp free and code 0 on the lines. The calibration bench's operating point then
   needs gmin stepping, and the RTL resets 0.5 ns into the transient, which turns the loop off
   and clears its latch 100 ns before rst_n is released. filter_pd starts from a supply at 0 V,
   where low outputs are the reset state.

Open targets
------------

These plan targets are not rows and are not met yet. The rows hold without them. The figures are
from opamp_block (``make blocks``, the same bench at the other corners and ``make crossings``),
and doc/corners.rst has them in full.

- The op-amp's DC gain in place is 43.1 dB at ff_hot and 39.9 dB at ff_hot with vcm at 0.55 V,
  against 50 dB, and 51.0 dB at tt against 55 dB. The input pair's output conductance at 85 C
  sets it, and a longer pair costs unity-gain frequency.
- The loop's unity-gain frequency in opamp_block is 472 MHz at tt and 394 MHz at ff_hot after
  extraction (625 and 509 MHz on the schematic), against 1 GHz. It was 889 MHz at tt with the
  pfet_01v8 pairs at 0.15 to 0.18 um, and fell as the pairs became longer lvt devices. The
  margins and the ripple hold.
- The integrator lags 0.67 to 1.40 degrees at 9.4 MHz after extraction, against the window of
  0.3 degrees of lead to 0.7 degrees of lag.
- The output common mode of opamp_block lies from 21 mV below to 5 mV above vcm at the five
  corners, and from 42 mV below to 11 mV above it over the 200 mismatch samples at the cold
  corners, against 15 mV.
- The plan's budget for the self-tuned cutoff does not close for a die that lies between two
  codes. At the five corners the 10 MHz code moves against the loop's threshold by 2.6% of RC
  from ss_cold to ff_hot (filter_cal's exact_code against rctune_block's threshold_code), so such
  a die can reach 2.9% at the cold corners before the loop's own error, which is up to 0.7% over
  20 samples at tt. The five corners themselves land within 2.4% (cal_cutoff). The in-place gain
  and integrator-phase targets above are the levers.
