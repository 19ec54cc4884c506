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

The figures below come from the transistor benches of the schematic, with estimated wire loads
and no layout, at the typical corner (tt, 1.8 V, 27 C). Each was printed by the run named beside
it. Figures at the slow and fast corners are printed by CI and listed in `signoff/pending` where
they miss.

| Figure | Value | Limit | Run |
|---|---|---|---|
| SFDR at fs x 11/128 | @SFDR@ dB | at least 50 dB | `signoff sim signoff/dalsteer.toml sine --corner tt` |
| Total power, 200 MS/s | @POWER@ mW | at most 11 mW | same run |
| Ramp, smallest step | 0.998 LSB | at least 0 | `signoff sim signoff/dalsteer.toml ramp --corner tt --at segment=0,1,2,3` |
| Ramp, worst DNL | 0.002 LSB | at most 0.5 LSB | same run |
| Midscale glitch ratio | 1.00 | at most 2 | `signoff sim signoff/dalsteer.toml glitch --corner tt` |
| Full-scale settling | 0.80 ns | at most 2.5 ns | `signoff sim signoff/dalsteer.toml settle --corner tt` |
| Full-scale error | 0.013 % | at most 5 % | `signoff sim signoff/dalsteer.toml fullscale --corner tt` |

The ramp at typical has no mismatch, so its DNL says only that the array, switches and timing add
no systematic error. The mismatch yield and the model are not built yet.

A whole-converter transient of about 2,900 MOSFETs takes about @CPU@ s of CPU per clock period on
one thread with KLU (the sine run above). The sine bench runs for 135 periods.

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
