Boclin
======

Boclin is the I-path channel-select filter of a direct-conversion 802.11a receiver, as hard IP on
sky130. It is a fifth-order, 0.5 dB-ripple Chebyshev low-pass filter with a 10 MHz cutoff, built
as an active-RC leapfrog of a doubly terminated ladder. Five fully differential integrators share
one two-stage op-amp with current-reusing feedforward compensation, after the filter in "An
Active-RC Analog Channel Selection Filter for IEEE 802.11a Wireless LAN" (Hwang and Yoo, 2006),
Sections II and III. Each integrating capacitor is a fixed MIM capacitor with a 5-bit binary bank,
so one code held in a small register retunes the filter over process, supply (1.62 to 1.98 V) and
temperature (-20 to 85 C). An on-chip RC tuning loop finds that code itself after reset or on
request, by timing the charge of a replica bank through a replica resistor, and a power-down mode
turns every analog block off for the radio's sleep states while the register keeps its code.

```
 mixer (200 ohm per side)                                              ADC (1 pF per side)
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
```

Results
-------

doc/datasheet.rst is the reference manual of the IP, with every row at every corner, the code
tuning table, group delay, IIP3 against level, supply rejection and distortion, and the model's
parameters. Its tables are written by doc/datasheet_tables.py from the runs named below.

The extracted figures come from the run `signoff run signoff/boclin.toml` that `make test` makes,
with the drawn op-amp and its CMFB extracted by Magic in all five integrator positions and the
bias, banks, resistors and kit cells as schematics. signoff labels such a mixed run "on the
schematic" in its table. The schematic figures come from `make schematic`, the same benches with
the op-amp's schematic. The model figures come from `make model-records`, the filter with the
op-amp macromodel (model/boclin_opamp.va) fitted at each corner. The schematic and model columns,
and the tables of doc/datasheet_figures.rst, are from runs made before the resistors were widened
to 5.73 um and the code drivers were sized for twenty banks; the extracted column is from the
sign-off run of the present design, and doc/design_notes.rst (Matched resistors) gives how the
widening moved the figures. Each figure is the worst over
the five corners, with the corner where it was found. The corners are tt (1.80 V, 27 C), ss_cold
(1.62 V, -20 C, passives low), ss_hot (1.62 V, 85 C, passives high), ff_cold (1.98 V, -20 C,
low) and ff_hot (1.98 V, 85 C, high).

| Figure | Limit | Model | Schematic | Extracted | Bench |
|---|---|---|---|---|---|
| -3 dB cutoff | 9.7 to 10.3 MHz | 10.17 MHz (ff_hot) | 10.11 MHz (ff_hot) | 10.19 MHz (ff_hot) | filter_ac |
| ripple, 100 kHz to 0.8 of the cutoff | 1.0 dB or less | 0.60 dB (ff_hot) | 0.56 dB (ss_cold) | 0.58 dB (ss_hot) | filter_ac |
| rejection at 20 MHz | 40 dB or more | 44.0 dB (ff_hot) | 43.9 dB (ff_hot) | 43.7 dB (ff_hot) | filter_ac |
| rejection at 40 MHz (stretch) | 70 dB or more | 74.1 dB (ss_cold) | 74.4 dB (ss_cold) | 74.1 dB (ff_hot) | filter_ac |
| cutoff, 20 mismatch samples at tt | 9.7 to 10.3 MHz | | 10.07 to 10.14 MHz | 10.10 to 10.12 MHz | filter_ac |
| ripple, 20 mismatch samples at tt | 1.0 dB or less | | 0.54 dB | 0.58 dB | filter_ac |
| output offset, 3 sigma of 20 samples (untrimmed) | none | | 14.4 mV | 14.0 mV | filter_ac |
| op-amp loop phase margin, codes 0 and 31 | 55 degrees or more | | 77.4 degrees (ss_hot) | 76.4 degrees (ss_hot) | filter_loops |
| CMFB loop phase margin, codes 0 and 31 | 55 degrees or more | | 78.0 degrees (tt) | 70.3 degrees (tt) | filter_loops |
| input noise, 10 kHz to 10 MHz | 200 uVrms or less at 85 C | | 167 uVrms (ss_hot) | 170 uVrms (ss_hot) | filter_noise |
| out-of-band IIP3, 20 and 41 MHz at -10 dBV | 10 dBV or more (19 stretch) | 31.4 dBV (ff_hot) | 33.9 dBV (ff_hot) | 33.6 dBV (ff_hot) | filter_iip3 |
| power | 30 mW or less at tt | | 24.8 mW | 24.8 mW | filter_tran |
| 20 MHz blocker against the 1 MHz tone | 40 dB or more at tt | | 43.9 dB | 44.0 dB | filter_tran |
| gain at 1 MHz | -0.5 to 0.5 dB | | -0.17 dB (ff_cold) | -0.17 dB (ff_cold) | filter_tran |
| output settling after the supply ramp | 5 us or less | | 0.022 us (ff_hot) | 0.024 us (ff_hot) | filter_tran |
| code lines wrong after reset or a write | none | | 0 | 0 | filter_tran |
| cutoff with the model against the transistors | 2 % or less | 0.32 % (ff_hot) | | | model_agree |
| testbench failures, unknown outputs after reset | none | | | 0, 0 | logic_bench |
| setup and hold slack, slow and fast corners, 5% derate | 0 ns or more | | | 7.35 ns, 0.109 ns | logic_flow |
| violations after detailed routing | none | | | 0 | logic_flow |
| op-amp core area (stretch) | none | | | 16,999 um2 (74.4 by 228.5 um) | lvs |

