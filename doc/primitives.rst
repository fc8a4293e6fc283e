Layout primitives
=================

1 Design
--------

The primitives are Magic Tcl generators for the 3.3 V thick-oxide devices
of IHP SG13G2 (sg13_hv_nmos and sg13_hv_pmos). Each generator takes a
dictionary of parameters, refuses a bad call with a message and without
writing a layout, and draws one flat Magic cell with its ports labelled on
metal. Every drawn gate lies inside the model's valid range (L from 0.45 um
to 10 um, W from 0.3 um to 10 um), and a longer device is drawn as units in
series.

All devices of a primitive sit in horizontal diffusion rows. Neighbouring
elements of a row share a contact, and the contacts alternate between a
drain and the common source. Each row ends in dummy gates (one by default)
whose gate is strapped out to the ring (the bulk port B) and whose outer
diffusion is bridged below the row to the terminal beside it, so a dummy
holds no voltage across its channel and adds only its own diffusion to
that terminal's net. A dummy whose gate and diffusions lie on two nets is
a device of the schematic too, so the schematics of the default instances
hold their dummies. Without a ring the ring's Metal1 is still drawn,
with no tie under it, as the port B of the dummies' gates. Gate poly is joined above or below the row in one strip a group with
one poly contact. Metal2 lines run along the rows, and Metal3 trunks join
them at the cell's sides. In mirror_pair the lines below a row and the
trunks are ordered DA, S, DB, so the two drains never run side by side. A device primitive is wrapped in a guard ring by
default, which is then its only substrate or well tie.

2 Cells
-------

The following table lists the generators and their parameters.

============  ==========================================  ====================================
Cell          Parameters                                  Drawn
============  ==========================================  ====================================
mirror_pair   type, w, l, series, strings, pattern,       devices A and B of strings of units
              dummies, ring                               in series, in rows of a pattern
diff_pair     type, w, l, fingers, dummies, ring          one row of fingers in the order
                                                          AABBBBAA, source at both ends
unit_array    type, w, l, rows, columns, dummies, ring    rows of units of two fingers around
                                                          their own drain, dummy rows above
                                                          and below
guard_ring    type, box, width, port                      closed tie ring of diffusion and
                                                          Metal1 around an inner box
============  ==========================================  ====================================

The pattern of mirror_pair is a list of rows of the letters A and B, one
letter a string, first row at the bottom. A drain contact may only join two
strings of one device, and the centroids of A and B must lie at most half a
string pitch and half a row pitch apart. The fingers of diff_pair must be a
multiple of 4. The unit W of unit_array is split into two fingers of W/2,
and every unit has its drain between its two fingers, also where a row
holds one unit. Its dummy rows are tied by Metal1 to its tie ring, so
they sit at the bulk and load no node of the common source. Without a
ring they are tied to the common source.

3 Ports
-------

The ports of the device primitives are given in the following table.

============  ===========================================  ===============
Cell          Ports                                         Layer
============  ===========================================  ===============
mirror_pair   DA, DB (drains), GA, GB (gates), S (source)  Metal3 trunks
diff_pair     DA, DB, GA, GB                               Metal2 lines
              S                                            Metal3 trunk
unit_array    D<row>_<column> (one drain a unit)           Metal2 pads
              G, S                                         Metal3 trunks
all           B (bulk)                                     Metal1 of the ring
============  ===========================================  ===============

4 Default instances
-------------------

The default instances are signed off in signoff/primitives.toml. The
following table gives their sizes and areas. The areas and wiring
capacitances are those of the run of `signoff run signoff/primitives.toml`
in the CI run of commit fc55572, which closed with SIGNOFF
OPEN, with only the lone ring's LVS open. The unit array's wiring fell
from 156.3 fF when its dummy rows were tied to the ring instead of the
source line.

==============  =====  ====================================  =========  =========
Instance        Type   Devices                               Area um2   Wiring fF
==============  =====  ====================================  =========  =========
mirror_pair     n      A and B each 3 strings of 3 units     1926.1     291.4
                       of 2.5/10, pattern AB BA AB
