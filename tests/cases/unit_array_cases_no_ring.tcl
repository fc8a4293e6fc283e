# Test input: a case table whose one call has no ring
set cases {
    unit_array_bare  unit_array  {type n w 1 l 1 rows 1 columns 2 ring 0}
}
