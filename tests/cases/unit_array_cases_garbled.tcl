# Test input: a garbled case table
set cases {
    unit_array_half  unit_array  {type n w 1
