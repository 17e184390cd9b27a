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
