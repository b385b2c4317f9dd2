Boclin datasheet
================

Boclin is the I-path channel-select filter of a direct-conversion 802.11a receiver, as hard IP
on sky130. It is a fifth-order, 0.5 dB-ripple Chebyshev low-pass filter with a 10 MHz cutoff,
built as an active-RC leapfrog of a doubly terminated ladder, after the filter of "An Active-RC
Analog Channel Selection Filter for IEEE 802.11a Wireless LAN" (Hwang and Yoo, 2006), Sections II
and III. Five fully differential integrators share one two-stage op-amp with current-reusing
feedforward compensation and a resistive-sense CMFB. Every integrating capacitor is a fixed MIM
capacitor with a 5-bit binary bank, and one code held in a small register retunes all ten. An
on-chip RC tuning loop finds that code after reset or on request, and a power-down mode turns
every analog block off while the register keeps its code.

Function
--------

.. code-block:: text

    mixer (200 ohm per side)                                          ADC (1 pF per side)
    inp, inn ---> INT1 ---> INT2 ---> INT3 ---> INT4 ---> INT5 ---> outp, outn
                   ^  |      ^  |      ^  |      ^  |      ^  |
                   +--|------+  +------|--+------+  +------+  |   leapfrog coupling
                      +-----------------------------------------+
    clk, rst_n, wr, wdata[4:0], cal ---> boclin_tune ---> code[4:0] ---> ten capacitor banks
                                             |    ^      ---> code_out[4:0], cal_done
                     trial, reset, sample    v    | decision
                           boclin_rctune: replica bank charged by Vr / Rr, compared with k Vr
    iref (20 uA) ---> boclin_bias ---> five op-amps, each with its CMFB to vcm
    pd ---> boclin_bias, op-amps and boclin_rctune off, register kept

The filter's DC gain is 0 dB from the mixer's open-circuit voltage to the ADC input. Code 0 gives
the highest cutoff and code 31 the lowest. The register loads code 12 while rst_n is low, and a
calibration then starts by itself and loads the code whose cutoff lies nearest 10 MHz, within the
error given under Self-tuning. The host may also write a code of its own. Each bench finds the
nearest code by a bisection on the AC response, which lands on code 13 at the typical corner.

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
     - the radio's 40 MHz reference, which clocks the register, the loop and the host's writes
   * - rst_n
     - input
     - asynchronous reset, active low, loads code 12; a calibration starts on its release
   * - wr, wdata[4:0]
     - input
     - code written on the rising edge of clk while wr is high
   * - cal
     - input
     - a rising edge, taken on clk, starts a calibration
   * - pd
     - input
     - power-down, active high, asynchronous
   * - cal_done
     - output
     - high when the code in use came from a whole calibration or from a write
   * - code_out[4:0]
     - output
     - the code in use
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
     - 20 uA into a pin at 0.76 to 0.82 V, from a source whose output resistance to vdd is 1 Mohm
       or more
   * - clk
     - 40 MHz within 50 ppm, with the inputs valid from 12.5 ns after the edge and the outputs read
       by 12.5 ns before it

Every bench feeds iref from 20 uA with 1 Mohm to vdd in parallel, which stands for the bandgap
block's PMOS output and adds 0.8 uA at ss_cold to 1.2 uA at ff_hot (bias_dc at tt, ss_cold and
ff_hot puts the pin at 0.79, 0.82 and 0.76 V).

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

Self-tuning
-----------