The tuning loop and power-down rows are the project's own, in signoff/boclin.toml, and come from
the same sign-off run, with the loop as schematics and the register from its RTL in Icarus behind
its kit-cell output drivers. The power-down current and wake figures are from filter_pd at the five
corners after its window was moved off the clock's restart (doc/design_notes.rst).

| Figure | Limit | Extracted | Bench |
|---|---|---|---|
| cutoff at the code that the loop loaded | 9.7 to 10.3 MHz | 9.84 (ff_hot) to 10.13 MHz (ss_cold) | filter_cal |
| loop's code against the code nearest 10 MHz | 1 code or less | 1 (ss_cold, ff_hot) | filter_cal |
| clock periods from the release of rst_n to cal_done | 160 or less | 130 | filter_cal |
| loop threshold against its design value, 20 samples at tt | 1% of RC or less | -0.25 to +0.39% | rctune_block |
| loop threshold against its design value at tt | 1% of RC or less | +0.037% | rctune_block |
| V-to-I amplifier phase margin | 55 degrees or more | 61.0 degrees (ss_cold) | rctune_block |
| ramp after the 80-period start-up against a settled loop | 0.1% or less | 0.003% (ss_hot) | rctune_block |
| supply current with pd high, clock stopped | 5 uA or less at tt | 0.14 uA (0.42 uA at ff_hot) | filter_pd |
| outputs within 5 mV after pd falls | 5 us or less | 0.071 us (ff_hot) | filter_pd |
| code changes, cal_done or loop state wrong through power-down | none | 0 | filter_pd |

The search chose code 13 at tt, 28 at ss_cold, 4 at ss_hot, 27 at ff_cold and 3 at ff_hot, and
the loop loaded 13, 27, 4, 27 and 4.
filter_ac and filter_noise drive the code pins of boclin_filter from the register's own code
drivers (buf_8 on bits 0 to 2, buf_12 and buf_16), sized for the twenty banks of an I and Q pair.
filter_tran runs filter_ac's search on the filter first, then the whole of boclin from a supply
ramp with rst_n held low, and writes the complement of the chosen code and the code itself through
the register, and checks the five code
lines at the banks after each step. The outputs follow vcm through the 1 us ramp, so they are
within 5 mV of their final level 8 to 24 ns after its end. Beside that transient, in a second
ngspice, the filter alone runs at the chosen code from its operating point with the 1 MHz tone and
the 20 MHz blocker, which give the gain and the selectivity.

model_agree fits the macromodel at each corner from the worst-loaded integrator with the
extracted op-amp, and runs filter_ac with the model in all five positions at the code that the
transistors chose. The logic figures are not a netlist's: logic_bench is Icarus on the RTL, and
logic_flow is the kit's OpenROAD flow (flow/run.py), which routes the register, SAR and sequencer
with a 25 ns clock, the radio's 40 MHz reference, with half of the period given to the host and
the loop on each side of the ports.

