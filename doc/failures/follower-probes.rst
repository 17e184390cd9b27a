Follower probes lost when if_out is extracted
=============================================

Symptom
-------
A trial of the whole mixer with if_out extracted (a copy of the mixer's configuration with
if_out given its layout and ``parasitics = "c"``) measured none of the two-tone rows:
``signoff sim CONFIG twotone --corner tt --samples 0`` reported every row as not measured,
because ngspice stopped on the follower probes ``@q.xdut.xif.xqfpa.qnpn13g2[ic]`` to
``xqfnd`` ("RHS invalid") and signoff takes a run with errors as giving no value. The
conversion bench, which has no such probe, ran.

Cause
-----
The four followers of a side share every terminal (VCC, CP or CN, IFP or IFN, GND), so LVS
matches them as one parallel group and cannot pair a drawn unit with a schematic name. The
extracted units keep Magic's numbers (X65 to X72). The Q1 units of the RF stage keep their
names only because each has its own emitter net, and no wiring can tell the followers apart
without a change to the circuit.

Fix
---
The two-tone bench no longer names a follower. Each side's follower emitter current is the
load's current, read through a 0 V source in series with the bench's load, plus the sinks'
current, which a replica sink unit in the bench gives when its gate follows IBIF and its drain
the pin (28 times the replica's current). On the schematic, where the old probes still
worked, the two ways agree: at tt the lowest follower current reads 1.091 mA at 2 pF
(1.09 mA by the probes), 1.250 mA at 1 pF and 0.909 mA at 4 pF, and the mean 1.484 mA
(``signoff sim signoff/klomixcore.toml twotone --corner tt --samples 0``, 2026-12-25,
rf_stage, quad and bias extracted). Under mismatch the replica takes its own draw, so the
figure then carries the sinks' mismatch, about a percent of the sink current.

With the follower lines left out of a copy of the deck, the trial ran. The table sets its
figures at tt beside the mixer's own configuration, where if_out is simulated from its
schematic (``signoff sim signoff/klomixcore.toml conversion`` and ``twotone --corner tt
--samples 0``, same day). rf_stage, quad and bias are extracted in both.

.. list-table::
   :header-rows: 1

   * - figure
     - if_out extracted
     - if_out schematic
   * - conversion gain, conversion bench (dB)
     - 9.070
     - 9.093
   * - IIP3 at the IF pins, 1 / 2 / 4 pF (dBm)
     - +14.11 / +11.31 / +6.95
     - +13.85 / +11.21 / +6.88
   * - core IIP3 at CP-CN, 1 / 2 / 4 pF (dBm)
     - +16.47 / +16.51 / +16.51
     - +16.72 / +16.62 / +16.55
   * - supply current (mA)
     - 5.567
     - 5.567

The extracted block adds 12.4 fF from CP and 18.9 fF from CN to ground and 9.5 fF between
them (CN carries C_IF's bottom plate). The schematic's lowest follower current at 2 pF is
1.09 mA of 1.48 mA, which the extracted trial cannot print.
