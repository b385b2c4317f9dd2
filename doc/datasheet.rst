Boclin datasheet
================

Boclin is the I-path channel-select filter of a direct-conversion 802.11a receiver, as hard IP
on sky130. It is a fifth-order, 0.5 dB-ripple Chebyshev low-pass filter with a 10 MHz cutoff,
built as an active-RC leapfrog of a doubly terminated ladder, after the filter of "An Active-RC
Analog Channel Selection Filter for IEEE 802.11a Wireless LAN" (Hwang and Yoo, 2006), Sections II
and III. Five fully differential integrators share one two-stage op-amp with current-reusing
feedforward compensation and a resistive-sense CMFB. Every integrating capacitor is a fixed MIM
capacitor with a 5-bit binary bank, and one code held in a small register retunes all ten.

Function
--------

.. code-block:: text

    mixer (200 ohm per side)                                          ADC (1 pF per side)
    inp, inn ---> INT1 ---> INT2 ---> INT3 ---> INT4 ---> INT5 ---> outp, outn
                   ^  |      ^  |      ^  |      ^  |      ^  |
                   +--|------+  +------|--+------+  +------+  |   leapfrog coupling
                      +-----------------------------------------+
    clk, rst_n, wr, wdata[4:0] ---> boclin_tune ---> code[4:0] ---> ten capacitor banks
    iref (20 uA) ---> boclin_bias ---> five op-amps, each with its CMFB to vcm

The filter's DC gain is 0 dB from the mixer's open-circuit voltage to the ADC input. Code 0 gives
the highest cutoff and code 31 the lowest. The host measures the cutoff, or the response of a
test tone, and writes the code whose cutoff lies nearest 10 MHz. Each bench makes the same choice
by a bisection on the AC response. The register loads code 12 while rst_n is low, which is near
the typical corner's code of 11.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - input
     - signal from the mixer, common mode at vcm, 200 ohm source per side
   * - outp, outn
     - output
     - to the ADC, 0.5 V peak differential, 1 pF load per side
   * - vcm
     - input
     - common-mode reference, 0.60 V, no DC current
   * - iref
     - input
     - 20 uA bias current into the pin
   * - clk
     - input
     - register clock, 50 MHz or less
   * - rst_n
     - input
     - asynchronous reset, active low, loads code 12
   * - wr, wdata[4:0]
     - input
     - code written on the rising edge of clk while wr is high
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, shared by the logic

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -20 to 85 C
   * - vcm
     - 0.55 to 0.65 V
   * - iref
     - 20 uA
   * - clk period
     - 20 ns or longer, with the inputs valid from 10 ns after the edge and code read by 10 ns before it

The register's timing is closed in the kit's stock OpenROAD flow at its ss library at 1.60 V and
-40 C and its ff library at 1.95 V and -40 C, with a 5% derate (flow/). The kit has no fast
library above 1.95 V.

Figures
-------

The five corners are tt (1.80 V, 27 C, passives typical), ss_cold (1.62 V, -20 C, low), ss_hot
(1.62 V, 85 C, high), ff_cold (1.98 V, -20 C, low) and ff_hot (1.98 V, 85 C, high). Every
transistor figure has the drawn op-amp and its CMFB extracted by Magic, or its schematic where
the column says so, and the bias, banks, resistors and register are schematics or kit cells. The
op-amp model (model/boclin_opamp.va) is fitted at each corner from the worst-loaded integrator on
transistors. The filter with the model reaches the transistors' cutoff within 0.33% at every
corner, and it runs the long records that a sign-off run leaves out. The model has no noise, so
the noise row has no model figure.

.. include:: datasheet_figures.rst

Noise, power and area
---------------------

The input-referred noise from 10 kHz to 10 MHz is 167 uVrms at 85 C (ss_hot) with the source
resistance excluded, from ``.noise`` on the extracted op-amp. The filter draws 24.8 mW at tt, 2.5 mA
in each op-amp. The drawn op-amp core with its CMFB is 74.4 by 228.5 um.

Crossings and mismatch
----------------------

The pairings of supply, temperature, passives and vcm that the five corners leave out are run by
``make crossings`` and are in doc/corners.rst with the op-amp's own figures. Every crossing meets
the cutoff, ripple, rejection and margin limits on the extracted core, and the least CMFB margin is
64.0 degrees (ss at 1.98 V and -20 C, code 0). Twenty fixed-seed mismatch samples at tt keep the
cutoff within 9.89 to 10.14 MHz and the ripple under 0.58 dB, with the untrimmed output offset at
18.3 mV (3 sigma). ``make mismatch`` runs 200 samples of the op-amp at ss_cold and ff_cold, and its
gain kept its sign in all of them.

Against the reference filter
----------------------------

Section IV and Table 1 of the reference filter paper give its measured figures in 0.18 um CMOS at
1.8 V. Its 8-bit code tunes 4.7 to 14.9 MHz, and its group delay varies by 81 ns, over a band the
paper does not state. Boclin's 5-bit code tunes 6.7 to 14.2 MHz at tt and 4.9 to 19.4 MHz over the
corners, from the model. Its group delay varies by 31 to 32 ns up to 0.8 of the cutoff and by 119 to
134 ns up to the cutoff, where the fifth-order Chebyshev response has its delay peak. The paper's
out-of-band IIP3 is 19 dBV and its power 20 mW, against 33.6 dBV and 24.8 mW here.

Plots
-----

.. image:: response_corners.png

filter_ac's response at the code chosen at each corner, from ``signoff run signoff/boclin.toml``
with the extracted op-amp (``make plots``).

.. image:: model_cutoff_code.png

Cutoff against code at the five corners, from the model (``make model-records``).

.. image:: model_group_delay.png

Group delay over the passband at each corner's code, from the model (``make model-records``).

.. image:: model_iip3_level.png

Out-of-band IIP3 against the level of each tone, from the model (``make model-records``), with the
transistor figure at -10 dBV from the sign-off run.

.. image:: boclin_opamp_layout.png

The drawn op-amp core with its CMFB (layout/boclin_opamp.py, ``make layout-plot``).

Limitations
-----------

The HD3 of a 0.5 V peak tone at 1 MHz is -73.7 dBc at tt, -75.2 dBc at ss_cold and -62.1 dBc at
ff_hot (``make datasheet``). At ff_hot the feedforward pair has the least headroom: its gates and
drains share the common mode, and at the output's peak it keeps about 0.2 V across it.

The op-amp misses four of the plan's own targets, which are not rows: its in-place gain is 43.1 dB
at ff_hot against 50 dB, its loop's unity gain is 472 MHz at tt against 1 GHz, the integrator lags
0.67 to 1.40 degrees at 9.4 MHz against a window of 0.3 degrees of lead to 0.7 of lag, and the
output common mode lies 21 mV below to 5 mV above vcm against 15 mV. doc/design_notes.rst has the
reasons.
