Bias cell slips
===============

These were met in a schematic testbench of the bias cell alone, run while designing and not
kept in the project.

Resistor length given as a parameter
------------------------------------
Writing the PTAT resistor length as ``l={rlen}u`` inside the subcircuit did not give
micrometres, so the resistor came out far too large and the cell ran near an eighth of its
current with the start-up half on. The length is now written as a plain value.

Slow mirror
-----------
With 8/4 um mirror units the gate line was large and the start-up pull-down weak, and
the cell took 1.35 us to settle at slow_hot. Units of 4/2 um and a 0.5/2 um kick device
settle in 0.30 us or less, with the supply sensitivity rising from 0.4 % to 0.6 %.

Floating base line when off
---------------------------
At slow_hot the first operating point with EN low failed, with NaN on the HBT thermal nodes.
An NMOS now holds the base line low when the cell is off.

IBRF units off the reference's centre
-------------------------------------
In the drawn mirror row seven IBRF units stood left of the reference and six right of it,
so their centroid lay 4.41 um left of the reference's centre, while IBLO and IBIF were
centred. Thirteen units cannot share the centre of an even group of four reference units.
One IBRF unit now stands between the two mirror units (C M R M C) and the two halves
mirror each other about it, so IBRF, IBLO and IBIF are all centred. The offsets follow from
the row order at the 3.1 um unit pitch.

PTAT segments without end dummies
---------------------------------
The outer PTAT segments (xr1 and xr8) had a neighbour on one side only. A tied dummy segment
of the same size, both heads on GND, is now drawn at each end of the row and written into
the schematic. The cell's current did not move: the start-up bench of the whole mixer at tt
(``signoff sim`` of the mixer configuration, bias extracted, if_out and lo_buffer schematic)
gives 5.5372 mA of supply current before and after the change.