The loop charges a copy of the third bank (Cr, with the bank's own switches and lead) from zero with
a current I = Vr / Rr for eight periods of clk, and a clocked comparator then asks whether the ramp
has passed k Vr. Rr is six of the filter's 5.73 um res_high_po segments, the segments of its
5 kohm resistors, and Vr and k Vr come from one string of the same segments, 24 and 36 of them,
so the decision is Rr Cr < 8 T / 1.5 whatever Vr, I and the comparator's reference are. The
decision tracks the filter's RC products over process, supply and temperature, and a 5-bit SAR
finds the code. The replica's fixed part is made smaller than the bank's so that the SAR's floor
becomes the nearest code.

.. list-table::
   :header-rows: 1

   * - Event
     - Effect
   * - rst_n low
     - code 12, loop off, cal_done low; a calibration starts on the first clk edge after the release
   * - cal rising
     - cal_done falls and a calibration starts; one during a calibration starts it again
   * - wr
     - the code is written and cal_done rises; a running calibration ends and loads nothing
   * - cal rising and wr in one cycle
     - the code is written, cal_done falls and a calibration starts
   * - pd high
     - the loop stops at once and loads nothing, the code and cal_done are kept; a calibration that
       was running or requested runs after pd falls
   * - end of a calibration
     - the code loads in one edge, cal_done rises and the loop turns off

A calibration takes 130 periods of clk from its first edge (3.25 us at 40 MHz): 80 periods of
start-up with the loop on and Cr held in reset, then for each bit one period of reset, eight of
integration and one in which the comparator resolves, and one more for the reference check's
synchroniser. The banks keep the old code until the last
edge, so the signal path never steps through trial codes. The loop draws 344 to 387 uA while it
calibrates and leakage only otherwise. A search that ends at code 0 or 31 loads it, and that means
the die lies outside what the bank covers.

A calibration loads only with a valid reference. boclin_refcheck compares a copy of one finger of
the reference diode with a pull-up while the loop is on, and the register samples its output
through two flops. Any period of a calibration without a valid reference sends the sequencer back
to the start of its 80-period count, with the code and cal_done untouched, so a search starts only
after 80 periods of valid reference and loads only if the reference stayed valid through its last
decision. The check reads a valid reference from 4.5 uA of diode current at ss_hot to 7.7 uA at
ff_cold of the 10 uA that 20 uA of iref gives (refcheck_dc in ``signoff run
signoff/boclin.toml``), against the 1.1 to 1.4 uA that the 1 Mohm beside iref passes with the
reference off.

The reference should be on before rst_n is released. If it is late or missing, the IP waits for
it. In cal_reference at tt, with iref switched on from the start the loop loads 13. With iref
missing it loads nothing in 136 periods and keeps the reset code 12 with cal_done low. With iref
switched on at 2.6 us, after the MSB decision of the calibration that the release of rst_n began,
the calibration runs again and loads 13 with cal_done high 130 periods after iref arrived. No bench
covers a reference that rises slowly through the check's threshold, and the host should raise cal
once its reference has settled if it cannot order the two.

The figures below are from ``signoff run signoff/boclin.toml``. filter_cal runs the loop on
transistors, with the register from its RTL behind its kit-cell drivers, from the release of rst_n
through one calibration, and then the filter with the extracted op-amp at the code that the loop
loaded. rctune_block drives the loop alone and
finds its threshold, the fractional code at which the decision changes, by timing the window. The
10 MHz code is the fractional code at which the filter's cutoff is 10 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 MHz code
     - Loop threshold
     - Code loaded
     - Nearest code
     - Cutoff (MHz)
     - Periods to cal_done
   * - tt
     - 13.37
     - 13.51
     - 13
     - 13
     - 10.11
     - 131
   * - ss_cold
     - 27.64
     - 27.19
     - 27
     - 28
     - 10.13
     - 131
   * - ss_hot
     - 3.85
     - 4.27
     - 4
     - 4
     - 9.96
     - 131
   * - ff_cold
     - 27.47
     - 27.06
     - 27
     - 27
     - 10.10
     - 131
   * - ff_hot
     - 3.49
     - 4.19
     - 4
     - 3
     - 9.84
     - 131

With the passives fixed, the loop's threshold moves by 0.002, 0.011 and 0.029 codes between 1.62
and 1.98 V at codes 4, 13 and 24 at tt (rctune_block, row rctune_supply).

The loop's threshold should lie half a code above the 10 MHz code. The threshold minus the 10 MHz
code runs from -0.45 codes at ss_cold to +0.70 codes at ff_hot. Most of that walk is the
replica's, not the op-amps'. The replica's bank takes the ramp on its switch side, so each switch
that is on rides the ramp with about 13 fF, and the replica's unit comes out 3.1% (ff_hot) to
4.3% (ss_cold) larger than bank 3's in the filter, from the charge against code over codes 0 to
31 in a deck outside CI. The threshold therefore lies below the 10 MHz code at the highest codes
and above it at the lowest. The threshold at tt is set at 13.5, which balances the worst case over
the corners. Over 20 fixed-seed mismatch samples at tt the threshold moves by -0.42 to +0.42% of
RC (0.23% sigma, ``signoff run signoff/boclin.toml``), from the comparator, the amplifier's offset
against Vr and the replica's own passives. The replica in the filter's own form, which holds its
bank as the filter does, is not built yet, and doc/corners.rst records the whole loop under
mismatch at ss_cold and ff_hot with the present one.

The same calibration at the crossings of supply, temperature, passives and vcm that the five
corners leave out (doc/corners.rst) keeps the cutoff within 9.84 to 10.15 MHz and the loaded code
within one of the search's, as below. The search's code is the one nearest 10 MHz.

.. include:: crossings_loop.rst

The budget of the cutoff after a calibration, against 10 MHz plus or minus 3%, has five terms.
One code moves the cutoff by Cu / (C0 + code Cu) with C0 = 28.2 Cu, 3.2% at code 3 and 1.78% at
code 28, and the nearest code leaves half of that. The filter moves against any replica with vcm.
Between 0.55 and 0.65 V its 10 MHz code moves by 0.20 codes at ff_hot and 0.15 codes at ss_cold,
from the search's code and cutoff at those crossings in ``make crossings`` through the same ratio,
and half of that is budgeted. The loop's systematic error is its threshold's
distance from half a code above the 10 MHz code in the corner table above. Its random error is
3 sigma of the 20 samples at tt. The drift is that of 5 K at -0.065% per kelvin.

.. list-table::
   :header-rows: 1

   * - Term
     - ff_hot, code 3 (%)
     - ss_cold, code 28 (%)
   * - quantisation, half a code
     - 1.60
     - 0.89
   * - filter against the replica, half its shift with vcm
     - 0.31
     - 0.13
   * - loop's systematic error
     - 0.64 (0.20 codes)
     - 1.69 (0.95 codes)
   * - loop's random error, 3 sigma
     - 0.69
     - 0.69
   * - drift over 5 K
     - 0.33
     - 0.33
   * - worst-case sum
     - 3.57
     - 3.73

The worst-case sum does not close at either end of the bank. At the lowest codes one code is over
3% of the capacitance and quantisation alone takes half the window, and the bank is 5-bit by
specification. At the highest codes the replica's systematic error is the largest term. The terms
are independent, so the corners' loaded cutoffs in CI lie within 9.84 to 10.13 MHz, and the whole
loop over mismatch (doc/corners.rst) within 9.83 to 10.15 MHz but for one sample at ss_cold that
loaded two codes low at 10.35 MHz.

After a calibration the cutoff follows the resistors' temperature coefficient, -0.039% per kelvin
at -20 C to -0.065% per kelvin at 85 C in the kit's res_high_po model, whose MIM capacitors have
no temperature term. At the five corners the loaded code leaves 1.4% (ff_hot) to 2.6% of room
to the edge of the 3% window, but a die between two codes may have little, so the host should
request a calibration after the temperature has moved by 5 K. A calibration takes 3.2 us and fits
between packets.

Power-down
----------

With pd high the bias block shunts iref to vss and pulls every op-amp's bias and CMFB line to
vdd, which turns off the mirrors, the op-amps' tails and their CMFB, and the loop is off. The
register keeps its code and cal_done.

The outputs are not driven in power-down, and the ADC should not sample them then or in the
first 100 ns after pd falls. In filter_pd's record at tt (``signoff run signoff/boclin.toml``,
1 pF on each output, the mixer at 0.6 V) they fall together to 1 mV within 15 ns of pd, then
drift back to the mixer's common mode through the filter's resistors, reaching 0.57 V after 1.2 us
and 0.579 V after 1.5 us. About 34 ns after pd falls they step together by +0.13 V and then
-0.39 V, with 0.6 mV between them, and from 50 ns on they lie within 5 mV of their final 0.589 V.
iref is sunk to vss, so the reference that feeds it may stay on or sleep.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - supply current with pd high, clock stopped (uA)
     - 0.144
     - 0.128
     - 0.111
     - 0.171
     - 0.416
   * - outputs within 5 mV of their level after pd falls (us)
     - 0.050
     - 0.057
     - 0.057
     - 0.063
     - 0.070

