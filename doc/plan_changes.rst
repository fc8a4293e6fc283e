Changes to the plan
===================

1 Scope
-------

This note holds the changes that the project made to the Arnix
architecture plan while the first primitives were built. Everything not
named here stands as the plan gives it.

2 Mirror pair
-------------

2.1 Arrangement
~~~~~~~~~~~~~~~

A string (units in series) is the element of the pattern. The units of a
string share diffusion without contacts between them, and neighbouring
strings in a row share a contact. Contacts along a row alternate between
drain and the common source, so a drain contact can only join two strings
of the same device. The pattern is given as rows of the letters A and B,
and the generator refuses a row in which A and B would meet at a drain.

With three strings a device (M1 and M2 of the clamped mirror), no
arrangement on a full grid of strings puts both centroids at one point,
because each device holds an odd count. The default pattern is therefore
the 3 by 2 arrangement given in the following table (row 1 at the
bottom).

========  =======  =======
Row       Left     Right
========  =======  =======
3         A        B
2         B        A
1         A        B
========  =======  =======

Both centroids lie on the middle row, and they are one third of a string
pitch apart along the rows (about 10.3 um for 2.5/10 units). A linear
gradient along the rows is therefore not cancelled. The generator accepts a
pattern whose centroids lie at most half a string pitch and half a row
pitch apart, and refuses any other.

2.2 Dummies
~~~~~~~~~~~

Each row ends in one dummy gate at both ends (the count is a parameter,
0 to 2). A dummy's gate and both of its diffusion sides are strapped in
Metal1 to the net of the terminal beside it, so the dummy is a shorted
device with zero gate-source voltage. It is left out of the schematic, and
LVS drops it as a shorted device.

2.3 Routing
~~~~~~~~~~~

Below each row run three Metal2 lines (S, DA and DB), reached by Metal1
columns from the diffusion contacts. Above each row the poly of each
string is joined in one strip with a poly contact, and its Metal1 bar
reaches the Metal2 line of its gate (GA or GB). Metal3 trunks join the
lines of each net, the gates on the left and the diffusion nets on the
right. The ports are labelled on the Metal3 trunks, and the bulk B on the
guard ring.

3 Clamped mirror
----------------

3.1 Clamp offset
~~~~~~~~~~~~~~~~

The clamp error row runs without mismatch, but the mismatch of the input
pair, the fold sources and the load mirror moves IN away from VCLAMP. An
own row, clamp_offset, therefore holds the signed V(IN) - VCLAMP within
5 mV at the mean plus and minus three sigma of 40 mismatch samples, at
Iin of 1 nA, 1 uA and 10 uA. The sizing script must give the whole
amplifier an offset budget. The default diff_pair (at least 141 um2 a
device, 2.5 mV at three sigma alone) leaves about 4.3 mV, added in
quadrature, for the fold sources and the load mirror, referred to the
input.

3.2 Gain law of the model
~~~~~~~~~~~~~~~~~~~~~~~~~

The exponential law A_i = exp((VG2 - VG1)/(n U_T)) holds only in weak
inversion, and M1 and M2 (W/L = 0.25) leave it above a few tens of
nanoamperes. The Verilog-A model must therefore use a current law valid
from weak to strong inversion, be compared with the transistors at 10 nA
and 8 uA with VG2 above VG1, and the datasheet must state the range of the
exponential law.

4 Weight column
---------------

After a sum of zero, M1 carries only leakage, and only the first selected
cell can recharge C_A when SRC must fall. The column will feed a standing
current of about one unit into IN and subtract its copy at OUT, so that
the mirror never idles. An own row, idle_settle, holds the settling of a
single-cell read after 100 us at a sum of zero to the same 1000 ns as the
back-to-back read.
