LO buffer edges too slow with two stages
========================================

Symptom
-------
A first buffer with an input pair at VCC - 0.55 V driving the output pair through a divider
gave 170 to 190 ps edges at the quad bases at 1.38 mA, against the 100 ps that the quad needs.

Cause
-----
The input pair's 3 kohm load drove the output pair's Miller capacitance (about 40 fF).
Speeding it up needed more than the 1.5 mA budget.

Fix
---
One limiting pair is driven straight from the pins through 4 kohm rsil bypassed by 200 fF,
with a 25 uA PTAT sink at each base for the level shift. The 50 ohm and 2 pF source drives
the bases directly. Edges are 26 to 85 ps on every corner, from a schematic testbench of the buffer alone
driving the quad, which was run while designing and is not kept in the project.

Related slips on the way, each replaced:

* A divider level shift from the pins to the stack node drew its current through the
  self-bias resistor, and the self-bias drop reached 1.07 V at 3.6 V, 125 C.
* An equal divider (slope 0.5) over a one-unit diode stack put V_LOCM at 2.77 V at 3.6 V,
  125 C, outside the 2.50 to 2.69 V window, because the stack voltage rose about 0.28 V with
  its own current. The divider is weighted 0.42 to VCC with two units a diode.
* Cross-coupled neutralising capacitors and a differential resistor across the outputs both
  slowed the edges and were removed.