filter_cal runs boclin_control and the bias block from the release of rst_n through one
calibration, and then runs filter_ac's search and the filter at the code that the loop loaded, so
the filter stays out of the transient. rctune_block drives the loop alone through one search from
PWL sources and finds its threshold by timing the window, over 20 mismatch samples at tt. filter_pd
runs the whole of boclin, writes a code, starts a calibration, raises pd during its start-up with
the clock stopped, and wakes it again. Both run the register from rtl/boclin_tune.sv in Icarus
through ngspice's d_cosim, with the gate netlist's own output drivers and a kit flop on the loop's
decision (benches/boclin_cosim.inc), which takes them from about 14 to about 2 CPU minutes a
corner. filter_tran keeps the register's kit cells.

cal_reference runs the same control and bias block from the release of rst_n three times, with
the reference present, missing, and switched on after the MSB decision. It counts the codes
marked calibrated that differ from the one loaded with the reference present, the code changes
while the reference is missing, and whether the late reference's calibration loaded the right
code. refcheck_dc sweeps iref into the bias block's diode and gives the reference current at which
the loop's reference check reads a valid reference.

The crossings of the specification's ranges that the five corners leave out, the op-amp's own
figures at the corners and its 200-sample mismatch runs are in doc/corners.rst, from the schematic
and the extracted core.

![filter response at the five corners](doc/response_corners.png)

The plot is filter_ac's response at the five corners from the sign-off run, with the ideal ladder
of the synthesis (`make plots`). The ideal ladder's 0.25 dB of passband gain is the trim of the
input resistors, which centres the 1 MHz gain over the corners.

![op-amp core layout](doc/boclin_opamp_layout.png)

The drawn core is boclin_opamp with its CMFB, written by layout/boclin_opamp.py from layers of
the kit (`make layout`, picture by `make layout-plot`). The input and feedforward pairs are each
four rows of cross-coupled units with dummies at the row ends, and the diode loads, cross pair and
second stage are interdigitated about the same axis. signoff/boclin_opamp.toml checks it alone
(KLayout and Magic DRC, LVS, extraction, and the op-amp's loop margin from opamp_block at tt,
ss_cold and ff_hot). The filter benches simulate Magic's netlist after layout/merge_fingers.py has
joined each row's parallel fingers into one device, which matches the schematic's form and runs
as fast.

Blocks
------

| Cell | Source | Function |
|---|---|---|
| boclin_opamp | cells/boclin_opamp.spice, layout/boclin_opamp.py | lvt PMOS input pair with cross-coupled lvt NMOS loads, lvt NMOS second stage, lvt PMOS feedforward pair in the output branch, no Miller capacitor |
| boclin_cmfb | cells/boclin_cmfb.spice | res_high_po sense of the outputs with shunt capacitors, error amplifier against vcm, drives cmc_out |
| boclin_bias | cells/boclin_bias.spice | NMOS mirror tree, 50 uA to each op-amp from 20 uA of iref; in power-down iref is shunted to vss and every bias and CMFB line pulled to vdd |
| boclin_capbank | cells/boclin_capbank.spice | C0 of 0.650 of nominal plus 31 unit capacitors in binary groups, NMOS switches on the virtual-ground side |
| boclin_filter | cells/boclin_filter.spice | five integrators, ten banks, the resistors and the bias, with the code as five pins |
| boclin_rctune | cells/boclin_rctune.spice | the tuning loop's analog part: Vr and k Vr from one string of the filter's 5.73 um resistor segments, a two-stage amplifier holding Vr across Rr in the source of the PMOS that charges a copy of bank 3, its reset switch, followers, preamplifier, strong-arm latch and set-reset latch |
| boclin_refcheck | cells/boclin_refcheck.spice | the loop's reference check: a copy of one finger of the reference diode against a res_high_po pull-up, on only while the loop is |
| boclin_tune | rtl/boclin_tune.sv, flow/ | code register, SAR and sequencer: reset to 12, a calibration after reset and on cal that waits for a valid reference and starts again when it is lost, host writes on wr, power-down on pd, with its Icarus testbenches in benches/ and its OpenROAD flow in flow/ |
| boclin_control | cells/boclin_control.spice | boclin_tune's kit-cell netlist with boclin_rctune and boclin_refcheck |
| boclin_opamp model | model/boclin_opamp.va, model/fit.py | Verilog-A macromodel of the op-amp with its CMFB, fitted at each corner by model/agree.py |
| boclin | cells/boclin.spice | the whole IP, boclin_filter with boclin_control |

