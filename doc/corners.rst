Corners, crossings and mismatch
===============================

The five corners of the sign-off run hold process, supply, temperature and passives together
in the pairings that bound each figure. The ranges of the specification allow other pairings,
so each block's shortest bench (filter_ac, filter_loops at codes 0 and 31, opamp_block, bias_dc,
capbank_ac and rctune_block) and the whole calibration (filter_cal) are also run at every
crossing below by ``make crossings``, outside CI. Its configuration is
benches/crossings.toml, which holds the specification's limits for these benches and the plan's
targets for the op-amp alone.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - Temperature
     - res, cap
     - vcm
   * - ss_cold_high
     - ss
     - 1.62 V
     - -20 C
     - high
     - 0.60 V
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - -20 C
     - low
     - 0.60 V
   * - ff_hot_1v62_low
     - ff
     - 1.62 V
     - 85 C
     - low
     - 0.60 V
   * - ff_hot_1v62_high
     - ff
     - 1.62 V
     - 85 C
     - high
     - 0.60 V
   * - ff_hot_low
     - ff
     - 1.98 V
     - 85 C
     - low
     - 0.60 V
   * - sf, fs
     - sf, fs
     - 1.80 V
     - 27 C
     - typical
     - 0.60 V
   * - tt_1v62, tt_1v98
     - tt
     - 1.62 V, 1.98 V
     - 27 C
     - typical
     - 0.60 V
   * - ss_cold_vcm055, ss_cold_vcm065
     - ss
     - 1.62 V
     - -20 C
     - low
     - 0.55 V, 0.65 V
   * - ff_hot_vcm055, ff_hot_vcm065
     - ff
     - 1.98 V
     - 85 C
     - high
     - 0.55 V, 0.65 V

Schematic
---------

.. include:: crossings_schematic.rst

Extracted core
--------------

.. include:: crossings_extracted.rst

Every crossing meets the cutoff, ripple, rejection and margin limits on both netlists. The
first-stage tail keeps at least 0.35 V and the feedforward tail 0.30 V (ss_cold with vcm at
0.65 V), against the plan's 0.17 V. The least CMFB margin is 63.9 degrees after extraction
(ss_cold_1v98, code 0), where it is 71.5 degrees on the schematic. The lowest in-place gain is
39.9 dB (ff_hot with vcm at 0.55 V). The search chose codes from 3 (ff_hot_1v62_high and ff_hot
at either vcm) to 28 (ss_cold_1v98 and ss_cold at either vcm), so the bank keeps three codes at
each end. The bias branch stays within 48.6 to 53.0 uA, and the third bank's lead at code 31 is
at most 0.47 degrees, at ss_cold with vcm at 0.65 V, where its switches have the least gate
overdrive.

The tuning loop's V-to-I amplifier keeps at least 60.7 degrees of margin (ff_hot_1v62_low), and
its ramp after the 80-period start-up lies within 0.043% of a settled loop. The floor of the
loop's threshold lies within one code of the code that the search chose at every crossing, and
on it at five of the thirteen. The calibration itself on transistors (filter_cal) runs at the
five corners only, because each run takes about ten minutes.

Op-amp at the five corners
--------------------------

The integrator's phase at the band edge is read by opamp_block against the same integrator
around an ideal amplifier, with the bank's lead resistor in place. The plan's window is 0.3
degrees of lead to 0.7 degrees of lag. The figures are from ``signoff sim signoff/boclin.toml
opamp_block --corner C``, on the extracted core and, with ``-D opamp_layout= -D
opamp_extracted=``, on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Integrator lead, extracted (deg)
     - Integrator lead, schematic (deg)
     - In-place gain, extracted (dB)
     - Loop unity gain, extracted (MHz)
     - First-stage tail at vcm 0.60 V (V)
     - Output common mode (mV)
   * - tt
     - -1.08
     - -0.82
     - 51.0
     - 472
     - 0.74
     - 590
   * - ss_cold
     - -1.40
     - -1.14
     - 55.9
     - 549
     - 0.39
     - 579
   * - ss_hot
     - -0.67
     - -0.40
     - 50.3
     - 393
     - 0.57
     - 594
   * - ff_cold
     - -1.40
     - -1.14
     - 51.5
     - 568
     - 0.92
     - 588
   * - ff_hot
     - -0.77
     - -0.49
     - 43.1
     - 394
     - 1.10
     - 605

The lag is outside the window at four corners after extraction, by up to 0.70 degrees, and
inside it at ss_hot. Lag raises the Q of the resonant loops, which is the milder side, and the
ripple stays at 0.52 to 0.58 dB at the five corners against 0.50 dB for the ideal ladder.

Mismatch
--------

``make mismatch`` runs opamp_block on the extracted core with 200 fixed-seed mismatch samples at
ss_cold and ff_cold, where the first stage's net load conductance is smallest. The gain kept its
sign in every sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - In-place gain (dB)
     - Gain sign
     - Output common mode (mV)
     - CMFB margin (deg)
   * - ss_cold
     - 51.7 to 62.6
     - +1 in all 200
     - 558 to 602
     - 75.3 to 89.7
   * - ff_cold
     - 48.6 to 54.9
     - +1 in all 200
     - 565 to 611
     - 72.5 to 87.6

Whole loop under mismatch
-------------------------

``make loop-mismatch`` runs filter_cal, the loop on transistors from the release of rst_n
through one calibration and then the filter at the code it loaded, over 10 fixed-seed mismatch
samples at ss_cold, where the search's code is 28, and at ff_hot, where it is 3. The run below
was made with ``-j 3`` and the replica whose bank takes the ramp on its switch side, with the
extracted op-amp. Each sample draws the mismatch of the loop and of the filter together, so the
search's code is that of the sample's own filter.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code loaded
     - Search's code
     - Fractional 10 MHz code
     - Cutoff at the loaded code (MHz)
   * - ss_cold, no mismatch
     - 27
     - 28
     - 27.64
     - 10.134
   * - ss_cold, 10 samples
     - 27 in nine, 26 in one
     - 28 in all
     - 27.59 to 27.77
     - 10.126 to 10.147, and 10.353 at code 26
   * - ff_hot, no mismatch
     - 4
     - 3
     - 3.49
     - 9.844
   * - ff_hot, 10 samples
     - 4 in all
     - 3 in five, 4 in five
     - 3.46 to 3.54
     - 9.832 to 9.859

At ss_cold every sample loads a code below the search's, and sample 8 loads two below, at
10.353 MHz, outside the 9.7 to 10.3 MHz of cal_cutoff. At ff_hot every sample loads 4, one above
the search's code in the five samples whose 10 MHz code lies under 3.5. The replica's unit is 3.1
to 4.3% larger than bank 3's in the filter at the five corners, which pulls the threshold
down at the high codes and up at the low ones.
