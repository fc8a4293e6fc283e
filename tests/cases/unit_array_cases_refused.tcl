# Test input: a case table whose one call the generator's check refuses
# (units of 0.5 um split into fingers under the narrowest of 0.3 um)
set cases {
    unit_array_thin  unit_array  {type n w 0.5 l 1 rows 1 columns 2}
    mirror_wrong     mirror_pair {}
}
