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

Logic netlist
-------------

Output drivers
   ``check -assert`` failed after ``iopadmap`` placed buf_2 drivers on the code outputs, because
   Yosys did not know the kit cells' pin directions. The script reads the Liberty file with
   ``read_liberty -lib`` first.
