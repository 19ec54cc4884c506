# Dalsteer

Dalsteer is an 8-bit, 200 MS/s current-steering transmit DAC for the I/Q baseband of an automotive
V2X radio, in SKY130. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C. The code is
segmented as five thermometer bits over three binary bits. The 31 thermometer cells steer eight unit
currents each and the binary cells four, two and one. A differential latch flip-flop retimes every
cell, so all 34 switch pairs move on the same clock edge. Each output sinks up to 2 mA from a 50 ohm
load tied to VDD. GAIN2:GAIN0 set the full scale in eight equal steps of 0.25 mA and settle within
0.89 us of a change, SLEEP (registered at the rising edge) cuts every current and wakes within
0.88 us, and SIGNED takes two's complement codes (CI run of commit 4a989af, three corners;
datasheet section 4.4 gives the modes at the crossings and over mismatch too).

```
 D[7:0] --> 5-to-31 decoder --> 34-bit register --T[31:1]--+
 RST_N      (sky130_fd_sc_hd, CLK rising)         B[2:0]---+--> 34 retiming latches --> 34 switch pairs --> OUTP
 CLK ---------------------------------+                          (CLK falling)        (nfet_01v8_lvt)    OUTN
                                      +--> clock driver --CK/CKB--^                          |
 IREF --> wide-swing cascode bias --VBN/VCN--> current-source array (263 units + 97 dummies) --+
```

The current-source array and the bias are drawn by Magic scripts from the kit's device generators
and simulated from their extractions in every converter bench. The steering row of retiming
latches, switch pairs and clock driver is drawn and checked in its own configuration, but the
converter's benches still simulate its cells as schematics with estimated wire loads, because the
drawn row passes every clock edge to the outputs (section 1.6). The logic is a mapped netlist of
the kit's standard cells.

## 1. Results

### 1.1 Converter

