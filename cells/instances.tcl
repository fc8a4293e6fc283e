# ----------------------------------------------------------------------
# instances.tcl
# Default instances of the primitives
# ----------------------------------------------------------------------

# instance   generator     parameters over the generator's defaults
set instances {
    mirror_pair    mirror_pair  {}
    mirror_pair_p  mirror_pair  {type p w 2 l 4 series 2 strings 2 pattern {AB BA}}
    guard_ring     guard_ring   {}
    diff_pair      diff_pair    {}
    diff_pair_p    diff_pair    {type p w 5 l 2}
    unit_array     unit_array   {}
}
