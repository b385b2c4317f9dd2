Corners, crossings and mismatch
===============================

The five corners of the sign-off run hold process, supply, temperature and passives together
in the pairings that bound each figure. The ranges of the specification allow other pairings,
so the shortest benches (filter_ac, filter_loops at codes 0 and 31, and opamp_block) are also
run at every crossing below by ``make crossings``, outside CI. Its configuration is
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

Every crossing meets the cutoff, ripple, rejection and margin limits, and both tails keep at
least 0.35 V. The lowest in-place gain is 37.6 dB (ff_hot with vcm at 0.55 V), where the input
pair has the least voltage across it. The search chose codes from 1 (ff_hot_1v62_high) to 26,
so the bank keeps range at both ends.

Op-amp at the five corners
--------------------------

The integrator's phase at the band edge is read by opamp_block against the same integrator
around an ideal amplifier, with the bank's lead resistor in place. The plan's window is 0.3
degrees of lead to 0.7 degrees of lag. The figures are from ``signoff sim signoff/boclin.toml
opamp_block --corner C`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Integrator lead (deg)
     - In-place gain (dB)
     - Tail at vcm 0.60 V (V)
     - Output common mode (mV)
   * - tt
     - -0.84
     - 50.5
     - 0.74
     - 579
   * - ss_cold
     - -1.14
     - 55.4
     - 0.40
     - 573
   * - ss_hot
     - -0.43
     - 49.8
     - 0.58
     - 580
   * - ff_cold
     - -1.17
     - 51.0
     - 0.92
     - 578
   * - ff_hot
     - -0.75
     - 40.9
     - 1.11
     - 584

The lag is outside the window at tt and at both cold corners, by up to 0.47 degrees. Lag raises
the Q of the resonant loops, which is the milder side, and the ripple stays at 0.50 to 0.54 dB
at the five corners against 0.50 dB for the ideal ladder.

Mismatch
--------

``make mismatch`` runs opamp_block with 200 fixed-seed mismatch samples at ss_cold and ff_cold,
where the first stage's net load conductance is smallest. The gain kept its sign in every
sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - In-place gain (dB)
     - Gain sign
     - Output common mode (mV)
     - CMFB margin (deg)
   * - ss_cold
     - 51.1 to 62.2
     - +1 in all 200
     - 552 to 594
     - 66.5 to 95.3
   * - ff_cold
     - 48.0 to 54.7
     - +1 in all 200
     - 556 to 600
     - 61.6 to 92.2