mirror_pair_p   p      A and B each 2 strings of 2 units     518.3      66.4
                       of 2/4, pattern AB BA
diff_pair       n      A and B each 8 fingers of 10/5        1802.8     198.2
diff_pair_p     p      A and B each 8 fingers of 5/2         655.1      78.2
unit_array      p      4 by 4 units of 4/4 (2 fingers of     1656.4     116.2
                       2/4)
guard_ring      p+     ring of 0.4 um around 12 by 6 um      97.9       0
==============  =====  ====================================  =========  =========

5 Matching
----------

The following table gives the two figures of the specification, each over
40 fixed-seed mismatch samples at tt 27 C on the extracted netlist, from the
same run.

==============  ==========================================  =========================  ===========
Row             Condition                                   Mean -3 sigma to +3 sigma  Limit
==============  ==========================================  =========================  ===========
pair_mismatch   mirror_pair, 1 uA, equal terminal voltages  -1.542 % to 1.480 %        -2 % to 2 %
pair_offset     diff_pair, 4 uA tail, drains at 3 V,        -1.526 mV to 1.503 mV      +-2.5 mV
                common mode 2.35 V
==============  ==========================================  =========================  ===========

The sigma of the mirror pair's ratio (0.504 %) lies above the 0.42 % that
the plan's figures (A_VT of 7 mV um, g_m/I_D of 6.3 /V) give for 225 um2 a
device, while the sigma of the diff pair's offset (0.505 mV at 400 um2 a
device) lies close to the 0.49 mV of 7 mV um. A first diff_pair of 200 um2
a device missed the offset row at -2.81 mV in a run of `signoff sim
signoff/primitives.toml diff`, so the default was doubled.

The default mirror_pair cannot put both centroids at one point, because
each device holds three strings. Both centroids lie on the middle row, one
third of a string pitch (about 10.3 um) apart along the rows, so a linear
gradient along the rows is not cancelled.

6 Own layout checks
-------------------

Four layout checks of the project's own run on every built layout in
`make checks`. The following table gives each rule and its result on the
default instances, from that target.

==========  =========================================================  ==========================================
Check       Rule                                                       Result
==========  =========================================================  ==========================================
dummies     every diffusion row of a matched array ends in a dummy     all rows pass
            (both sides on one net, its gate on a net that reaches a
            diffusion) at both ends
rings       every NMOS array in a closed p+ ring, every PMOS array     all arrays pass, the lone ring passes
            in a closed n+ ring in its NWell
latchup     every part of N+ outside NWell within 20 um of a           worst 10.00 um (mirror_pair), 8.10 um
            contacted substrate tie (LU.b)                             (diff_pair), no N+ outside NWell in the
                                                                       PMOS cells
wide_metal  the wide-metal spacing rules of Metal1 to Metal5 and       no violation
            TopMetal2
==========  =========================================================  ==========================================

The kit's LVS cannot judge the lone guard_ring, because its schematic holds
no device, so the ring check in its lone form stands in for it. The
wide-metal check takes the parallel run of each neighbouring shape as a
whole, as the length along the wide line's edge over which that shape lies
closer than the space limit. A neighbour drawn in steps is therefore judged
by its steps together, while the runs of separate shapes do not add up.

7 Edge cases of unit_array
--------------------------

Three calls that the unit_array check accepts gave layouts that the kit's
DRC deck rejected, and a fourth was found beside them. Each was mended in
the drawing:

- One row of units (`{type n w 1 l 1 rows 1 columns 4}`): the Metal3
  trunks of G and S each joined one Metal2 line, 0.3 by 0.3 um, under the
  Metal3 minimum area of 0.144 um2 (M3.d). A trunk through one line alone
  is now lengthened about its centre to 0.48 um (cells/rows.tcl, `trunk`).
  This lengthens the trunks of the clamped mirror's four one-row arrays
  (amp_casc_a, amp_casc_b, amp_stack_top, sink_ms) by 0.09 um at each
  end; inside the block the block's own Metal3 already joined them.
