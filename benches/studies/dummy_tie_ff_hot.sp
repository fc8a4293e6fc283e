* dummy tie leakage at ff 125 C
* ----------------------------------------------------------------------
* dummy_tie_ff_hot.sp
* Leakage of one dummy at ff 125 C
* ----------------------------------------------------------------------

.lib cornerMOShv.lib mos_ff
.temp 125
.include dummy_tie.inc
.end