The resistor and capacitor values come from the ladder synthesis in synth/ladder.py, which writes
cells/boclin_filter_values.spice. R is 5 kohm per side, with the mixer's 200 ohm absorbed into the
input resistors, and the states are swing-scaled on the capacitors. Each resistor is three equal
res_high_po segments 5.73 um wide, for match, and the lead resistor of each bank also answers the
lag of the segments into it.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | signal from the mixer, common mode at vcm |
| outp, outn | output | to the ADC, 0.5 V peak differential |
| vcm | input | common-mode reference, 0.60 V (0.55 to 0.65 V) |
| iref | input | 20 uA bias current into the pin |
| clk | input | the radio's 40 MHz reference, which clocks the register, the loop and the host's writes |
| rst_n | input | asynchronous reset to code 12; a calibration starts on its release |
| wr, wdata0 to wdata4 | input | host write of the code on the rising clk edge while wr is high, which ends a running calibration |
| cal | input | a rising edge starts a calibration, or restarts a running one |
| pd | input | power-down, active high: bias, op-amps, CMFBs and loop off, register kept |
| cal_done | output | high when the code in use came from a whole calibration or a host write |
| code_out0 to code_out4 | output | the code in use |
| vdd, vss | supply | 1.62 to 1.98 V, shared by the logic |

Code 0 gives the highest cutoff. The loop loads the code whose cutoff lies nearest 10 MHz, within
the error that doc/datasheet.rst gives. Each bench finds that code by a bisection on the AC
response inside the deck, and filter_cal compares the loop's code with it.

Use
---

The project needs ngspice with its d_cosim library for Icarus (ivlng), Icarus Verilog, Yosys with
read_slang, Magic, netgen, KLayout, the sky130A kit under
$PDK_ROOT (default /opt/pdk), Python 3 with venv, and `signoff`, the sign-off command installed on
the machine, which runs the benches at every corner and judges the figures against
signoff/boclin.limits.toml. Only a last
line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

| Command | Does |
|---|---|
| `make tt` | builds the register netlist, the probed filter and the drawn core, and runs every filter bench, the calibration and the power-down bench at the typical corner with the extracted op-amp, side by side (filter_pd, filter_cal and filter_tran at once, the others on the remaining cores of `TT_JOBS`, all by default), printing their figures and leaving the runs in build/tt |
| `make test` | runs pytest and then `signoff run` on every configuration in signoff/ |
| `make schematic` | runs the filter benches of the specification's rows at their corners with the op-amp's schematic |
| `make crossings` | runs filter_ac, filter_loops, opamp_block, bias_dc, capbank_ac, rctune_block and filter_cal at the crossings of benches/crossings.toml and writes doc/crossings_extracted.rst (`CROSSINGS_NETLIST=schematic` for the schematic) |
| `make mismatch` | runs opamp_block with 200 mismatch samples at ss_cold and ff_cold |
| `make model-records` | runs model_agree and the model's tuning sweep, group delay and IIP3 against level at the five corners |
| `make model-fault` | fits the model at tt with the planted feedforward fault, in a patched copy of the sources |
| `make datasheet` | runs filter_psrr and filter_hd3 at tt, ss_cold and ff_hot, and filter_psrr over 10 mismatch samples at tt |
| `make plots` | redraws the datasheet's plots and writes doc/datasheet_figures.rst from the runs above |

Each makes a Python environment in build/venv with the packages of requirements.txt on first
use, KLayout's Python module among them, and `make test` and `make plots` add those of requirements-test.txt.
`.ci/run` installs the system packages, prints the pending list and runs `make test`.

`make blocks` prints the block benches at tt (opamp_block, the op-amp alone as the most heavily
loaded integrator, bias_dc, capbank_ac and rctune_block). Only signoff/boclin_opamp.toml has a row
on opamp_block, so the run of signoff/boclin.toml notes the first three as not run.
