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
   code through it. During the search the five code lines inside boclin are held through 1 ohm,
   and the transient opens these resistors to 1e12 ohm before the register is reset and written.

Comparisons in control lines
   A ``let`` with ``>`` stopped with "ambiguous output redirect", because the control language
   reads ``>`` as a redirect. The code checks in filter_tran compare with ``gt`` and ``ne``.

Noise measures
   ``meas`` refuses a noise plot, so the input-referred density at 1 MHz could not be read that
   way. filter_noise prints the band integral that ``.noise`` gives itself (``inoise_total``),
   which is the figure the specification asks for.

A write that changes nothing
   At tt the search picks code 12, which is the reset code, so a write of the chosen code alone
   would not show whether the write reached the banks. filter_tran first writes the complement of
   the chosen code (31 minus it), so every code line toggles, and then the chosen code, and it
   checks all three states.

Circuits
--------

PMOS threshold against length
   A pfet_01v8 diode of 4 um needs 0.84 V of source-gate voltage at 20 uA at l = 0.15 um, but
   1.22 V at 0.5 um and 1.56 V at 2 um (tt, 27 C). Every PMOS whose gate sits at vcm (input and
   feedforward pairs, the CMFB pair) is therefore kept at 0.15 to 0.18 um, where it leaves room
   for its tail at 1.62 V.

Logic netlist
-------------

Output drivers
   ``check -assert`` failed after ``iopadmap`` placed buf_2 drivers on the code outputs, because
   Yosys did not know the kit cells' pin directions. The script reads the Liberty file with
   ``read_liberty -lib`` first.
