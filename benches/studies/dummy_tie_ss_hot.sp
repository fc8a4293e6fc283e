* dummy tie leakage at ss 125 C
* ----------------------------------------------------------------------
* dummy_tie_ss_hot.sp
* Leakage of one dummy at ss 125 C
* ----------------------------------------------------------------------

.lib cornerMOShv.lib mos_ss
.temp 125
.include dummy_tie.inc
.end
