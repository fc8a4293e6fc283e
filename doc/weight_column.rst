Weight column
=============

1 Design
--------

The weight column holds 16 one-bit weight cells on one bitline, which is
the input IN of a clamped mirror (*Clamped mirror*). A cell that holds a
one and whose read wordline is high adds one unit current to the
bitline, and the mirror copies the bitline current to OUT while it holds
the bitline at VCLAMP. The column is built of the 3.3 V devices of IHP
SG13G2 (sg13_hv_nmos and sg13_hv_pmos) and the kit's MIM capacitors of
the mirror, and holds no ideal element.

Each cell stores its bit in a latch of two cross-coupled inverters,
written from the write bitlines WBL and WBLB through two NMOS access
devices while its write wordline is high. Its read branch is a PMOS unit
source in series with two PMOS switches into the bitline: the upper
switch conducts while the cell holds a one, the lower while its read
wordline is high. The unit sources take their gate voltage VBP from a
replica of the read branch fed with the reference current at the pin
IREF, so a unit carries the reference current at every corner. One more
unit feeds a standing current into the bitline at all times, so that the
mirror never idles, and a matched unit feeds the same current into OUT,
so that OUT carries the cells' sum alone. Inverters at the block's edge
drive the wordlines and the write bitlines from 0/3.3 V logic pins.

A wordline sequencer in Verilog (blocks/weight_column/sequencer.v)
writes and reads the cells. It runs a pattern test by itself after
reset, and in MAC mode writes a weight word and then applies read
vectors.

The schematic is blocks/weight_column/weight_column.spice, typed out by
blocks/weight_column/netlist.tcl, which copies the clamped mirror's
schematic into it. The column has no layout yet, so every result below
is of the schematic. The column's details and their reasons are given
in *Changes to the plan* (Section 4), and the findings of its reviews in
*Design review* (Sections 9 and 10).

2 Pins
------

The column has the following pins. Every digital pin takes 0/3.3 V
logic; its inverter switches at about 1.5 V.

=========  =========  ==================================================================
Pin        Direction  Function
=========  =========  ==================================================================
OUT        output     the cells' sum, one reference current a cell read as one, into
                      the pin; the load holds it at VCLAMP (2.20 V)
IREF       bias       reference current drawn out of the pin, 500 nA nominal and at most
                      528 nA, so that 16 units and the standing current stay under
                      9 uA; the pin sits at VDD - V_SG of a unit, 2.37 V to 2.63 V
VG1, VG2   bias       gates of the mirror's M1 and M2, 2.54 V; VG2 must equal VG1,
                      because the standing current cancels at OUT only at unity gain
VCLAMP     bias       clamp voltage of the bitline, 2.20 V
IBIAS      bias       bias current of the mirror, 1 uA into the pin
WD         input      write data; WBL follows WD and WBLB its inverse
WWL0-15    input      write wordlines, active high, one at a time
RWL0-15    input      read wordlines, active high
VDD        supply     3.3 V
VSS        supply     ground and substrate
=========  =========  ==================================================================

The block draws the mirror's supply (*Clamped mirror*, Section 4), the
replica's reference current, and one unit each for the standing
current and its copy at OUT.

3 Devices
---------

The following table gives the devices of one cell, the drivers and the
bias. Sizes are W/L in um of one finger.

=====================  ======  ================  ==========================================
Device                 Type    Size              Function
=====================  ======  ================  ==========================================
Latch pull-downs       nmos    1/0.45            cross-coupled with the pull-ups
Latch pull-ups         pmos    0.3/1             long and narrow, so that a write wins
Access devices         nmos    1/0.45            Q to WBL and QB to WBLB while WWL is high
Unit source            pmos    2 fingers of 2/4  one unit of the unit_array primitive
Bit switch             pmos    1/0.45            gate on QB, on while the cell holds one
Wordline switch        pmos    1/0.45            gate on RWLB, on while the cell is read
Replica                pmos    one read branch   both switches on, diode-connected at IREF
Standing sources       pmos    two read branches both switches on, into IN and into OUT
Inverters              n/p     1/0.45, 2/0.45    two for each WWL, one for each RWL, two
                                                 for WD
=====================  ======  ================  ==========================================
