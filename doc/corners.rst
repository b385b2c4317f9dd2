Corners, crossings and mismatch
===============================

The five corners of the sign-off run hold process, supply, temperature and passives together
in the pairings that bound each figure. The ranges of the specification allow other pairings,
so each block's shortest bench (filter_ac, filter_loops at codes 0 and 31, opamp_block, bias_dc
and capbank_ac) is also run at every crossing below by ``make crossings``, outside CI. Its configuration is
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

Every crossing meets the cutoff, ripple, rejection and margin limits on both netlists, and both
tails keep at least 0.34 V. The least CMFB margin is 62.9 degrees after extraction (ss_cold_1v98,
code 0), where it was 72.0 degrees on the schematic. The lowest in-place gain is 38.1 dB
(ff_hot with vcm at 0.55 V). The search
chose codes from 1 (ff_hot_1v62_high) to 26, so the bank keeps range at both ends. The bias
branch stays within 48.6 to 53.0 uA, and the third bank's lead at code 31 is at most 0.45
degrees, at ss_cold with vcm at 0.65 V, where its switches have the least gate overdrive.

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
     - -1.12
     - -0.85
     - 50.9
     - 410
     - 0.74
     - 591
   * - ss_cold
     - -1.41
     - -1.15
     - 55.9
     - 502
     - 0.39
     - 580
   * - ss_hot
     - -0.71
     - -0.43
     - 50.2
     - 357
     - 0.57
     - 594
   * - ff_cold
     - -1.44
     - -1.17
     - 51.4
     - 466
     - 0.92
     - 589
   * - ff_hot
     - -1.13
     - -0.81
     - 41.3
     - 312
     - 1.10
     - 609

The lag is outside the window at every corner after extraction, by up to 0.74 degrees. Lag
raises the Q of the resonant loops, which is the milder side, and the ripple stays at 0.52 to
0.61 dB at the five corners against 0.50 dB for the ideal ladder.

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
     - 73.1 to 88.9
   * - ff_cold
     - 48.4 to 54.9
     - +1 in all 200
     - 566 to 612
     - 70.4 to 86.8