The figures are filter_pd's: boclin runs, a code is written, a calibration starts and pd rises
during its start-up with the clock stopped 50 ns later. The current is the mean into the IP's vdd
from 1.05 to 1.45 us after pd rose, up to the clock's restart, when it is still falling as the
floating nodes settle. The reference's own current is not in it, nor the leakage of the register's
gates other than its drivers, which run from the RTL there (3 nA at tt and 18 nA at ff_hot). After pd falls
the code is unchanged, cal_done is low and the loop runs the interrupted calibration again, at
every corner.

Noise, power and area
---------------------

The input-referred noise from 10 kHz to 10 MHz is 168 uVrms at 85 C (ss_hot) with the source
resistance excluded, from ``.noise`` on the extracted op-amp. The filter draws 24.8 mW at tt, 2.5 mA
in each op-amp. The drawn op-amp core with its CMFB is 74.4 by 228.5 um.

Crossings and mismatch
----------------------

The pairings of supply, temperature, passives and vcm that the five corners leave out are run by
``make crossings`` and are in doc/corners.rst with the op-amp's own figures. Every crossing meets
the cutoff, ripple, rejection and margin limits on the extracted core, and the least CMFB margin is
63.9 degrees (ss at 1.98 V and -20 C, code 0). Twenty fixed-seed mismatch samples at tt keep the
cutoff within 9.89 to 10.13 MHz and the ripple under 0.60 dB, with the untrimmed output offset at
18.6 mV (3 sigma). ``make mismatch`` runs 200 samples of the op-amp at ss_cold and ff_cold, and its
gain kept its sign in all of them.

