Core intercept with every block extracted
=========================================

With if_out and lo_buffer drawn, the mixer's configuration simulates all five blocks from
their extracted layouts, and the estimated loads that stood for wiring inside if_out and
lo_buffer left spice/klomixcore.spice. The LO route went from 30 fF a line (which had
counted the buffer's own wiring as well) to 10 fF, and the collector routes from 20 to
5 fF. Every locked row but nf stayed met, but the intercept at the quad collectors fell at
slow_hot from +13.34 dBm (the earlier CI run, rf_stage, quad and bias extracted) to
+12.73 dBm (``signoff run signoff/klomixcore.toml``, 2026-12-25).

Cause
-----
The two-tone deck of that run at slow_hot was rerun by hand with one change at a time
(ngspice on copies of its run folder, post-processed by klomix.twotone, 2026-12-25):

============================================  =============  ==============
variant at slow_hot, 2 pF                     IIP3 CP-CN     IIP3 IF pins
============================================  =============  ==============
as run: all extracted, LO 10 fF, CP 5 fF      +12.73         +15.33
LO route back to 30 fF                        +13.76         +13.80
collector routes back to 20 fF                +12.72         +15.37
lo_buffer schematic, LO 30 fF                 +13.24         +14.42
if_out schematic, collectors 20 fF            +12.71         +14.92
both schematic, LO 30 fF, collectors 20 fF    +13.23         +14.11
============================================  =============  ==============

if_out's extraction and the collector routes move the core's intercept by 0.02 dB at most.
The drawn lo_buffer adds 0.52 dB against its schematic at equal route load. The LO route's
estimate alone moves it by 1.03 dB: the lighter LO line gives sharper edges at the quad
bases, and the quad's emitter nodes dip deeper at each crossing, which is the mechanism
that sets the core's IM3 (Linearity of the core). At the IF pins the same change raises the
intercept by 1.5 dB, because there the followers' own IM3 adds to the core's.

Fix
---
None in the circuit. The schematic, run with the same route estimates (``signoff sim
signoff/klomixcore.toml twotone --corner tt,slow_hot --schematic --samples 0``), reads
+16.92 and +15.01 dBm, so the drawn blocks now lose 0.65 dB at tt and 2.29 dB at slow_hot;
the own item iip3_core_layout_loss stays open with these figures. The LO route's real
capacitance is a figure of the top cell: a route near 10 fF keeps the +10 dBm target with
2.7 dB to spare at slow_hot, and a heavier one raises the core's intercept and lowers the
IF pins'.
