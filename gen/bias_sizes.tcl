# =============================================================================
# bias_sizes.tcl -- unit sizes of the bias
# =============================================================================
#
# Sourced by the bias's netlist generator and its drawing.

# unit devices of the NMOS input mirror, the PMOS mirror and the array
set nmos_w   24
set nmos_l   8
set ncas_w   24
set ncas_l   1
set pmos_w   20
set pmos_l   4
set pcas_w   80
set pcas_l   0.5
set array_w  3
set array_l  2.7
set arcas_w  4
set arcas_l  1

# main units of the always-on group and of the groups of GAIN0 to GAIN2,
# aid copies per main unit, and reference-group units of the array
set group_units {1 1 2 4}
set aid_copies  7
set ref_units   8

# gate-switch width per unit, for the main and the aid units
set pass_w      1
set aid_pass_w  4

# cut-switch width per main unit between a gain group's drains and VBN
set cut_w       10