Against the reference filter
----------------------------

Section IV and Table 1 of the reference filter paper give its measured figures in 0.18 um CMOS at
1.8 V. Its 8-bit code tunes 4.7 to 14.9 MHz, and its group delay varies by 81 ns, over a band the
paper does not state. Boclin's 5-bit code tunes 6.9 to 15.3 MHz at tt and 5.1 to 20.9 MHz over the
corners, from the model. Its group delay varies by 31 to 32 ns up to 0.8 of the cutoff and by 119 to
133 ns up to the cutoff, where the fifth-order Chebyshev response has its delay peak. The paper's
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

At a die that lies on a code boundary the self-tuned cutoff can reach 2.9% from 10 MHz at the
cold corners before the loop's random error, and the mismatch of the loop adds up to 1% of RC at
3 sigma, so such a die can fall outside the 3% window. The op-amps' spread of the cutoff sets most
of this, and it would shrink with the in-place gain and integrator-phase targets below.

The op-amp misses four of the plan's own targets, which are not rows: its in-place gain is 43.1 dB
at ff_hot against 50 dB, its loop's unity gain is 472 MHz at tt against 1 GHz, the integrator lags
0.67 to 1.40 degrees at 9.4 MHz against a window of 0.3 degrees of lead to 0.7 of lag, and the
output common mode lies 21 mV below to 5 mV above vcm against 15 mV. doc/design_notes.rst has the
reasons.
