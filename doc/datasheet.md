# Dalsteer 8-Bit 200 MS/s Current-Steering DAC

## 1. Description

Dalsteer is an 8-bit current-steering transmit DAC for the I/Q baseband of an automotive V2X
radio, in SKY130. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C at 200 MS/s, and
each of its two outputs sinks up to 2 mA from a 50 ohm load tied to VDD.

The code is segmented as five thermometer bits over three binary bits. The five MSBs are decoded
to 31 thermometer lines, which steer eight unit currents each, and the three LSBs steer four, two
and one units. The logic registers the 34 lines on the rising CLK edge. A differential latch
flip-flop in every cell retimes its line on the falling edge, so all 34 switch pairs move together
half a period after the code was sampled. The unit sources are cascoded nfet_01v8 devices in a
common-centroid array with a dummy ring, the switches are nfet_01v8_lvt pairs sized with their
group current, and a wide-swing cascode mirror biases the array from the IREF pin.

Features:

- 8-bit resolution, 5 thermometer bits over 3 binary bits, no trim
- 200 MS/s update rate, one clock
- 2 mA full scale per side, 200 mV peak to peak differential into 50 ohm loads
- Every cell retimed on the same clock edge
- Synchronous reset to midscale (code 128)
- Drawn current-source array of 263 units and 97 dummies, 23,624 um2, and drawn bias, simulated
  from their extractions in every converter testbench
- Drawn steering row of 34 retiming cells and switch pairs with an H-tree clock, checked in its
  own configuration
- Real-number SystemVerilog model for system simulation, in closed form, for Icarus and Verilator,
  with parameter sets of three corners

The block diagram shows the signal path from the code to the outputs.

```
 D[7:0] --> 5-to-31 decoder --> 34-bit register --T[31:1]--+
 RST_N      (sky130_fd_sc_hd, CLK rising)         B[2:0]---+--> 34 retiming latches --> 34 switch pairs --> OUTP
 CLK ---------------------------------+                          (CLK falling)        (nfet_01v8_lvt)    OUTN
                                      +--> clock driver --CK/CKB--^                          |
 IREF --> wide-swing cascode bias --VBN/VCN--> current-source array (263 units + 97 dummies) --+
```

## 2. Pins

The converter has 20 pins. The last column gives what drives or loads each pin in every
converter testbench.

| Pin   | Direction    | Level                                    | Testbench drive or load                                                 |
|-------|--------------|------------------------------------------|-------------------------------------------------------------------------|
| VDD   | Supply       | 1.62 to 1.98 V                           | Voltage source. The testbench buffers run from their own supply         |
| VSS   | Ground       | 0 V                                      | Testbench ground                                                        |
| CLK   | Input        | CMOS, 0 to VDD, 200 MHz, 50 % duty cycle | PWL source with 100 ps edges through sky130_fd_sc_hd__clkbuf_8          |
| RST_N | Input        | CMOS, active low; the code register resets at the rising edge, the sleep register at once | PWL source with 100 ps edges through sky130_fd_sc_hd__buf_2             |
| SLEEP | Input        | CMOS, active high, registered at the rising CLK edge | 0 V source, except in the sleep testbench                               |
| SIGNED | Input       | CMOS, static; high: D7:D0 is two's complement | 0 V source                                                              |
| GAIN2:GAIN0 | Input  | CMOS, static; full scale (GAIN + 1)/8 of 255/8 x I(IREF) | Sources at GAIN = 7 unless a row sets the gain                          |
| D7:D0 | Input        | CMOS, offset binary or two's complement, D7 is the MSB | PWL source with 100 ps edges through one sky130_fd_sc_hd__buf_2 per bit |
| IREF  | Input, sink  | 62.75 uA into the pin, pin near 0.8 V    | 62.75 uA current source from VDD with 1 Mohm in parallel                |
| OUTP  | Output, sink | VDD - 0.10 V (code 255) to VDD (code 0)  | 50 ohm to VDD and 2 pF to VSS                                           |
| OUTN  | Output, sink | VDD (code 255) to VDD - 0.10 V (code 0)  | 50 ohm to VDD and 2 pF to VSS                                           |

A higher code steers more current into OUTP, so the differential output V(OUTN) - V(OUTP) rises
with the code from -100 mV to +100 mV. The full-scale current of each side is 255/8 times the
current into the IREF pin, 2.000 mA at 62.75 uA. Because the 1 Mohm across the reference source
also conducts, the pin carried 63.54 to 63.97 uA in the testbenches, and each side's full scale
read 2.025 to 2.040 mA (fullscale bench of the CI run of commit 0cd214a). The full-scale row is
judged against the measured pin current.

## 3. Operating Conditions

The converter is specified over the following conditions.

| Parameter          | Min  | Typ   | Max  | Unit |
|--------------------|------|-------|------|------|
| Supply voltage VDD | 1.62 | 1.80  | 1.98 | V    |
| Temperature        | -40  | 27    | 125  | C    |
| Update rate        |      | 200   |      | MS/s |
| Reference current  |      | 62.75 |      | uA   |
| Load per output    |      | 50    |      | ohm  |
| Pad capacitance    |      | 2     |      | pF   |

Sign-off runs at three corners of process, supply and temperature. The slow and fast corners
also take the kit's high and low resistor and capacitor corners.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|--------|---------|---------|-----------------|--------------------------|
| tt     | tt      | 1.80    | 27              | typical                  |
| slow   | ss      | 1.62    | -40             | high                     |
| fast   | ff      | 1.98    | 125             | low                      |

### 3.1 Code Timing

The code on D7:D0 is registered on the rising CLK edge and retimed in every cell on the following
falling edge, so the output changes half a period after the rising edge that samples it. Every
figure that refers to the clock edge means that falling edge at the CLK pin. RST_N is synchronous.
RST_N low at a rising edge loads code 128 (T1 to T16 on, the binary cells off), which reaches the
outputs at the next falling edge.

The timing below was measured in the testbenches of the CI run of commit 0cd214a.

| Parameter                                               | tt   | slow | fast | Unit |
|---------------------------------------------------------|------|------|------|------|
| Retiming edge to 10 % of a full-scale step (sine bench) | 0.45 | 0.64 | 0.39 | ns   |
| The same delay in the model's own run                   | 0.44 | 0.58 | 0.38 | ns   |
| Retiming edge to within 0.5 LSB of a full-scale step    | 0.81 | 1.10 | 0.75 | ns   |

The logic was routed by the stock OpenROAD flow and timed at ss_n40C_1v60 and ff_n40C_1v95 with a
5 % derate, with D7:D0 and RST_N arriving 0.2 to 2.0 ns after a rising CLK edge and T and B
needed 0.5 ns before the falling edge at the latches. The table gives the slack of the same CI
run.

| Corner       | Setup slack (ns) | Hold slack (ns) |
|--------------|------------------|-----------------|
| ss_n40C_1v60 | 0.285            | 0.454           |
| ff_n40C_1v95 | 1.443            | 0.256           |

The worst setup path runs from the register to the T outputs. In the testbenches D7:D0 and RST_N
change at the falling CLK edge, 2.5 ns after the rising edge. A timing session of the routed logic
of commit bb747d2 (same RTL) with the input delay set to 2.5 ns read 0.75 ns of setup slack on
the input paths at ss_n40C_1v60, so the testbenches' later code edge also meets setup there.

## 4. Electrical Characteristics

### 4.1 Converter