- Units of 0.6 um (`{type n w 0.6 l 1 rows 2 columns 2}`): the plate of the
  lower dummy row is drawn in two parts, one from the ring up to 0.3 um
  into the row and one from the gate strip up. On a finger of 0.3 um the
  two parts stood 0.12 um apart between the contact columns, under the
  Metal1 space of 0.18 um (M1.b). Where they would stand closer than that
  space, the lower part now runs on to the upper one.
- Two dummies a row end (`{type n w 0.8 l 1 rows 1 columns 2 dummies 2}`),
  found while adding the cases: the gate strip of the two dummies ran over
  the contact between them, whose column stops under the row since the
  dummies' ties of Section 1, 0.14 um below the strip (M1.b). Such a strip
  now starts 0.17 um above the row, where the strap to the ring does. The
  same strip is drawn by every generator, and mirror_pair, mirror_pair_p,
  diff_pair and diff_pair_p drawn with `dummies 2` failed M1.b in the same
  way before this change and pass after it (one `signoff run --only drc`
  of a scratch configuration each way); only the unit_array cases below
  keep this in CI.

The default instances other than the one-row arrays are drawn as before.
The calls of the following table (tests/cases/unit_array_cases.tcl) are
built by `make layouts`, typed out as schematics by
cells/unit_array_netlist.tcl (which also types out cells/unit_array.spice,
held equal to it by a unit test), judged by the own layout checks of
Section 6, and judged by signoff as cells of signoff/primitives.toml. In
the run of `signoff run signoff/primitives.toml` on commit a0637b3 each
passed drc, lvs and pex; the areas and wiring capacitances are from that
run.

=====================  ==========================================  =========  =========
Case                   Call                                        Area um2   Wiring fF
=====================  ==========================================  =========  =========
unit_array_n_1x4       n, w 1, l 1, 1 row, 4 columns               261.4      9.2
unit_array_n_1x2_w06   n, w 0.6, l 1, 1 row, 2 columns             179.7      5.5
unit_array_p_1x4_w06   p, w 0.6, l 1, 1 row, 4 columns             272.7      10.3
unit_array_n_2x2_w06   n, w 0.6, l 1, 2 rows, 2 columns            223.8      10.8
unit_array_p_2x2_w06   p, w 0.6, l 1, 2 rows, 2 columns            245.3      12.2
unit_array_n_1x1_l045  n, w 0.6, l 0.45, 1 row, 1 column           117.0      2.8
unit_array_p_1x1_l045  p, w 0.6, l 0.45, 1 row, 1 column           132.9      3.9
unit_array_n_2x1_l10   n, w 0.6, l 10, 2 rows, 1 column            747.0      38.0
unit_array_p_1x1_l10   p, w 0.6, l 10, 1 row, 1 column             642.5      21.7
unit_array_n_1x4_w20   n, w 20, l 0.45, 1 row, 4 columns           594.4      17.4
unit_array_p_1x16_w06  p, w 0.6, l 1, 1 row, 16 columns            714.5      32.0
unit_array_p_16x1_w06  p, w 0.6, l 0.45, 16 rows, 1 column         596.0      48.3
unit_array_n_1x2_two   n, w 0.8, l 1, 1 row, 2 columns, 2 dummies  219.7      6.7
unit_array_p_2x2_two   p, w 0.6, l 1, 2 rows, 2 columns, 2 dummies 290.7      14.4
=====================  ==========================================  =========  =========

The generator ties an array only in its ring, so an array whose middle
lies more than 20 um from the ring breaks the latch-up rule. This is not
mended: `{type n rows 16 columns 16}` of the default 4/4 units leaves N+
43.2 um from a tie and `{type n w 20 l 10 rows 1 columns 1}` 20.2 um
(checks/latchup.py in tests/latchup.test, both listed misses in
signoff/pending), and the PMOS call `{type p w 20 l 10 rows 1 columns 1}`
fails the kit deck's LU.a in a scratch sign-off run, a rule for P+ in
NWell that the own check does not judge. Such arrays need tie rows
between their unit rows.
