Decoupling capacitors over the MIM area limit
=============================================

Symptom
-------
A probe cell holding the RF stage's 30 pF base-line capacitor as one cap_cmim of 141 x
141 um failed the kit's DRC on MIM.g (at most 5625 um2 of MIM per device). Gate contacts,
the pmosHV well tie and the TopVia1 connection of the same probe passed.

Cause
-----
The schematic gave each decoupling capacitor as one device, larger than one MIM device may
be.

Fix
---
The schematic now repeats units under the limit: four of 70.5 x 70.5 um for the 30 pF on
the base line and two of 58 x 58 um for the 10 pF on node B. S11 at tt and slow_hot was
unchanged to 0.01 dB (s11 bench, schematic).
