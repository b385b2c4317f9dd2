Boclin
======

Boclin is the I-path channel-select filter of a direct-conversion 802.11a receiver, as hard IP on
sky130. It is a fifth-order, 0.5 dB-ripple Chebyshev low-pass filter with a 10 MHz cutoff, built
as an active-RC leapfrog of a doubly terminated ladder. Five fully differential integrators share
one two-stage op-amp with current-reusing feedforward compensation, after the filter in "An
Active-RC Analog Channel Selection Filter for IEEE 802.11a Wireless LAN" (Hwang and Yoo, 2006),
Sections II and III. Each integrating capacitor is a fixed MIM capacitor with a 5-bit binary bank,
so one code held in a small register retunes the filter over process, supply (1.62 to 1.98 V) and
temperature (-20 to 85 C).

```
 mixer (200 ohm per side)                                              ADC (1 pF per side)
 inp, inn ---> INT1 ---> INT2 ---> INT3 ---> INT4 ---> INT5 ---> outp, outn
                ^  |      ^  |      ^  |      ^  |      ^  |
                +--|------+  +------|--+------+  +------+  |   leapfrog coupling
                   +-----------------------------------------+
 clk, rst_n, wr, wdata[4:0] ---> boclin_tune ---> code[4:0] ---> ten capacitor banks
 iref (20 uA) ---> boclin_bias ---> five op-amps, each with its CMFB to vcm
```

Results
-------

RESULTS

Blocks
------

| Cell | Source | Function |
|---|---|---|
| boclin_opamp | cells/boclin_opamp.spice | PMOS input pair with cross-coupled NMOS loads, NMOS second stage, PMOS feedforward pair in the output branch, no Miller capacitor |
| boclin_cmfb | cells/boclin_cmfb.spice | res_high_po sense of the outputs with shunt capacitors, error amplifier against vcm, drives cmc_out |
| boclin_bias | cells/boclin_bias.spice | NMOS mirror tree, 50 uA to each op-amp from 20 uA of iref |
| boclin_capbank | cells/boclin_capbank.spice | C0 of 0.70 of nominal plus 31 unit capacitors in binary groups, NMOS switches on the virtual-ground side |
| boclin_filter | cells/boclin_filter.spice | five integrators, ten banks, the resistors and the bias, with the code as five pins |
| boclin_tune | rtl/boclin_tune.sv | code register, reset to 12, written on clk while wr is high |
| boclin | cells/boclin.spice | the whole IP, boclin_filter with the kit-cell netlist of boclin_tune |

The resistor and capacitor values come from the ladder synthesis in synth/ladder.py, which writes
cells/boclin_filter_values.spice. R is 5 kohm per side, with the mixer's 200 ohm absorbed into the
input resistors, and the states are swing-scaled on the capacitors.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | signal from the mixer, common mode at vcm |
| outp, outn | output | to the ADC, 0.5 V peak differential |
| vcm | input | common-mode reference, 0.60 V (0.55 to 0.65 V) |
| iref | input | 20 uA bias current into the pin |
| clk, rst_n, wr, wdata0 to wdata4 | input | code register: asynchronous reset to code 12, write on the rising clk edge while wr is high |
| vdd, vss | supply | 1.62 to 1.98 V, shared by the logic |

Code 0 gives the highest cutoff. The host chooses the code whose cutoff is nearest 10 MHz. Each
bench makes the same choice by a bisection on the AC response inside the deck.

Use
---

The project needs ngspice, Yosys with read_slang, the sky130A kit under $PDK_ROOT (default
/opt/pdk), Python 3 with venv, and `signoff`, the sign-off command of this workplace, which runs the
benches at every corner and judges the figures against signoff/boclin.limits.toml. Only a last
line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

| Command | Does |
|---|---|
| `make tt` | builds the register netlist and the probed filter, and runs every filter bench at the typical corner on the schematic, printing its figures |
| `make test` | runs pytest and then `signoff run` on every configuration in signoff/ |

Both make a Python environment in build/venv with the packages of requirements.txt on first use.
`.ci/run` installs the system packages, prints the pending list and runs `make test`.
