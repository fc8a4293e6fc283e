# ----------------------------------------------------------------------
# unit_array_cases.tcl
# Calls of the unit_array generator at the edges of its parameters
# ----------------------------------------------------------------------

# Each case is built by `make layouts`, typed out as a schematic by
# cells/unit_array_netlist.tcl and judged by signoff (drc, lvs, pex) as a
# cell of signoff/primitives.toml.
#
# case                    generator    parameters over the generator's defaults
set cases {
    unit_array_n_1x4      unit_array   {type n w 1 l 1 rows 1 columns 4}
    unit_array_n_1x2_w06  unit_array   {type n w 0.6 l 1 rows 1 columns 2}
    unit_array_p_1x4_w06  unit_array   {type p w 0.6 l 1 rows 1 columns 4}
    unit_array_n_2x2_w06  unit_array   {type n w 0.6 l 1 rows 2 columns 2}
    unit_array_p_2x2_w06  unit_array   {type p w 0.6 l 1 rows 2 columns 2}
    unit_array_n_1x1_l045 unit_array   {type n w 0.6 l 0.45 rows 1 columns 1}
    unit_array_p_1x1_l045 unit_array   {type p w 0.6 l 0.45 rows 1 columns 1}
    unit_array_n_2x1_l10  unit_array   {type n w 0.6 l 10 rows 2 columns 1}
    unit_array_p_1x1_l10  unit_array   {type p w 0.6 l 10 rows 1 columns 1}
    unit_array_n_1x4_w20  unit_array   {type n w 20 l 0.45 rows 1 columns 4}
    unit_array_p_1x16_w06 unit_array   {type p w 0.6 l 1 rows 1 columns 16}
    unit_array_p_16x1_w06 unit_array   {type p w 0.6 l 0.45 rows 16 columns 1}
    unit_array_n_1x2_two  unit_array   {type n w 0.8 l 1 rows 1 columns 2 dummies 2}
    unit_array_p_2x2_two  unit_array   {type p w 0.6 l 1 rows 2 columns 2 dummies 2}
}
