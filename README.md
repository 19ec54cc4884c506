# Dalsteer

Dalsteer is an 8-bit, 200 MS/s current-steering transmit DAC for the I/Q baseband of an automotive
V2X radio, in SKY130. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C. The code is
segmented as five thermometer bits over three binary bits. The 31 thermometer cells steer eight unit
currents each and the binary cells four, two and one. A differential latch flip-flop retimes every
cell, so all 34 switch pairs move on the same clock edge. Each output sinks up to 2 mA from a 50 ohm
load tied to VDD.

```
 D[7:0] --> 5-to-31 decoder --> 34-bit register --T[31:1]--+
 RST_N      (sky130_fd_sc_hd, CLK rising)         B[2:0]---+--> 34 retiming latches --> 34 switch pairs --> OUTP
 CLK ---------------------------------+                          (CLK falling)        (nfet_01v8_lvt)    OUTN
                                      +--> clock driver --CK/CKB--^                          |
 IREF --> wide-swing cascode bias --VBN/VCN--> current-source array (263 units + 97 dummies) --+
```

## 1. Results

The figures below were printed by one CI run of commit c5e1180 on this project's eight-core
machine (`signoff run signoff/dalsteer.toml`). Every one comes from a transistor bench of the
schematic, with estimated wire loads and no layout. The corners are tt (1.8 V, 27 C), slow (ss,
1.62 V, -40 C) and fast (ff, 1.98 V, 125 C).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| SFDR at fs x 11/128 (dB) | 59.0 | 59.2 | 58.9 | at least 50 |
| SNDR at fs x 11/128 (dB) | 50.0 | 49.5 | 50.1 | none |
| Total power at 200 MS/s (mW) | 4.59 | 4.02 | 5.32 | at most 11, at tt |
| Midscale glitch ratio | 1.05 | 1.15 | 0.90 | at most 2 |
| Full-scale settling (ns) | 0.80 | 1.15 | 0.75 | at most 2.5 |
| Lowest common source of T16 while settling (V) | 0.95 | 0.74 | 1.15 | at least 0.5 (plan) |
| Full-scale error, worse side (%) | 0.013 | 0.001 | 0.049 | at most 5 |
| Ramp, smallest step (LSB) | 0.998 | | | at least 0, at tt |
| Ramp, worst DNL (LSB) | 0.002 | | | at most 0.5, at tt |

These runs have no mismatch, so the ramp's DNL says only that the array, switches and timing add
no systematic error. The mismatch yield, the model, the logic's bench and flow and the drawn array
are not built yet. `signoff/pending` lists them, and the verdict of the run was SIGNOFF OPEN.

A whole-converter transient has about 2,900 MOSFETs. With KLU on one thread it took 5.5 s of CPU
per clock period at tt when run alone (the 135-period sine took 744 s), and 8.2 s per period of
wall time with eight benches sharing the eight cores in CI. The CI run took 1290 s in all, of
which the slow-corner sine took 21 minutes.

## 2. Use

Two commands serve a new user, from the project root:

```
make sine     # transistor sine at typical: prints sfdr_db and power_mw
make test     # measurement and logic tests, ending 'N passed, N failed'
```

`make sine` builds the logic netlist with Yosys and runs the sine through `signoff`, the project's
sign-off tool, which must be installed. The sign-off of the whole configuration is `make signoff`
(`signoff run signoff/dalsteer.toml`). Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is in `signoff/pending`, which CI prints.
The block benches of the logic, the retiming latch and the clock driver run with `make blocks`.

The tools used are ngspice 45, Yosys with read_slang, Icarus Verilog, Tcl 8.6 with tcllib and the
SKY130 PDK under `$PDK_ROOT`.

## 3. Files

| Folder | Content |
|---|---|
| cells | Leaf blocks as SPICE subcircuits, and the top level `dalsteer.spice` |
| rtl, logic | Decoder and register in SystemVerilog, synthesis and SPICE netlisting |
| benches | Transistor benches of the specification's rows, and block benches under `blocks` |
| tools | Measurement procedures in Tcl (spectrum, linearity, glitch, settling, full scale) |
| gen | Generators of the array netlist, the top level and the converter decks |
| tests | Tests of the measurements and the logic |
| signoff | Sign-off configuration, the copied limits and the pending list |
| doc | Design review record and design failures |