The table holds every row of the specification and the project's own rows, with the figures of
the CI run of commit 4a989af on a fresh clone with an empty HOME (`signoff run
signoff/dalsteer.toml`, whose spec check passed all 32 rows; its fault check missed the gain decoder's slip, which is now planted where the drawn bias follows it (README, section 1.5)), which ran the converter's testbenches at the three corners
and the near-Nyquist record's three mismatch samples at the slow corner. The linearity, logic and
flow figures come from the same run. Every converter testbench simulates the current-source array
and the bias from their Magic extractions (capacitance only), the switch pairs, latches and
clock driver as schematics with estimated wire loads, and the logic's cells as the kit's
standard-cell netlists, which carry no junction or wiring capacitance. The drawn row is not in these
testbenches (section 9). The sign-off tool's own table prints these rows as met "on the
schematic", although each testbench's netlist holds the extracted array and bias. A dash marks a
corner at which the row is not judged. The mode rows are in section 4.4.

| Row                     | Figure                                                              | Limit          | tt     | slow   | fast   | Source                                       |
|-------------------------|---------------------------------------------------------------------|----------------|--------|--------|--------|----------------------------------------------|
| linearity_yield         | Share of 40 mismatch samples with INL and DNL within 0.5 LSB        | at least 0.95  | -      | 1.00   | -      | Model's static transfer, extracted array and bias |
| ramp_monotonic          | Smallest step of the 256-code ramp (LSB)                            | at least 0     | 0.9997 | -      | -      | Transistors, extracted array and bias        |
| ramp_dnl                | Worst DNL of the 256-code ramp (LSB)                                | at most 0.5    | 0.0006 | -      | -      | Transistors, extracted array and bias        |
| sfdr                    | SFDR at fs x 11/128, 128 points (dB)                                | at least 50    | 59.18  | 59.11  | 59.14  | Transistors, extracted array and bias        |
| midscale_glitch         | Glitch impulse of 127 to 128 over that of 64 to 72                  | at most 2      | 0.384  | 0.324  | 0.405  | Transistors, extracted array and bias        |
| settling                | Full-scale step to 0.5 LSB from the clock edge (ns)                 | at most 2.5    | 0.79   | 1.09   | 0.88   | Transistors, extracted array and bias        |
| fullscale               | Full-scale error of the worse side, before trim (%)                 | at most 5      | 0.130  | 0.073  | 0.281  | Transistors, extracted array and bias        |
| power                   | Total power during the sine, 200 MS/s (mW)                          | at most 11     | 5.10   | -      | -      | Transistors, extracted array and bias        |
| midscale_tail           | Deviation of the 127 to 128 step 1.0 to 2.5 ns after the edge (LSB) | at most 0.1    | 0.039  | 0.043  | 0.041  | Transistors, extracted array and bias (project's row) |
| nyquist_sndr            | SNDR at fs x 29/64, 64 points (dB)                                  | at least 48    | 49.85  | 49.87  | 49.80  | Transistors, extracted array and bias (project's row) |
| nyquist_mismatch_sndr   | SNDR at fs x 29/64, worst of three mismatch samples (dB)            | at least 48    | -      | 49.61  | -      | Transistors, extracted array and bias (project's row) |
| nyquist_mismatch_error  | circuit_error_lsb at fs x 29/64, worst of three mismatch samples    | at most 0.15   | -      | 0.069  | -      | Transistors, extracted array and bias (project's row) |
| start_current           | Full-scale current at 1 ns against the lead-in's end, 11/128 (%)    | within 0.1     | -0.004 | -0.006 | -0.002 | Transistors, extracted array and bias (project's row) |
| start_current_nyquist   | Full-scale current at 1 ns against the lead-in's end, 29/64 (%)     | within 0.1     | -0.008 | -0.008 | -0.008 | Transistors, extracted array and bias (project's row) |
| start_current_mismatch  | The same at 29/64, worst of three mismatch samples (%)              | within 0.1     | -      | -0.016 | -      | Transistors, extracted array and bias (project's row) |
| model_agreement         | Model SFDR against transistor SFDR at fs x 11/128 (dB)              | at most 3      | 0.01   | 0.06   | 0.02   | Model and transistors, extracted array and bias |
| model_excess_agreement  | Model excess_sfdr_db against the transistors' at fs x 11/128 (dB)   | at most 3      | 0.88   | 2.63   | 0.41   | Model and transistors (project's row)        |
| model_nyquist_agreement | Model SNDR against transistor SNDR at fs x 29/64 (dB)               | at most 1      | 0.24   | 0.26   | 0.19   | Model and transistors (project's row)        |
| model_error_agreement   | Model circuit_error_lsb against the transistors' at fs x 29/64 (LSB)| at most 0.03   | 0.003  | 0.009  | 0.001  | Model and transistors (project's row)        |
| model_sndr_nyquist      | Model SNDR at fs x 101/256, 256 points (dB), stretch                | at least 47    | 49.78  | 49.78  | 49.79  | Model                                        |
| model_sfdr_nyquist      | Model SFDR at fs x 101/256, 256 points (dB), stretch                | at least 50    | 61.80  | 61.76  | 61.82  | Model                                        |
| logic_bench             | Failed checks of the self-checking testbench                        | at most 0      | 0      | -      | -      | Mapped logic (kit's functional models) and model, Icarus |
| logic_reset             | Outputs unknown after reset                                         | at most 0      | 0      | -      | -      | Mapped logic and model, Icarus               |
| flow_violations         | Routing, DRC and antenna violations of the routed logic             | at most 0      | 0      | -      | -      | Routed logic, OpenROAD and KLayout           |
| flow_setup_slow         | Setup slack at ss_n40C_1v60, 5 % derate (ns)                        | at least 0     | 0.068  | -      | -      | Routed logic, OpenROAD                       |
| flow_hold_slow          | Hold slack at ss_n40C_1v60, 5 % derate (ns)                         | at least 0     | 0.214  | -      | -      | Routed logic, OpenROAD                       |
| flow_setup_fast         | Setup slack at ff_n40C_1v95, 5 % derate (ns)                        | at least 0     | 1.378  | -      | -      | Routed logic, OpenROAD                       |
| flow_hold_fast          | Hold slack at ff_n40C_1v95, 5 % derate (ns)                         | at least 0     | 0.172  | -      | -      | Routed logic, OpenROAD                       |

The ramp has no mismatch, so its DNL shows only that the array, switches and timing add no
systematic error. The worst of its four segments is given. The logic and flow rows sit in the tt
column because no process corner bears on a simulation of the kit's functional models, and the
flow times its own library corners. The model's stretch rows are printed and gate nothing. The
CI runs of commits 0cd214a, 83b4f4d and 1da0325 caught its three planted faults with the same readings: a decoder slip (logic_bench read 1,250 failures), a
ninth unit in one thermometer group of the site map (linearity_yield read 0) and a latch gate
driver taken from the wrong node (fullscale read 100 %).

### 4.2 Drawn Blocks

Each drawn block has its own configuration of kind analog with the converter's three corners. The
three ran side by side with the converter in the CI run of commit 4a989af.

The array's configuration (`signoff run signoff/dalsteer_array.toml`) ended SIGNOFF PASS. Its testbench simulates the extracted array alone, with the reference
group fed from a testbench current. Magic's and KLayout's DRC found no violation, LVS matched
720 devices and 38 ports, and the extraction held 2,689 fF of wiring capacitance and no
resistors.

| Row           | Figure                                                                              | Limit          | tt     | slow  | fast  | Source          |
|---------------|-------------------------------------------------------------------------------------|----------------|--------|-------|-------|-----------------|
| group_current | Worst group current against its units times one eighth of the reference group's (%) | at most 1      | 0.007  | 0.004 | 0.032 | Extracted array |
| area          | Array with its dummy ring (um2)                                                     | at most 40,000 | 23,624 | -     | -     | Layout          |

The bias's configuration (`signoff run signoff/dalsteer_bias.toml`) lists the bias and the
array, both drawn, and ended SIGNOFF PASS. Its testbench joins the extracted bias and array as
the converter does, holds every group's drain at 0.8 V through its own 0 V source (the lowest
common source that the switch pairs set, at the slow corner), and breaks VCN with a testbench
source that is 0 V for one operating point and -50 mV for the second.

| Row      | Figure                                                                          | Limit           | tt | slow | fast | Source |
|----------|---------------------------------------------------------------------------------|-----------------|----|------|------|--------|
| headroom | Largest change of a group current with VCN lowered 50 mV, GAIN = 7 (%)         | at most 0.1     | 0.0003 | 0.0006 | 0.0050 | Extracted bias and array |
| headroom | The same at GAIN = 0 (%)                                                        | at most 0.1     | 0.0150 | 0.0096 | 0.0229 | Extracted bias and array |
| area     | Bias with its capacitors (um2)                                                  | at most 150,000 | 141,091 | - | - | Layout |

The row's configuration (`signoff run signoff/dalsteer_row.toml`) extracts the row with wire
resistance and ended SIGNOFF OPEN, with the skew row in the pending list. Its testbench drives CLK through a kit clock buffer (clkbuf_8),
feeds every S line with its group's full-scale current from a testbench source, loads the outputs
as the converter's testbenches do, and switches every cell at once, from code 0 to 255 and back.
The skew is the spread, across the 34 cells and both directions, of the time from the CLK pin's
falling edge to the crossing of each cell's GP and GN. The delay is the mean of those times. The
row's schematic gives 1.8 ps and 304 ps at tt. Its planted fault (a clock leaf loop that leaves
T25's latch without CK and CKB) was caught by LVS.

| Row         | Figure                                                         | Limit          | tt | slow | fast | Source |
|-------------|----------------------------------------------------------------|----------------|----|------|------|--------|
| skew        | Spread of the clock-to-crossing times (ps)                     | at most 10     | 31.8 | 54.6 | 22.5 | Extracted row with resistance |
| clock_delay | Mean time from the CLK pin's falling edge to a crossing (ps)   | none (stretch) | 1,035 | 1,626 | 791 | Extracted row with resistance |
| area        | Two rows of 17 sites with the clock channel (um2)              | at most 20,000 | 16,805 | - | - | Layout |

The skew row is not met, and stands in the project's pending list. The converter's testbenches
take the clock line's delay from the top level's estimate (0.30 ns from the CLK pin to the
crossings at tt on the schematic), against the drawn row's delay above (Dalsteer Design Failures,
sections 28 and 29).

### 4.3 Crossings

The full-scale, settle and glitch testbenches also ran once, outside CI, at four corners that the
specification's ranges allow (`make crossings` on commit 7ccd66b, with the extracted array and
the retiming masters' start state, and the bias before section 4.4's; they were not run again on
the new bias). These corners are not part of sign-off. Every row held. The mode testbenches ran at
the same four crossings and two more on the new bias: section 4.4.

| Corner                 | Process | VDD (V) | Temperature (C) | Resistors and capacitors | Full-scale error (%) | Settling (ns) | Glitch ratio | Tail (LSB) |
|------------------------|---------|---------|-----------------|--------------------------|----------------------|---------------|--------------|------------|
| fast_hot_low_supply    | ff      | 1.62    | 125             | typical                  | 0.018                | 1.14          | 0.335        | 0.031      |
| slow_hot               | ss      | 1.62    | 125             | typical                  | 0.009                | 1.45          | 0.284        | 0.076      |
| slow_cold_low_passives | ss      | 1.62    | -40             | low                      | 0.005                | 1.10          | 0.314        | 0.043      |
| fast_hot_high_passives | ff      | 1.98    | 125             | high                     | 0.048                | 0.75          | 0.403        | 0.040      |

The slowest settling is at ss, 1.62 V and 125 C, not at the slow corner. The passive corners read
almost as the slow and fast ones, because the only kit passives in the converter are the bias
decoupling capacitors. The sine, ramp and linearity testbenches were not run at the crossings.

### 4.4 Modes

The full scale is set by GAIN2:GAIN0 in eight equal steps of 0.25 mA per side. The bias turns the
IREF pin's whole current up into a PMOS diode of eight units at every gain, through an NMOS mirror
of eight input and eight output units, and GAIN + 1 PMOS output units of an eighth feed the
reference group, so the array and its unit matching stay as drawn. Every mirror unit has its own
cascode, whose gate sits a resistor's drop from the mirror's gate, so that the diode and the
output units see one drain level. Units that are off are held off at both gates and cut from VBN.
SLEEP is registered at the rising CLK edge. While it is registered high, the bias pulls VBN and VCN
to VSS and cuts every branch, the IREF current flows to VSS inside the bias, both outputs rise to
VDD, the clock driver holds its CLK-high state and only the sleep register keeps its clock. On
waking, and on every change of a GAIN pin, a recharge aid runs for 0.31 us at tt: seven copies of
every selected unit drive an aid diode of seven reference groups that is joined to VBN only while
the aid runs, and twelve more copies of the cascode bias's branch drive VCN. When the aid ends,
the cascode bias's aid stops first, then the aid diode's link opens, 70 ns later, and then the aid
units stop. SIGNED inverts D7 ahead of the decoder, so code 0 of a signed input and the reset code
are both midscale.

The table gives the mode rows at the three corners. The figures come from the CI run of commit
4a989af (`signoff run signoff/dalsteer.toml`, section 4.1), with the bias and the array extracted.
The bias's wiring, the timer's above all, lengthens the wake and the gain step by 0.09 to 0.16 us
against the schematic bias (0.71 and 0.75 us at tt in the CI run of commit 34e63f6).

| Row                                        | Limit            | tt     | slow   | fast   |
|--------------------------------------------|------------------|--------|--------|--------|
| gain_fullscale, GAIN = 0 (%)               | within 5         | +0.23  | +0.03  | +0.49  |
| gain_fullscale, GAIN = 1 to 6 (%)          | within 5         | +0.14 to +0.19 | -0.06 to -0.00 | +0.33 to +0.40 |
| gain_fullscale, GAIN = 7 (%)               | within 5         | +0.13  | -0.07  | +0.28  |
| wake_time, GAIN = 0 (us)                   | at most 1        | 0.83   | 0.87   | 0.83   |
| wake_time, GAIN = 7 (us)                   | at most 1        | 0.76   | 0.73   | 0.67   |
| gain_step_time, 7 to 0 (us)                | at most 1        | 0.86   | 0.87   | 0.87   |
| gain_step_time, 0 to 7 (us)                | at most 1        | 0.84   | 0.88   | 0.74   |
| sleep_current (uA)                         | at most 25 at tt | 4.30   | 3.88 (printed) | 38.05 (printed, stretch unmet) |

The logic's kit cells are simulated without their junction and wiring capacitance. The clock gate
and the sleep register keep their clock while asleep, so the cells as drawn draw more than the
sleep_current figures above.

The wake time runs from the bias's SLEEP input and the gain step from the bias's GAIN pins, each
to the last entry of full scale into the 0.5 LSB band of its new level, with code 255 on the
switch pairs and both outputs on their loads. From the SLEEP pin the register adds up to one clock
period and its clock-to-output delay, 0.73 ns at tt and 1.29 ns at ss in the logic's transistor
smoke testbench (`make logic-bench`), so the converter wakes within 0.88 us of the edge that
registers SLEEP low at every corner, inside the 2 us receive-to-transmit turnaround of IEEE
802.11p. A GAIN change settles within 0.89 us at the three corners and 0.95 us at the crossings
below. The gain pins are not registered: a change reaches the bias as it arrives.

Over mismatch, the gain testbench runs ten fixed-seed samples at slow and fast at GAIN = 0 and 7,
and the wake testbench five samples at slow, GAIN = 0:

| Row                       | Statistic                   | Limit       | slow       | fast       |
|---------------------------|-----------------------------|-------------|------------|------------|
| gain_mismatch, GAIN = 0 (%)             | mean - and + 3 sigma of 10  | within 5    | -2.99, +2.83 | -1.46, +2.29 |
| gain_mismatch, GAIN = 7 (%)             | mean - and + 3 sigma of 10  | within 5    | -1.65, +1.50 | -0.74, +1.28 |
| gain_mismatch_fullscale7 (%), stretch   | mean - and + 3 sigma of 10  | within 2    | -1.65, +1.50 | -0.74, +1.28 |
| wake_mismatch, GAIN = 0 (us)            | each of 5 samples           | at most 1   | 0.838 to 0.917 | -          |

At GAIN = 0 each array unit carries 0.98 uA, and about 1 % sigma of the gain comes from the array's
reference group against its units, which the bias does not set. The stretch row on the full scale
at GAIN = 7, 3 sigma within 2 %, reads -1.65 and +1.50 % at slow in this run, and so is met. The
extracted bias's devices draw other values than the schematic's, and the same ten seeds read
-2.17 and +1.56 % on the schematic bias in the CI run of commit 34e63f6 (Dalsteer Design
Failures, section 23). Ten samples do not settle a 3 sigma figure this close to its limit: by hand
the PMOS output units against the diode take about 0.6 % sigma.

The mode testbenches also ran at the six crossings, nominal devices, outside CI. The wake and gain
step columns come from `make crossings-modes` with the extracted bias of commit ef28583 (later
commits changed the bias's drawing only in a comment). The gain error column comes from `signoff
sim crossings/dalsteer_crossings.toml gain --samples 0` on the working tree that became commit
200a506, with the bias as a schematic; the extraction adds only capacitance, and at tt the gain
testbench read the same errors to the fourth digit on the schematic and on the extracted bias. The
gain error is given at GAIN = 0 and 7; the other gains lie between.

| Corner                                          | Gain error, GAIN = 0 and 7 (%) | Wake, GAIN = 0 and 7 (us) | Gain step, 7 to 0 and 0 to 7 (us) |
|-------------------------------------------------|--------------------------------|---------------------------|-----------------------------------|
| ff, 1.62 V, 125 C                               | +0.22, +0.04                   | 0.75, 0.64                | 0.80, 0.74                        |
| ss, 1.62 V, 125 C                               | +0.11, +0.02                   | 0.90, 0.81                | 0.95, 0.94                        |
| ss, 1.62 V, -40 C, low resistors and capacitors | +0.03, -0.09                   | 0.85, 0.74                | 0.88, 0.87                        |
| ff, 1.98 V, 125 C, high resistors and capacitors | +0.46, +0.26                  | 0.80, 0.64                | 0.85, 0.73                        |
| ss, 1.98 V, -40 C, high resistors and capacitors | +0.20, +0.11                  | 0.83, 0.72                | 0.86, 0.79                        |
| ff, 1.62 V, 125 C, low resistors and capacitors | +0.22, +0.04                   | 0.76, 0.64                | 0.80, 0.73                        |

The two last crossings are the aid timer's extremes: the longest aid, at the high rail with high
capacitors and cold, and the shortest. At GAIN = 0 the stretch rows read, at tt, 2.88 ns of
full-scale settling (2.5 ns is the specification's limit at full scale), a glitch ratio of
0.130 and a midscale tail of 0.087 LSB. The linearity yield at GAIN = 0, from the
linearity testbench with 40 mismatch samples at the slow corner, is 0.875, against the
specification's 0.95 at GAIN = 7 (section 6). These four figures come from the same CI run. The
unmet stretch figures stand in the project's pending list.

The analog power at tt from the gain testbench's operating point is 0.74 mW at GAIN = 0, 2.25 mW
at GAIN = 3 and 4.25 mW at GAIN = 7, counting the bias, the reference current and the array
(`signoff sim crossings/dalsteer_crossings.toml gain --samples 0` as above). The bias draws
156 uA at GAIN = 0 and 328 uA at GAIN = 7 at tt.

The model takes GAIN, SLEEP and SIGNED. Its cell currents scale by the full-scale ratio measured at
each gain in the model's block runs. After SLEEP_Q falls they return after a delay and with the
time constant fitted to the wake testbench at GAIN = 0 and 7, interpolated between them, and after
a GAIN change while awake the scale moves from its old ratio to the new one after the delay and
with the time constant fitted to the gain step, from GAIN 7 to 0 for a fall of the ratio and from
0 to 7 for a rise, whatever the two codes.

## 5. Dynamic Performance

Sections 5 to 7 give the figures and plots of the CI run of commit 1da0325 and of earlier runs,
each named, all with the bias before the one of section 4.4 and as a schematic. The rows of the CI
run of commit 4a989af, with this bias drawn and extracted, are in section 4.1. Against the CI run
of commit 34e63f6, with the same bias as a schematic, they moved by at most 0.01 dB of SFDR, 0.06
dB of SNDR near Nyquist, 0.03 ns of settling (at fast) and 0.001 % of full-scale error at any
corner.

### 5.1 Sine at fs x 11/128

The sine testbench drives 128 codes of a coherent sine at fs x 11/128 (17.19 MHz), with an
amplitude of 127 LSB around 127.5. Five lead-in periods come first: the reset code, a full-scale
step that times the output, and the record's last two codes, so that the first sample follows its
true predecessor. The record's first code follows its last, so the record is one period of a
periodic sequence (Dalsteer Design Failures, section 15). Each spectrum sample is the mean of the differential output
over one clock period, starting at the retiming edge plus the clock-to-output delay of the same
run, so glitches and incomplete settling count as errors. SFDR and SNDR take the tone and every
other bin of the unwindowed DFT. The transient runs at a trtol of 1 with at most 100 ps steps
(section 5.4).

An ideal 8-bit record of the same sine reads 59.1 dB SFDR and 50.1 dB SNDR, so the sfdr row sits
on the quantisation floor. The testbench therefore also fits the samples by least squares to an
offset, the ideal code and the previous ideal code. The previous code stands for the output's
linear memory, which shapes the quantisation spurs and is not distortion, so what remains is the
error that the circuit adds. Its rms value in LSB is circuit_error_lsb, and the tone over its
largest bin is excess_sfdr_db. The testbench also prints the clock-edge spread, the range over the
record of the delay from the CLK pin's falling edge to the rise of the clock line's middle tap,
and start_current_pct (section 5.5).

The table gives the figures of the CI run of commit 1da0325, on transistors with the extracted
array.

| Figure                                   | tt     | slow   | fast   | Unit |
|------------------------------------------|--------|--------|--------|------|
| SFDR (row sfdr)                          | 59.18  | 59.13  | 59.14  | dB   |
| SNDR                                     | 50.07  | 50.12  | 50.03  | dB   |
| Largest spur, bin                        | 19     | 19     | 19     |      |
| Circuit-added error, circuit_error_lsb   | 0.033  | 0.028  | 0.036  | LSB  |
| Circuit-added spurs, excess_sfdr_db      | 69.44  | 71.12  | 68.90  | dB   |
| Largest circuit-added spur, bin          | 22     | 22     | 22     |      |
| Clock-edge spread                        | 0.88   | 1.10   | 0.98   | ps   |
| start_current_pct                        | -0.002 | -0.005 | -0.001 | %    |

The model ran in the same testbench at each corner, with the parameters of that corner's block
runs (section 10.1), and its spectrum windows start at the retiming edge plus the delay measured
in its own run. The agreement rows take the absolute difference from the transistor figure of the
same run.

| Model figure                                 | tt    | slow  | fast  | Unit |
|----------------------------------------------|-------|-------|-------|------|
| SFDR                                         | 59.17 | 59.17 | 59.17 | dB   |
| SNDR                                         | 50.14 | 50.18 | 50.13 | dB   |
| circuit_error_lsb                            | 0.036 | 0.034 | 0.037 | LSB  |
| excess_sfdr_db                               | 68.61 | 69.06 | 68.35 | dB   |
| SFDR agreement (row model_agreement)         | 0.01  | 0.04  | 0.03  | dB   |
| excess_sfdr_db agreement (project's row)     | 0.83  | 2.06  | 0.55  | dB   |
| SNDR agreement                               | 0.07  | 0.06  | 0.10  | dB   |
| circuit_error_lsb agreement                  | 0.003 | 0.005 | 0.001 | LSB  |
| SNDR at fs x 101/256 (stretch row)           | 49.78 | 49.78 | 49.79 | dB   |
| SFDR at fs x 101/256 (stretch row)           | 61.80 | 61.76 | 61.82 | dB   |

The excess_sfdr_db agreement at slow, 2.06 dB against its 3 dB row, is the closest margin of the
model's rows. It read 0.72 dB in the convergence run of commit c184e89, before the record's first
code followed its last: that fix moved the transistors' largest circuit-added spur from 69.82 to
71.12 dB below the tone and the model's from 69.10 to 69.06 dB.

![Spectrum of the transistor sine at each corner](sine_spectrum.png)

Figure 1. Spectrum of the transistor sine (bars) and of the model (circles) at the three
corners, extracted array, CI run of commit 1da0325. The corners are drawn side by side within each
bin.

### 5.2 Sine near Nyquist

The testbench sine_nyquist runs in the same way with 64 codes at fs x 29/64 (90.6 MHz), after the
same five lead-in periods and with the record's first code after its last, at a trtol of 0.5 with
at most 50 ps steps (section 5.4). An ideal record of these codes reads 49.84 dB SNDR and 55.27 dB
SFDR. The project holds its SNDR to at least 48 dB at every corner (row nyquist_sndr), the model's
SNDR to within 1 dB of it (row model_nyquist_agreement) and the model's circuit-added error to
within 0.03 LSB rms of the transistors' (row model_error_agreement). The figures come from the CI
run of commit 1da0325, on transistors with the extracted array.

| Figure                                         | tt     | slow    | fast   | Unit |
|------------------------------------------------|--------|---------|--------|------|
| SNDR (row nyquist_sndr)                        | 49.86  | 49.89   | 49.81  | dB   |
| SFDR                                           | 55.18  | 55.18   | 55.18  | dB   |
| circuit_error_lsb                              | 0.026  | 0.030   | 0.024  | LSB  |
| excess_sfdr_db                                 | 73.97  | 70.62   | 74.05  | dB   |
| Clock-edge spread                              | 1.64   | 1.84    | 1.56   | ps   |
| start_current_pct                              | -0.008 | -0.0075 | -0.008 | %    |
| Model SNDR                                     | 49.61  | 49.61   | 49.61  | dB   |
| Model circuit_error_lsb                        | 0.022  | 0.021   | 0.023  | LSB  |
| SNDR agreement (row model_nyquist_agreement)   | 0.25   | 0.29    | 0.20   | dB   |
| circuit_error_lsb agreement (row model_error_agreement) | 0.004 | 0.009 | 0.001 | LSB |

SNDR near Nyquist is set almost wholly by quantisation, so the SNDR agreement says little about
the circuit, and the row on the circuit-added error holds the model to the circuit itself. The CI
runs of commit aade968 read the transistors' error as 0.097, 0.086 and 0.113 LSB, three to four
times the model's. All but about 0.03 LSB of it came from the record's last sample, whose period
mean lacked the start of the next transition while every other sample held one. The record's
first code now follows its last, and the model needed no new mechanism (Dalsteer Design Failures,
section 15).

### 5.3 Across Frequency

Figure 2 shows the model from the committed parameter sets (section 10.1) at 16 coherent tones
between DC and Nyquist, in 256-point records at fs x k/256 for odd k from 3 to 123, produced by
`make sweep`. The transistor records at fs x 11/128 and fs x 29/64 of sections 5.1 and 5.2 are
drawn on the same axes. They hold 128 and 64 points, whose ideal codes read 59.1 and 55.3 dB
SFDR, so their SFDR sits below the 256-point records' for that reason alone. The model's SFDR
stays between 61.7 and 62.4 dB about the ideal codes' 62.1 dB at every tone and corner, SNDR falls
from 50.2 to 49.8 dB towards Nyquist, and the circuit-added spur is largest mid-band, 63.2 dB
below the tone at 52 MHz at the fast corner.

![Model SFDR, SNDR and circuit-added spur against output frequency](dynamic_sweep.png)

Figure 2. Model at 16 tones and three corners, `make sweep` from the committed parameter sets on
commit 7482a87, with the transistor records (squares) of the CI run of commit 1da0325.

`make nyquist-transistors` runs the transistor sine at fs x 101/256 (39.5 MHz, 256 points) at
the three corners, outside CI, with the model from the same run's block runs beside it. Its
configuration ran as `signoff sim nyquist/dalsteer_nyquist.toml sine_101 --corner tt,slow,fast`
on commit caf7b33. An ideal record of these codes reads 50.08 dB SNDR and 62.11 dB SFDR. That run
predates the record's first code following its last (section 5.1), so its last sample lacked the
next transition and its circuit_error_lsb counts that sample's error. It was not run again.

| Figure                     | tt    | slow  | fast  | Unit |
|----------------------------|-------|-------|-------|------|
| SNDR                       | 49.82 | 49.95 | 49.78 | dB   |
| SFDR                       | 61.39 | 61.84 | 61.46 | dB   |
| circuit_error_lsb          | 0.073 | 0.072 | 0.083 | LSB  |
| excess_sfdr_db             | 67.76 | 67.00 | 66.68 | dB   |
| Clock-edge spread          | 1.77  | 2.11  | 1.87  | ps   |
| Model SNDR                 | 49.79 | 49.77 | 49.80 | dB   |
| Model SFDR                 | 61.78 | 61.77 | 61.75 | dB   |
| Model circuit_error_lsb    | 0.042 | 0.039 | 0.044 | LSB  |

The stretch rows, SNDR at least 47 dB and SFDR at least 50 dB at this tone, are judged on the
model, and the transistors meet them as well at every corner.

### 5.4 Time-Step Control

A transient's accuracy near Nyquist is set by its time-step control. At ngspice's default trtol
of 7, the clock driver's edges were crossed in steps of tens of picoseconds, and the retiming
clock's delay wandered from period to period. At the slow corner the 29/64 record then read
43.78 dB SNDR with a 42.5 ps clock-edge spread, against 49.85 dB and 2.3 ps at a trtol of 1
(Dalsteer Design Failures, section 11). The error was the simulation's, not the circuit's, so no
size changed.

Every converter testbench states its control beside its tran line. The 128-point sine runs at a
trtol of 1 with at most 100 ps steps, the near-Nyquist record at a trtol of 0.5 with at most
50 ps, and the full-scale, settling, glitch and ramp testbenches at the default trtol with at most
20 ps (settling and glitch) or 100 ps steps. `make convergence` reruns every dynamic testbench at
every corner with the control tightened, the sine records to half their trtol and step and the
others to a trtol of 1. A spectral record counts as converged
when the period means of the two runs differ by at most 0.02 LSB rms and 0.05 LSB in any sample
and the clock-edge spread stays under 3 ps. Every other figure must move by less than a tenth of
its margin to its limit.

The first convergence run (`make convergence` on commit c184e89, in Dalsteer Time-Step Convergence of
that run) converged in 37 of its 38 rows. The near-Nyquist record at the slow corner, then at
a trtol of 1, moved by 0.016 LSB rms and by 0.070 LSB in one sample, so its CI control was halved
(Dalsteer Design Failures, section 13). The rerun of that record alone at every corner (`make
convergence CONVERGENCE_RAMP=no CONVERGENCE_BENCHES=sine_nyquist` on commit e650a5d, in Dalsteer
Time-Step Convergence of that run, its tightened run at fast repeated alone after the kernel
stopped it for want of memory) compared the new control with a trtol of 0.25 and 25 ps. Both
records were run again after the record's first code came to follow its last (`make convergence
CONVERGENCE_RAMP=no CONVERGENCE_BENCHES="sine sine_nyquist"` on commit 7482a87, in Dalsteer
Time-Step Convergence of that run), and all 15 of its rows converged. The table gives the largest
move of each testbench over its corners, from the latest run that covered it.

| Testbench            | CI control            | Largest move                            | Allowed                  | Verdict   | Run     |
|----------------------|-----------------------|-----------------------------------------|--------------------------|-----------|---------|
| sine, 11/128         | trtol 1, 100 ps       | 0.0069 LSB rms, 0.022 LSB (slow)        | 0.02 LSB rms, 0.05 LSB   | converged | 7482a87 |
| sine, clock spread   | trtol 1, 100 ps       | 1.10 ps in CI, 0.90 ps tightened (slow) | under 3 ps               | converged | 7482a87 |
| sine, power          | trtol 1, 100 ps       | 0.003 mW (fast)                         | 0.56 mW                  | converged | 7482a87 |
| sine_nyquist, 29/64  | trtol 1, 100 ps       | 0.016 LSB rms, 0.070 LSB (slow)         | 0.02 LSB rms, 0.05 LSB   | not converged, control halved | c184e89 |
| sine_nyquist, 29/64  | trtol 0.5, 50 ps      | 0.0091 LSB rms, 0.023 LSB (slow)        | 0.02 LSB rms, 0.05 LSB   | converged | 7482a87 |
| sine_nyquist, spread | trtol 0.5, 50 ps      | 1.84 ps in CI, 1.63 ps tightened (slow) | under 3 ps               | converged | 7482a87 |
| fullscale            | trtol 7, 100 ps       | 0.0004 % (tt)                           | 0.50 %                   | converged | c184e89 |
| settle, time         | trtol 7, 20 ps        | 0.0043 ns (tt)                          | 0.17 ns                  | converged | c184e89 |
| settle, s_min_v      | trtol 7, 20 ps        | 0.0007 V (tt)                           | 0.045 V                  | converged | c184e89 |
| glitch, ratio        | trtol 7, 20 ps        | 0.0088 (slow)                           | 0.17                     | converged | c184e89 |
| glitch, tail         | trtol 7, 20 ps        | 0.0008 LSB (fast)                       | 0.0060 LSB               | converged | c184e89 |
| ramp, smallest step  | trtol 7, 100 ps       | 0.00017 LSB (segment 3)                 | 0.10 LSB                 | converged | c184e89 |
| ramp, DNL            | trtol 7, 100 ps       | 0.00022 LSB (segment 0)                 | 0.050 LSB                | converged | c184e89 |

The full-scale, settling, glitch and ramp testbenches did not change with the sine stimulus, and
their convergence was not run again.

### 5.5 Start State

Every converter testbench starts from the reset code. The operating point gets hints for each
retiming cell's slave latch, switch gates and data, and the nodes M and MB of each master latch
are set with .ic, without uic. The master holds on its keeper alone while CK is high at time zero,
and with hints alone the operating point left it at its metastable midpoint, from which some
slaves follow under mismatch (Dalsteer Design Failures, section 12). The sine records fail when
their log shows a transient operating point or an .ic on a node that does not exist, since either
loses the start state without an error. Each prints start_current_pct, the full-scale current 1 ns
after time zero against its mean over the last lead-in period, which rows hold within 0.1 % at
every corner and in every mismatch sample of the near-Nyquist record. A single B0 cell left off
would move it by 0.4 %.

One mismatch sample shows the fix. Sample 1 (seed 1) of `make mismatch-sine` on commit 54a7822, at
the slow corner and fs x 11/128, read a start current of +0.0066 %, 59.15 dB SFDR, 49.84 dB SNDR
and 0.068 LSB of circuit-added error. Its deck, rerun as a scratch copy with the masters' .ic
lines taken out, started 9.39 % low and read 57.19 dB SFDR, 47.80 dB SNDR and 0.232 LSB (Dalsteer
Design Failures, section 12).

### 5.6 Over Mismatch

The near-Nyquist record also runs with three fixed-seed mismatch samples at the slow corner, on
every device of the converter with the extracted array. Each sample must hold SNDR at least 48 dB
(row nyquist_mismatch_sndr), a circuit-added error of at most 0.15 LSB rms (row
nyquist_mismatch_error) and its start current within 0.1 % (row start_current_mismatch). A start
fault in one or two cells leaves SNDR near 48 to 49.6 dB and SFDR within the quantisation floor's
scatter (Design Review of the Architecture, finding 29), so the error row stands beside the SNDR
row and no SFDR row is kept over the samples. The model in each sample takes its parameters from
that sample's own block runs, which run under the same seed but in decks of their own, so its cells
carry mismatch of the same spread. Whether each device draws the same value in the block runs as in
the converter's transient was not checked.

The table gives the three samples of the CI run of commit 1da0325 beside that run's nominal
record at slow. The min, mean and max columns cover the samples alone.

| Figure                         | nominal | sample 1 | sample 2 | sample 3 | min    | mean    | max    | Unit |
|--------------------------------|---------|----------|----------|----------|--------|---------|--------|------|
| SNDR (row nyquist_mismatch_sndr) | 49.89 | 49.49    | 49.71    | 49.67    | 49.49  | 49.62   | 49.71  | dB   |
| circuit_error_lsb (row nyquist_mismatch_error) | 0.030 | 0.048 | 0.046 | 0.050 | 0.046 | 0.048 | 0.050 | LSB |
| start_current_pct (row start_current_mismatch) | -0.0075 | -0.0058 | -0.0073 | -0.0017 | -0.0073 | -0.0049 | -0.0017 | % |
| SFDR                           | 55.18   | 55.12    | 55.25    | 55.27    | 55.12  | 55.21   | 55.27  | dB   |
| excess_sfdr_db                 | 70.62   | 70.05    | 69.11    | 70.36    | 69.11  | 69.84   | 70.36  | dB   |
| Clock-edge spread              | 1.84    | 1.60     | 1.65     | 1.78     | 1.60   | 1.68    | 1.78   | ps   |
| Model circuit_error_lsb        | 0.021   | 0.039    | 0.042    | 0.045    | 0.039  | 0.042   | 0.045  | LSB  |
| circuit_error_lsb agreement    | 0.009   | 0.010    | 0.004    | 0.005    | 0.004  | 0.006   | 0.010  | LSB  |

Mismatch raises the circuit-added error from 0.030 to at most 0.050 LSB rms, a third of its row's
limit, and costs at most 0.40 dB of SNDR against the nominal record.

`make mismatch-sine` runs the 128-point record at fs x 11/128 over five samples at the slow
corner, outside CI. Its table, doc/mismatch_sine.md, is written by tools/sample_table.tcl from
the run on commit 54a7822:

| Figure                       | nominal | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 | min    | mean    | max   | Unit |
|------------------------------|---------|----------|----------|----------|----------|----------|--------|---------|-------|------|
| SFDR                         | 59.13   | 59.15    | 59.28    | 59.09    | 59.11    | 58.99    | 58.99  | 59.12   | 59.28 | dB   |
| SNDR                         | 50.12   | 49.84    | 50.05    | 50.01    | 49.92    | 49.54    | 49.54  | 49.87   | 50.05 | dB   |
| excess_sfdr_db               | 71.12   | 65.95    | 67.22    | 69.59    | 72.59    | 59.97    | 59.97  | 67.06   | 72.59 | dB   |
| circuit_error_lsb            | 0.028   | 0.068    | 0.049    | 0.050    | 0.045    | 0.101    | 0.045  | 0.063   | 0.101 | LSB  |
| Clock-edge spread            | 1.10    | 1.06     | 1.08     | 1.13     | 0.91     | 1.13     | 0.91   | 1.06    | 1.13  | ps   |
| start_current_pct            | -0.005  | 0.0066   | -0.011   | 0.0097   | -0.024   | 0.011    | -0.024 | -0.0015 | 0.011 | %    |
| Power                        | 4.06    | 4.07     | 4.05     | 4.05     | 4.08     | 4.05     | 4.05   | 4.06    | 4.08  | mW   |
| Model SNDR                   | 50.18   | 50.12    | 50.12    | 50.11    | 50.08    | 49.89    | 49.89  | 50.06   | 50.12 | dB   |
| Model circuit_error_lsb      | 0.034   | 0.051    | 0.054    | 0.046    | 0.052    | 0.076    | 0.046  | 0.056   | 0.076 | LSB  |
| Model against transistors, circuit_error_lsb | 0.005 | 0.016 | 0.005 | 0.003 | 0.007 | 0.026 | 0.003 | 0.011 | 0.026 | LSB |

The min, mean and max columns cover the five samples and leave the nominal run out. Mismatch
raises the circuit-added error from 0.028 to 0.045 to 0.101 LSB rms and costs up to 0.58 dB of
SNDR, and every sample's SFDR lies within 0.15 dB of the nominal one. Sample 5 has the largest
circuit-added spur, 59.97 dB below the tone, and the model of that sample, with the currents and
timing of its own block runs, reads 0.076 LSB against the transistors' 0.101 LSB.

## 6. Static Linearity

The yield was measured at the slow corner in 40 fixed-seed mismatch samples of the extracted
array. Each sample takes the 34 group currents from one operating point of bias, array and switch
pairs, with every pair steered to OUTP and both outputs at their full-scale levels. The currents
feed the model's static transfer over the 256 codes, and INL and DNL are taken against the
end-point line. A sample passes when both stay within 0.5 LSB.

The figures below come from the CI run of commit 0cd214a, and the CI run of commit 1da0325 read
the same figures.

| Figure                                | Value    | Limit             |
|---------------------------------------|----------|-------------------|
| Samples within 0.5 LSB of INL and DNL | 40 of 40 | at least 38 of 40 |
| Worst INL over the samples (LSB)      | 0.270    | 0.5               |
| Worst DNL over the samples (LSB)      | 0.157    | 0.5               |
| Mean of the samples' worst INL (LSB)  | 0.165    | none              |
| Mean of the samples' worst DNL (LSB)  | 0.096    | none              |

![INL and DNL of the 40 mismatch samples](linearity.png)

Figure 3. INL and DNL against code of the 40 mismatch samples at the slow corner, from the group
currents of the extracted array through the model's static transfer, CI run of commit 1da0325,
whose 40 samples read the figures of the table above.

## 7. Step Response

Figure 4 shows the full-scale step from code 0 to 255 against time from the retiming edge. Its
right half shows the distance from the final level, with the 0.5 LSB band. The disturbance about
2.7 ns after the edge follows the rising CLK edge, where the closing slave latches inject clock
charge towards the switch gates (Dalsteer Design Failures, section 5, Slave clock injection reached
the outputs). It stays inside the band at every corner.

![Full-scale step at the three corners](fullscale_step.png)

Figure 4. Full-scale step, code 0 to 255, at the three corners, extracted array, CI run of commit
1da0325. Only the rising step is drawn. The falling step settled within 1 ps of it.

Figure 5 shows the midscale transition from code 127 to 128, in LSB taken from the 64 to 72 step
of the same run. The glitch row compares the area of this transition's deviation from a fitted
single-pole step with that of the 64 to 72 step. The shaded window from 1.0 to 2.5 ns after the
edge is where the row midscale_tail takes its largest deviation.

![Midscale transition at the three corners](midscale_step.png)

Figure 5. Midscale transition, code 127 to 128, at the three corners, extracted array, CI run of
commit 1da0325.

## 8. Power

The power row is the mean current of the VDD pin during the 128 samples of the sine, times VDD. It
includes the current drawn through the 50 ohm loads, which are tied to VDD, and excludes the
testbench buffers, which run from their own supply. The CI run of commit 4a989af, with the array
and bias extracted, read the figures below, as did the CI run of commit 34e63f6 with the bias as a
schematic. The mismatch samples of `make mismatch-sine` (section 5.6), with the bias before
section 4.4's, read 4.05 to 4.08 mW at the slow corner.

| Corner | Power (mW) | Limit (mW) |
|--------|------------|------------|
| tt     | 5.10       | at most 11 |
| slow   | 4.45       | none       |
| fast   | 5.98       | none       |

The loads and array carry 2 mA in all, about 3.6 mW at 1.8 V. The rest is taken by the bias (about
0.33 mA at GAIN = 7, 0.59 mW at tt), the 34 retiming cells with their drivers, the clock driver and
the logic.

## 9. Layout

Three blocks are drawn by short Magic scripts from the kit's device generators: the
current-source array, the bias and the steering row. The logic is placed and routed by the flow
(section 4.1), and the blocks are not yet assembled into a core. Each drawn block has its own
sign-off configuration with the converter's three corners (section 4.2). The converter's
testbenches simulate the array and the bias from their extractions with capacitance only. The
row's cells stay schematics there, with the estimated clock line, gate and output loads of the
top level, because the drawn row passes every clock edge to the outputs (section 11).

| Block | Script | Size (um) | Area (um2) | Devices, schematic / extracted | Wiring capacitance (fF) |
|-------|--------|-----------|------------|-------------------------------|-------------------------|
| Current-source array | layout/dalsteer_array.tcl | 129.8 x 182.0 | 23,624 | 720 / 720 | 2,689 |
| Bias | layout/dalsteer_bias.tcl | 249.1 x 566.3 | 141,091 | 488 / 490 | 13,739 |
| Steering row | layout/dalsteer_row.tcl, layout/row_cells.tcl | 148.0 x 113.1 | 16,805 | 1,180 / 1,331 | 4,798 |

The extracted counts hold fingers. LVS merges parallel devices, and the bias's two-finger XMPD
and XMPO extract as two devices each. The units of the bias's mirrors that share all four nodes
(XMCOPY, XMCA, XMDIODE, XMDA) are drawn and extracted as separate devices, so each keeps its own
mismatch draw. Resistance is extracted only in the row's own configuration. No inductance is
extracted.

![Drawn current-source array](array.png)

Figure 6. The drawn current-source array, 263 units with their cascodes and 97 dummies in a ring,
23,624 um2. The picture was drawn by `make layout-png` at commit dfa3291. The drawing script
has changed since only in a comment and in where the column tracks are placed from (the same
procedure, moved to gen/sitemap.tcl, with an unchanged GDS), so it shows the array of commit
0cd214a.

The bias is drawn in nine lines of devices, each with a metal 3 channel above it and joined by
metal 4 spines: the two decoupling capacitors, the reference copies and cascode gates, two lines
of the aid diode, the reference mirror with its two resistors, the mode logic's NMOS, the timer
and aid capacitors, the logic's PMOS and three lines of the 72 PMOS unit pairs. Every unit and
its cascode sit side by side with their shared node on a metal 1 strap of its own.

![Drawn bias](bias.png)

Figure 7. The drawn bias, drawn by `make bias-png` at commit 4a989af.

The row holds two rows of 17 sites that face each other across a clock channel, the lower row
upside down. Each site is a retiming latch above its switch pair, 7.7 um wide, and the lower row
takes the even and the upper row the odd column tracks of the array. The clock driver lies in the
channel, and an H-tree on metal 3 (CK) and metal 4 (CKB) reaches every latch at the same length,
121.16 um for CK and 120.32 um for CKB from the split. OUTP and OUTN are 1.8 um metal 5 buses,
OUTN the image of OUTP turned about the row's centre. The S lines leave at the row's bottom edge
on the 7.7 um site pitch, so the core will need a fan-out to the array's 2.6 um column step.

![Drawn steering row](row.png)

Figure 8. The drawn steering row, drawn by `make row-png` at commit 4a989af.

## 10. Model

The model (model/dalsteer_model.sv) is a real-number SystemVerilog description of the converter
for system simulation. It instantiates the logic's decoder and register, and every falling CLK
edge retimes the 34 register bits into the cells. A cell whose bit changed moves its current from
one output to the other as a linear ramp. The side that gains the current reaches half of it
after the arrival delay, with the measured 10 to 90 % rise time, and the side that loses it
follows the departure delay and fall time. The charge that the switch gates couple to each output
flows evenly across that side's ramp, and the cell's output conductance and capacitance change
sides at the ramp's centre. Each output node obeys

C dV/dt = (VDD - V) / R_L - sum over cells of (share I + on g (V - V_ref) + coupled current),

where share is the part of the cell's current on that node and on is 1 while the cell's
conductance sits on it. C is C_L plus, for each cell, its other-side capacitance and, while on,
the difference to its steered-side capacitance. R_L is 50 ohm, C_L is 2.06 pF (2 pF of pad and
60 fF of output bus), and V_ref is VDD - 0.1 V, the level at which the cell currents were taken.

Between the starts, centres and ends of the ramps every term is constant except the steered
current, which is linear in time. At each retiming edge the model lays out these segments, and
it carries both nodes across each one by the exact solution of its linear equation. The period
means and the clock-to-output delay of a record are exact integrals and crossings of the same
solution, so the model holds no integration step.

### 10.1 Parameter Sets

The cell parameters of one corner come from three block runs through the sign-off tool's header
and netlist:

- The cell currents come from an operating point of the bias, the extracted array and the 34
  switch pairs, every pair steered to OUTP and both outputs at their full-scale levels.
- The output conductance (real part at 1 MHz) and the capacitance on the steered and on the other
  side (slope of the imaginary part against frequency) come from an AC run up to 100 MHz of one
  cell of each size (T1, B2, B1, B0, and T18 on the far clock tap).
- The delays from the CLK pin's falling edge, the transition times and the coupled charges come
  from a transient of the clock driver with its line and all 34 latches, of which T1, T18, B2, B1
  and B0 drive their switch pairs and groups into outputs held at VDD - 50 mV.

The operating point and the AC run take the array and, since commit 4a989af, the bias from their
extractions and the switch pairs as schematics. The committed parameter sets of commit 200a506
took the bias as a schematic and were not made again. The edge run takes the latches, switch pairs and clock driver as
schematics with the top level's estimated clock line, since the drawn row joins every cell's
drains on its buses and a run of it cannot give one cell's current alone (Dalsteer Design Failures,
section 27).

Cells T2 to T17 take the figures of T1, and T19 to T31 those of T18. The mode lines come from the
mode testbenches' decks: the full scale at every gain over that at GAIN = 7 (operating points),
and the delay and time constant fitted to the wake at GAIN = 0 and 7 and to the gain step from 7 to
0 and from 0 to 7 (section 4.4). `make model-parameters` runs all of these decks at tt, slow and
fast as the cellruns bench of model/dalsteer_model.toml, two corners at a time, and writes
model/dalsteer_tt.par, dalsteer_slow.par and dalsteer_fast.par. It needs `make logic layout` and
took about 23 minutes on commit 200a506 beside other runs. The first line of each set names the run
that made it, and the committed sets come from one run at commit 200a506. The sine testbench
makes the same block runs beside the transistor sine, so its model figures (section 5) use the
parameters of their own run.

The table gives the measured cells and the mode lines of the committed sets.

| Parameter                          | Cell | tt     | slow   | fast   | Unit |
|------------------------------------|------|--------|--------|--------|------|
| Current                            | T1   | 63.81  | 63.45  | 64.15  | uA   |
| Current                            | B0   | 7.976  | 7.931  | 8.019  | uA   |
| Output resistance                  | T1   | 1.78   | 1.57   | 1.73   | Gohm |
| Capacitance, steered side          | T1   | 7.45   | 7.82   | 7.13   | fF   |
| Capacitance, other side            | T1   | 5.57   | 6.01   | 5.10   | fF   |
| Arrival delay from the CLK pin     | T1   | 405    | 586    | 333    | ps   |
| Arrival delay from the CLK pin     | T18  | 414    | 594    | 343    | ps   |
| Arrival delay from the CLK pin     | B0   | 407    | 579    | 340    | ps   |
| Departure delay from the CLK pin   | T1   | 405    | 594    | 328    | ps   |
| Rise time, 10 to 90 %              | T1   | 43     | 57     | 37     | ps   |
| Fall time, 10 to 90 %              | T1   | 38     | 87     | 33     | ps   |
| Coupled charge, gaining side       | T1   | -1.88  | -1.07  | -2.64  | fC   |
| Coupled charge, losing side        | T1   | 1.90   | 0.53   | 3.01   | fC   |
| Full scale at GAIN = 0 over GAIN = 7 | -  | 0.12512 | 0.12512 | 0.12525 | -  |
| Wake delay and time constant, GAIN = 0 | - | 13, 112 | 215, 91 | 0, 116 | ns |
| Wake delay and time constant, GAIN = 7 | - | 186, 78 | 372, 37 | 0, 93  | ns |
| Gain step delay and time constant, 7 to 0 | - | 0, 97 | 0, 94 | 0, 94 | ns |
| Gain step delay and time constant, 0 to 7 | - | 214, 83 | 374, 52 | 160, 76 | ns |

A negative charge leaves the output node, so it lowers the current that the output sinks.

### 10.2 Use in a System Simulation

The model is plain IEEE 1800 SystemVerilog and is compiled with the logic in Icarus 13 or
Verilator 5, for example

```
iverilog -g2012 -o system.vvp model/dalsteer_model.sv rtl/dalsteer_logic.sv system_tb.sv
verilator --binary --timing --top-module system_tb model/dalsteer_model.vlt \
  model/dalsteer_model.sv rtl/dalsteer_logic.sv system_tb.sv
```

The Verilator file model/dalsteer_model.vlt waives the width warning of the decoder's comparison
in the logic. Without a parameter file the model has ideal cells (7.84375 uA per unit, no output
conductance, capacitance or timing) and the bench's loads. The function load(path) reads one
corner's set, puts both outputs at rest and returns 1. It returns 0 and changes nothing when the
file cannot be read or is short, long or garbled. A parameter file holds numbers in SI units and
may carry blank lines and comment lines starting with . Its first line gives VDD, load
resistance, load capacitance and V_ref, and each of the next 34 lines one cell (T1 to T31, B0,
B1, B2) as current, conductance, steered-side capacitance, other-side capacitance, arrival delay,
departure delay, rise time, fall time, gaining-side charge and losing-side charge.

The ports are given in the table below. The system testbench drives CLK, RST_N and D as on the
pins, with a `timescale of 1 ns / 1 ps, and holds RST_N low across at least one rising CLK edge.
The code reaches the outputs half a period after the rising edge that samples it, as on the
transistors.

| Port                       | Direction | Content                                                        |
|----------------------------|-----------|----------------------------------------------------------------|
| CLK, RST_N, D[7:0]         | Input     | As the converter's pins                                        |
| code[7:0]                  | Output    | Code held by the retiming cells, unknown until the first retiming edge after reset |
| outp_voltage, outn_voltage | Output    | Output node voltages (V)                                       |
| outp_sink, outn_sink       | Output    | Current drawn from each output by the cells (A)                |
| outp_current, outn_current | Output    | Static currents summed by the register's state (A)             |

Verilator has no unknown state, so there the cells start steered to OUTN rather than split
between the outputs, and code[7:0] reads 0 until the first retiming edge.

The parameter STEP (default 10 ps) sets how often the voltage and sink ports are refreshed. They
are exact at every refresh and at every retiming edge, and STEP = 0 refreshes them at the edges
only. A testbench that needs the outputs between refreshes or their period means calls the
model's own tasks, as the sine testbench (model/dalsteer_sine_tb.sv) does. The table lists
them.

| Name                                   | Kind     | Use                                                         |
|----------------------------------------|----------|-------------------------------------------------------------|
| load(path)                             | Function | Reads a parameter file, 1 when it was taken                 |
| retimed, last_edge                     | Event    | Triggered once each retiming edge is handled, at last_edge (s) |
| advance(t)                             | Task     | Carries voltage_p and voltage_n to time t (s), never past the next retiming edge |
| integral(from, to, area)               | Task     | Integral of v(OUTN) - v(OUTP) over [from, to] (V s), ahead of the state and before the next retiming edge |
| reach(from, to, target, rising, time)  | Task     | First time in [from, to] at which v(OUTN) - v(OUTP) reaches target, or -1 |

The project's scripts run the sine testbench through tools/model.tcl. Its model::record returns
the period means and the delay of a code sequence, taken as tools/spectrum.tcl takes them from a
transistor waveform (section 5), and model::waveform writes the same run as a waveform file. Both
run in Icarus, or in Verilator when model::simulator is verilator.

`make model-speed` runs the model on a 10 us sine (2,000 samples at fs x 173/2000) at tt from the
committed set and prints the simulated time per CPU second, and its ratio to the transistor sine
of a run folder (SPEED_RUN, by default build/signoff/dalsteer), from the analysis time that
ngspice logs. The table gives one run on commit a1490a0, with SPEED_RUN set to the folder of
`make sine` started on commit c416c07, on this project's eight-core machine while five other
simulations shared it. The transistor sine there simulated 0.675 us in 1,205 s of CPU, or
0.00056 us/s.

| Simulator   | Output ports refreshed           | Simulated time per CPU second | Against the transistors |
|-------------|----------------------------------|-------------------------------|-------------------------|
| Icarus 13   | At the retiming edges (STEP = 0) | 1.47 us/s                     | 2,627 times             |
| Icarus 13   | Every 10 ps (default STEP)       | 0.80 us/s                     | 1,422 times             |
| Verilator 5 | At the retiming edges            | 436 us/s                      | 778,878 times           |

On a quieter machine an earlier run read 2.6, 1.2 and 710 us/s. The Verilator build takes about
30 s, outside the figures.

### 10.3 Verification

The model's tests (`make test`) hold it to known answers in Icarus. With equal currents, no cell
timing and a 50 fs load pole, each period mean at fs x 11/128 is (2 code - 255) x 50 ohm x one
unit within 20 nV, and the record reads the ideal codes' 59.1 dB SFDR and 50.1 dB SNDR. With
every cell 400 ps late the delay is 400 ps plus the load's 10 % point within 1 fs, and T16 50 ps
later still gives the spur of its hand calculation within 1 dB. A cell with twice its current
moves the static transfer by one group.

On a ten-code sequence with five timing classes, B2 switching at the edge itself and large
conductance, capacitance and coupled charge, the closed form agrees with a fine-step integration
of the same equations within 2 uV on a 50 ps grid, 0.2 uV in every period mean and 0.01 ps in
the delay. Its record matches tools/spectrum.tcl applied to its own waveform at 1 ps, its
refreshed ports match its exact outputs within 1 nV in Icarus and in Verilator, and a Verilator
build repeats the Icarus record within 0.1 nV after a clean Verilator lint of the model. Short, long and garbled parameter
files are refused by the model and by tools/model.tcl alike. The self-checking logic testbench
runs the model with ideal cells around the mapped logic, and the linearity testbench reads its
static transfer for each mismatch sample.

### 10.4 Tone Sweep

`make sweep` runs the model from the committed sets at 16 coherent tones from 2.3 to 96.1 MHz
(256-point records at odd bins 3 to 123) at each corner, writes SFDR, SNDR and excess_sfdr_db to
build/sweep/sweep.tsv and draws Figure 2 (section 5.3). With RUN set to a run folder whose spec
folder holds the sine and sine_nyquist testbenches, the transistor records of that run at
fs x 11/128 and 29/64 are drawn as squares and named by RUN_LABEL, and a figure that the run does
not hold is listed under the plot and not drawn.

## 11. Not Run

The following checks were not run for the figures in this datasheet.

- The drawn row in the converter's testbenches. The switch pairs, latches and clock driver are
  simulated as schematics with the top level's estimated wire loads, because the drawn row passes
  every clock edge to the outputs (Dalsteer Design Failures, section 28). The array's and the bias's
  extractions hold capacitance only, and no testbench has the wire resistance or inductance of
  any block. The logic's routed layout from the stock flow is not put back into the converter's
  testbenches.
- The assembled core: the S lines and bias lines between the blocks are the top level's estimates.
- The converter's full-scale, settle and glitch testbenches at the crossings on the extracted bias
  (section 4.3 holds the earlier run), and the skew testbench at the crossings.
- Mismatch in the transients other than the sine records. Mismatch enters the linearity yield,
  the near-Nyquist record (three samples) and, outside CI, the 128-point record (five samples), all
  at the slow corner only. The settling, glitch, full-scale and ramp testbenches run nominal devices.
- The ramp at the slow and fast corners, and the linearity yield at tt and fast. The specification
  asks for them at one corner each.
- Any update rate other than 200 MS/s, and any tone on transistors other than fs x 11/128,
  29/64 and 101/256.
- The model at the crossings. The model takes mismatch in its currents and timing only through the
  block runs of a mismatch sample in the sine testbenches.
- The sine, ramp and linearity testbenches at the crossings.
- DRC density and antenna rules on the drawn blocks. The sign-off tool runs neither on them.
- The flow's LVS of the routed logic, which fails as installed on this machine.
- The modes over mismatch other than the gain at slow and fast and the wake at slow (section 4.4),
  and gain steps other than 7 to 0 and 0 to 7 in transients.
- Noise. The converter's devices are silent in a transient, and no estimate from a noise analysis
  was made.

No block has a feedback amplifier or a self-biased loop, so the specification's stability and
start-up rows do not apply.

The plots in this datasheet are generated files, committed with their generators doc/plots.tcl
and model/sweep.tcl. They are redrawn with `make plots RUN=build/signoff/dalsteer RUN_LABEL="CI
run of ..."` from a sign-off run folder and with `make sweep`. Figures 1, 3, 4 and 5 were drawn
with `make plots` from the folder of the CI run of commit 1da0325, and Figure 2 with `make sweep`
and that run's folder as RUN. The pictures of the drawn blocks are redrawn with `make layout-png`,
`make bias-png` and `make row-png`.
