* =============================================================================
* dut.inc -- converter netlists for the benches
* =============================================================================

.include cells/dalsteer_bias.spice
.include cells/dalsteer_array.spice
.include cells/dalsteer_switch8.spice
.include cells/dalsteer_switch4.spice
.include cells/dalsteer_switch2.spice
.include cells/dalsteer_switch1.spice
.include cells/dalsteer_latch.spice
.include cells/dalsteer_clock.spice
.include cells/dalsteer.spice
.include build/logic/dalsteer_logic.spice