The figures below were printed by the CI run of commit 4a989af on a fresh clone with an empty
HOME (`signoff run signoff/dalsteer.toml`) on this project's eight-core machine. Its spec check
passed all 32 rows. Its fault check failed on the gain decoder's planted patch, which still changed
the bias's netlist while the benches now simulate the drawn bias; the patch now slips the decoder in the file from which both the netlist and the drawing place it, and `signoff run signoff/dalsteer.toml --only faults` on the working tree that became the next commit read gain_fullscale at -49.99 % at slow, GAIN = 1 (12 of 24 values outside), where the planted slip is caught. The transistor
figures come from benches with the extracted array and bias and the other blocks as schematics,
and the model's from
the model run in the same sine bench with the parameters of that corner's block runs. The corners
are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high resistors and capacitors) and fast (ff, 1.98 V,
125 C, low ones). The mismatch rows take fixed-seed samples at slow (and fast for the gain), and
their column gives the worst sample or the 3 sigma bounds. The datasheet (doc/datasheet.md) holds
every row with its plots.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| SFDR at fs x 11/128 (dB) | 59.18 | 59.11 | 59.14 | at least 50 |
| SNDR at fs x 11/128 (dB) | 50.08 | 50.13 | 50.03 | none |
| Circuit-added error at fs x 11/128, circuit_error_lsb (LSB rms) | 0.033 | 0.027 | 0.036 | none |
| Circuit-added spurs, excess_sfdr_db (dB) | 69.51 | 71.65 | 68.76 | none |
| SNDR at fs x 29/64, 64 points (dB) | 49.85 | 49.87 | 49.80 | at least 48 (project's row) |
| Circuit-added error at fs x 29/64 (LSB rms) | 0.025 | 0.030 | 0.024 | none |
| SNDR at fs x 29/64, worst of three mismatch samples (dB) | | 49.61 | | at least 48 (project's row) |
| Circuit-added error at fs x 29/64, worst of three mismatch samples (LSB rms) | | 0.069 | | at most 0.15 (project's row) |
| Clock-edge spread over the 29/64 record (ps) | 1.62 | 1.65 | 1.47 | under 3 (convergence rule) |
| Start current at 1 ns against the lead-in's end, both records (%) | -0.004, -0.008 | -0.006, -0.008 | -0.002, -0.008 | within 0.1 (project's rows) |
| Start current at 29/64, worst of three mismatch samples (%) | | -0.016 | | within 0.1 (project's row) |
| Total power at 200 MS/s (mW) | 5.10 | 4.45 | 5.98 | at most 11, at tt |
| Midscale glitch ratio | 0.384 | 0.324 | 0.405 | at most 2 |
| Midscale tail, 1.0 to 2.5 ns after the edge (LSB) | 0.039 | 0.043 | 0.041 | at most 0.1 (project's row) |
| Full-scale settling (ns) | 0.79 | 1.09 | 0.88 | at most 2.5 |
| Full-scale error, worse side (%) | 0.130 | 0.073 | 0.281 | at most 5 |
| Ramp, smallest step (LSB) | 0.9997 | | | at least 0, at tt |
| Ramp, worst DNL (LSB) | 0.0006 | | | at most 0.5, at tt |
| Full-scale error at GAIN = 0 and 7 (%) | +0.23, +0.13 | +0.03, -0.07 | +0.49, +0.28 | within 5 |
| The same, mean - and + 3 sigma of ten mismatch samples, GAIN = 0 (%) | | -2.99, +2.83 | -1.46, +2.29 | within 5 (project's row) |
| The same at GAIN = 7 (%) | | -1.65, +1.50 | -0.74, +1.28 | within 5; within 2 (stretch) |
| Wake at GAIN = 0 and 7 (us) | 0.83, 0.76 | 0.87, 0.73 | 0.83, 0.67 | at most 1 |
| Wake at GAIN = 0, five mismatch samples (us) | | 0.838 to 0.917 | | at most 1 (project's row) |
| Gain step, 7 to 0 and 0 to 7 (us) | 0.86, 0.84 | 0.87, 0.88 | 0.87, 0.74 | at most 1 (project's row) |
| Sleep current with CLK running (uA) (logic's kit cells without junction or wiring capacitance) | 4.30 | 3.88 | 38.05 | at most 25, at tt |
| Model SFDR at fs x 11/128 (dB) | 59.17 | 59.17 | 59.17 | none |
| Model agreement on SFDR (dB) | 0.01 | 0.06 | 0.02 | at most 3 |
| Model agreement on excess_sfdr_db (dB) | 0.88 | 2.63 | 0.41 | at most 3 (project's row) |
| Model agreement on SNDR at fs x 29/64 (dB) | 0.24 | 0.26 | 0.19 | at most 1 (project's row) |
| Model agreement on circuit_error_lsb at fs x 29/64 (LSB rms) | 0.003 | 0.009 | 0.001 | at most 0.03 (project's row) |
| Model SNDR at fs x 101/256, 256 points (dB) | 49.78 | 49.78 | 49.79 | at least 47 (stretch) |
| Model SFDR at fs x 101/256, 256 points (dB) | 61.80 | 61.76 | 61.82 | at least 50 (stretch) |
| Transistor SNDR at fs x 101/256, outside CI, bias before this run's (dB) | 49.82 | 49.95 | 49.78 | none |
| Logic bench, failed checks | 0 | | | at most 0 |
| Logic reset test, unknown outputs | 0 | | | at most 0 |
| Routed logic, violations | 0 | | | at most 0 |
| Routed logic, setup and hold slack at ss_n40C_1v60 (ns) | 0.068, 0.214 | | | at least 0 |
| Routed logic, setup and hold slack at ff_n40C_1v95 (ns) | 1.378, 0.172 | | | at least 0 |

The transistor sine at fs x 101/256 ran outside CI (`make nyquist-transistors`'s configuration on
commit caf7b33). At ngspice's default trtol the slow record at fs x 29/64 read 43.78 dB SNDR with a
42.5 ps spread of the retiming clock's edge, an error of the simulation and not of the circuit
(Dalsteer Design Failures, section 11). The 128-point sine now runs at a trtol of 1 and the
near-Nyquist record at 0.5 with at most 50 ps steps, and `make convergence` shows that halving
either control leaves its record within 0.02 LSB rms and 0.05 LSB in every sample at every corner.
Each record ends with its own first code, so that its last period mean holds the start of the next
transition as every other one does. Before that, the last sample alone read 0.73 LSB off at
fs x 29/64, which was most of the circuit-added error that the transistors then showed (Dalsteer
Design Failures, section 15). `make mismatch-sine` ran the 128-point record over five mismatch
samples at slow on commit 54a7822: SFDR 58.99 to 59.28 dB, SNDR 49.54 to 50.05 dB and circuit-added
error 0.045 to 0.101 LSB rms (doc/mismatch_sine.md).

The ramp has no mismatch, so its DNL says only that the array, switches and timing add no
systematic error. An ideal 8-bit record of the same sine reads 59.1 dB SFDR, so the sfdr row sits
on the quantisation floor. The excess figure is the tone over the largest spur left after the
samples are fitted to an offset, the ideal code and the previous ideal code. On the transistors it
is printed and gates nothing, and the model is held to it within 3 dB by a row of the project.

The model (model/dalsteer_model.sv) retimes the 34 cells on the falling CLK edge and moves each
cell's current between the outputs as a ramp with its measured delay, transition time and coupled
charge. Its cells carry their output conductance and capacitance, and the two output nodes, 50 ohm
to VDD with 2.06 pF, are advanced in closed form from break point to break point, so its period
means are exact. It is plain IEEE 1800 and runs in Icarus and Verilator. Parameter sets of tt,
slow and fast are committed in model/ with their generator (`make model-parameters`), and
`make model-speed` measured 1.47 us of simulated time per CPU second in Icarus (2,627 times the
transistor sine at tt) and 436 us/s in Verilator on a 10 us sine, with five simulations sharing
the machine. The sine bench takes the cell parameters from
an operating point, an AC run and a transient of the blocks at its own corner, run beside the
transistor sine, so the agreement compares two results of one run. The logic rows are judged at
tt only: the logic bench and its reset test simulate the mapped netlist with the kit's functional
models around the model, and the flow times its own slow and fast library corners with a 5 %
derate.

### 1.2 Static Linearity

The CI run of commit 34e63f6 measured the linearity yield at the slow corner in 40 fixed-seed
mismatch samples of the extracted array. Each sample takes the 34 group currents from one operating point of bias,
array and switch pairs and reads INL and DNL from the model's static transfer over the 256 codes,
against the end-point line.

| Figure | Value | Limit |
|---|---|---|
| Samples within 0.5 LSB of INL and DNL | 40 of 40 | at least 38 of 40 |
| Worst INL over the samples (LSB) | 0.272 | 0.5 |
| Worst DNL over the samples (LSB) | 0.123 | 0.5 |
| Mean of the samples' worst INL and DNL (LSB) | 0.152, 0.084 | none |

### 1.3 Drawn Blocks

Three blocks are drawn by Magic scripts from the kit's device generators, each checked in its
own configuration with the converter's three corners. The figures below come from the CI run of
commit 4a989af, in which the three configurations ran beside the converter's.

| Block | Configuration's verdict | DRC and LVS | Devices, schematic / extracted | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|
| Current-source array | SIGNOFF PASS | pass | 720 / 720 | 23,624 | 2,689 |
| Bias | SIGNOFF PASS | pass | 488 / 490 | 141,091 | 13,739 |
| Steering row | SIGNOFF OPEN (skew) | pass | 1,180 / 1,331 | 16,805 | 4,798 |

The extracted counts hold fingers, which LVS merges. Every bias unit that shares all its nodes
with another is drawn and extracted as a device of its own. The rows of the three
configurations are given below.

| Row | Testbench | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| group_current, worst group current error (%) | extracted array alone | 0.007 | 0.004 | 0.032 | at most 1 |
| headroom, GAIN = 7 and 0 (%) | extracted bias and array, VCN lowered 50 mV | 0.0003, 0.0150 | 0.0006, 0.0096 | 0.0050, 0.0229 | at most 0.1 |
| skew (ps) | extracted row with wire resistance, every cell switched at once | 31.8 | 54.6 | 22.5 | at most 10 (unmet) |
| clock_delay, CLK pin to the GP and GN crossings (ps) | the same | 1,035 | 1,626 | 791 | none (stretch) |

The converter's testbenches simulate the array and the bias from their extractions with
capacitance only. The row's cells stay schematics there with the top level's estimated loads:
with the drawn row every clock edge reached the outputs through 140 fF from CKB to the S lines,
and the full-scale error read 3.49 % at tt (Dalsteer Design Failures, section 28). The row's
schematic gives 1.8 ps of skew and 304 ps of delay at tt.

![Drawn array](doc/array.png)

![Drawn bias](doc/bias.png)

![Drawn steering row](doc/row.png)

### 1.4 Crossings

`make crossings` ran the fullscale, settle and glitch benches once, outside CI, at four corners
that the specification's ranges allow, on commit 7ccd66b with the extracted array and the bias
before commit 200a506; they were not run again on the new bias. Every row held.

| Corner | Full-scale error (%) | Settling (ns) | Glitch ratio | Tail (LSB) |
|---|---|---|---|---|
| ff, 1.62 V, 125 C | 0.018 | 1.14 | 0.335 | 0.031 |
| ss, 1.62 V, 125 C | 0.009 | 1.45 | 0.284 | 0.076 |
| ss, 1.62 V, -40 C, low resistors and capacitors | 0.005 | 1.10 | 0.314 | 0.043 |
| ff, 1.98 V, 125 C, high resistors and capacitors | 0.048 | 0.75 | 0.403 | 0.040 |

The slowest settling is at ss, 1.62 V and 125 C, not at the slow corner. The passive corners read
almost as the slow and fast ones, because the only kit passives are the bias decoupling
capacitors.

The mode benches (gain, wake and gain step) ran at those four crossings and at the aid timer's two
extremes, ss, 1.98 V, -40 C with high passives and ff, 1.62 V, 125 C with low ones, on the working
tree that became commit 200a506 (`signoff sim crossings/dalsteer_crossings.toml gain_step wake
gain --samples 0`; `make crossings-modes` runs the same): every gain error within -0.09 to +0.46 %.
`make crossings-modes` ran the wake and the gain step again with the extracted bias of commit
ef28583: every wake within 0.64 to 0.90 us and every gain step within 0.73 to 0.95 us, the
longest at ss, 1.62 V, 125 C (datasheet section 4.4).

### 1.5 Planted Faults

The CI runs of commits 0cd214a, 83b4f4d and 1da0325 caught every planted fault with the same readings, each a patch
applied to a copy, and the CI run of commit 6aaabf2 caught all five. The CI run of commit 4a989af
caught every fault but the gain decoder's, whose patch changed only the bias's netlist while the
benches simulate the drawn bias; it is now planted where both are built from, and the CI run of
commit 935a348 on a fresh clone with an empty HOME caught all four converter faults and the row's
(converter, array and bias SIGNOFF PASS, row SIGNOFF OPEN on its skew row, 3,947 s in all).

| Fault | Slip | Row | Reading |
|---|---|---|---|
| logic_decoder_slip | decoder compares with > where >= is meant | logic_bench | 1,250 failures (4,783 in the CI runs of commits 16fa694 and 935a348) |
| map_ninth_unit | the site map gives T5 a ninth unit | linearity_yield | 0 of 40 samples |
| latch_gn_from_qb | a latch's gate driver fed from the wrong node | fullscale | 100 % error |
| vcn_line_on_source | the cascode gate line drawn at the source's height | LVS of the array | mismatch |
| gain_decoder_slip | the first gain group's NAND reads GAIN1 in place of GAIN0, in the netlist and the drawing | gain_fullscale | -49.99 % at slow, GAIN = 1 (12 of 24 values outside), CI run of commit 935a348 |
| row_clock_leaf_open | the row's clock leaf loop starts one entry late, so T25's latch has no CK and CKB | LVS of the row | mismatch, CI run of commit 4a989af |

### 1.6 Open Items

Every row of the specification is built and met, and so is every row of the plan's trustworthy
sine records and modes and of the bias after the review of the modes. The array and the bias are
drawn and extracted in every converter bench. `signoff/pending` holds what is open:

- The row's skew, 31.8 ps at tt, 54.6 ps at slow and 22.5 ps at fast against 10 ps, after four
  recorded attempts (Dalsteer Design Failures, section 29).
- The converter's benches on the drawn row, which passes every clock edge to the outputs through
  the coupling of CKB to the S lines (section 28), the model's edge run on the drawn row (section
  27), and the assembled core.
- Three stretch rows that are printed unmet: full-scale settling (2.88 ns) and the linearity yield
  (0.875) at GAIN = 0, and the sleep current at the fast corner (38.05 uA). The full scale at
  GAIN = 7 over mismatch at slow, unmet on the schematic bias, read -1.65 % at 3 sigma on the
  extracted bias's draws and is met in this run (section 23).

No row that gates the converter's sign-off fails. The row's configuration ends SIGNOFF OPEN on its
skew row.

### 1.7 Run Time

CI prints each phase and each check. After the build it runs the tests and the four configurations
side by side. The converter's spec check is the longest phase: nine sine records of 41 to 50
minutes hold about 2.5 GB each, so signoff runs eight at once and the ninth starts when the first
ends (design failures, item 30). The row's configuration runs at a lower priority and two runs at
a time, so its skew runs take the cores that the converter leaves idle after its first eight
records. The CI run of commit 8cf5a0e on a fresh clone with an empty HOME took 6,239 s in all on
this project's eight-core 2.0 GHz machine, against its limit of 7,200 s, with nothing else running.

| Phase | Time (s) |
|---|---|
| Build | 18 |
| Tests (beside the sign-off) | 203 |
| Converter's rows (spec check) | 5,769 |
| Converter's planted faults | 449 |
| Array's configuration | 37 |
| Bias's configuration | 133 |
| Row's configuration (skew on the resistance extraction at three corners, lower priority) | 5,692 |
| Tests and the four configurations side by side, in all | 6,221 |

The project's CI run of commit 3b7fbab, with the row at the normal priority and the mismatch
samples running the model's block runs, did not end within 7,200 s; the CI run of commit ca15b7d
had taken 7,778 s on the same machine.

## 2. Use

These commands serve a new user, from the project root:

```
make sine       # sine at typical: transistor and model figures side by side, and power_mw
make sine-nyquist  # the 64-point sine at fs x 29/64 at typical, transistors and model
make linearity  # linearity yield at the slow corner, 40 mismatch samples
make flow       # the logic through the stock OpenROAD flow into build/flow
make test       # measurement, model and logic tests, ending 'N passed, N failed'
```

The benches need the logic netlist (Yosys) and the drawn array and bias (Magic), and each target
builds them first. They run through `signoff`, the project's sign-off tool, which must be installed. The
sign-off of the four configurations (converter, array, row and bias) is `make signoff`. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is in `signoff/pending`, which CI
prints. `make layout` draws the array, the row and the bias into build/layout, `make layout-png`,
`make row-png` and `make bias-png` redraw their pictures,
`make layout-caps` prints each group's wiring capacitance, and `make crossings` runs the
crossings (`make crossings-modes` the mode benches alone). `make convergence` reruns every dynamic bench at every corner with its time-step
control tightened and writes the convergence table, `make nyquist-transistors` runs the
256-point transistor sine at fs x 101/256 at the three corners, and `make mismatch-sine` runs the
128-point sine at fs x 11/128 over five mismatch samples at the slow corner and writes their table
(doc/mismatch_sine.md is its copy). They run outside CI, for under an hour to about two hours
each. The block benches of the logic, the retiming latch and the clock driver run with
`make blocks`. `make plots RUN=build/signoff/dalsteer RUN_LABEL="..."` redraws the datasheet's
plots from a sign-off run folder, with gnuplot (Debian's gnuplot-nox, which CI does not need).

The tools used are ngspice 45, Yosys with read_slang, Icarus Verilog, Magic, Netgen, KLayout with
its Python module, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Tcl 8.6 with
tcllib and the SKY130 PDK under `$PDK_ROOT`.

## 3. Files

| Folder | Content |
|---|---|
| cells | Leaf blocks as SPICE subcircuits, the array's site map, and the top level `dalsteer.spice` |
| layout | Magic scripts that draw the array from the site map, the bias, and the steering row with its leaf cells, the pictures' script and make fragments |
| rtl, logic | Input format, decoder, register, sleep register and clock gate in SystemVerilog, synthesis and SPICE netlisting |
| model | Real-number SystemVerilog model of the converter, its transfer and sine testbenches |
| benches | Transistor benches of the specification's rows and of the modes (gain, wake, gain step, sleep), the model's block runs, the logic benches, the flow bench, the array's, the bias's headroom and the row's skew benches, and block benches under `blocks` |
| tools | Measurement procedures in Tcl (spectrum, linearity, glitch, settling, full scale, array, headroom, row skew, cell impedance and edges, logic and flow reports, convergence, the mismatch samples' table, and the supply, wake, gain-step and gain figures of the modes) |
| flow | Configuration, constraints and script of the logic's run through the stock OpenROAD flow |
| gen | Generators of the site map, the array netlist, the bias netlist, the row netlist, the top level and the converter decks |
| tests | Tests of the measurements, the model and the logic, test cases and planted faults |
| signoff | Sign-off configurations of the converter, the array, the row and the bias, the copied limits and the pending list |
| crossings | Configuration and make fragment of the corner crossings, outside CI |
| convergence | Configuration and make fragment of the time-step convergence run, outside CI |
| nyquist | Configuration, make fragment and table script of the transistor sine at fs x 101/256, outside CI |
| mismatch | Make fragment of the 128-point transistor sine over five mismatch samples at slow, outside CI |
| doc | Datasheet with its plots and their script, design review record, design failures, the convergence tables and the 128-point mismatch sine's table |
