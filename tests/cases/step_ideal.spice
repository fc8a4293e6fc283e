* ----------------------------------------------------------------------
* step_ideal.spice
* Ideal clamped mirror for the step bench
* ----------------------------------------------------------------------

* IN sits case_offset from VCLAMP and moves by case_swing more in a
* triangle of 200 ns peaking at case_swing_at. OUT sinks case_gain times
* the input current through a first-order lag of case_tau, plus
* case_bump times Ic in a triangle of 200 ns peaking at case_bump_at.
* At case_blip_at, OUT sinks case_blip times Ic more and IN moves by
* case_blip_in, both for 10 ns. The blips are functions of time alone,
* so they set no breakpoint and a run in steps longer than 10 ns can
* step over them. SRC and X end in resistors.
.subckt clamped_mirror IN OUT VG1 VG2 VCLAMP IBIAS VDD VSS

* clamp
etarget target  VSS     VCLAMP  VSS     1
bblipin shifted target  v = 'case_blip_in * (time >= case_blip_at) * (time <= case_blip_at + 10n)'
voffset IN      shifted pwl(0 {case_offset}
+                           {case_swing_at - 100n} {case_offset}
+                           {case_swing_at} {case_offset + case_swing}
+                           {case_swing_at + 100n} {case_offset})

* lag
bfollow follow  VSS     v = 'i(voffset) / ic'
rlag    follow  lag     1k
clag    lag     VSS     {case_tau / 1k}

* bump
vbump   bump    VSS     pwl(0 0
+                           {case_bump_at - 100n} 0
+                           {case_bump_at} {case_bump}
+                           {case_bump_at + 100n} 0)

* output
bout    OUT     VSS     i = 'ic * (case_gain * v(lag) + v(bump) + case_blip * (time >= case_blip_at) * (time <= case_blip_at + 10n))'

* internal nets
rsrc    SRC     VSS     1meg
rx      X       VSS     1meg

.ends clamped_mirror
