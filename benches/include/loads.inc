* =============================================================================
* loads.inc -- output loads of every converter and block deck
* =============================================================================

* 50 ohm to VDD on each output, with its sense source and 2 pF of pad and
* board capacitance
ROUTP    vdd       outp_sense 50
VOUTP    outp_sense outp      0
COUTP    outp      0          2p
ROUTN    vdd       outn_sense 50
VOUTN    outn_sense outn      0
COUTN    outn      0          2p
