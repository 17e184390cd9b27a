Held on state after a power-down
================================

Symptom
-------
With EN stepped from 1.2 V to 0 V after the mixer had settled on, the mixer kept drawing
a few hundred microamperes at 3.6 V and 125 C, and Q1 and Q4 conducted at over 2.3 V of
V_CE. The power-down bench (benches/powerdown.sp, every block extracted, ``signoff sim
signoff/klomixcore.toml powerdown --corner tt,slow_cold,slow_hot,fast_cold,fast_hot
--samples 0``, which also runs the 3.6 V, 125 C set of its rows, 2026-12-25) read 200 us
after EN fell:

=========================== ============= ================ ===============================
condition                   supply (uA)   IBRF (V)         highest V_CE, V_BE over 0.3 V
=========================== ============= ================ ===============================
fast_hot (ff, 3.6 V, 125 C) 315.3         1.227            2.36 V (Q1)
tt, 3.6 V, 125 C            232.0         1.221            2.37 V (Q1)
ss, 3.6 V, 125 C            151.6         1.210            2.38 V (Q1)
tt, slow_cold, slow_hot,    0.25 to 0.52  0.77 to 1.30
fast_cold
=========================== ============= ================ ===============================

The held current did not decay (316.2, 315.5, 315.4 and 315.3 uA at 5, 20, 50 and 200 us
at fast_hot). The mixer also reached the state without ever being on. With EN held at 0 V
from a 10 us supply ramp at fast_hot (``make held-off``, sweeps/off_state/held_off.sp,
every block extracted, 2026-12-25), it drew 0.29 uA at 1 and 5 ms and 0.30 uA at 10 ms while IBRF crept up on leakage (0.05, 0.16
and 0.35 V), and at 13.2 ms it latched into the same 315.3 uA.

The start-up bench's off current had passed, because it is read over the 0.5 us before EN
first rises, about 2 us after the supply comes up, long before leakage charges IBRF. No
bench powered the mixer down, and the V_CE row runs with EN high only.

Cause
-----
With EN low the bias cell turns its PMOS outputs off, but nothing held IBRF, the base line
of Q1 and Q4 with its 30 pF of decoupling. The LO buffer's off switch lets its loads pull
LOBP and LOBN to VCC, so the quad holds IOP and ION near VCC - V_BE, and Q1 and Q4 see
1.75 V of V_CB in the held state at fast_hot. At 125 C their collector-base avalanche
current then leaves through the base into IBRF, the bias branch QZ1/QZ2 carries it, and the
translinear loop mirrors it tenfold back into Q1 and Q4, which feeds the avalanche. The loop has a stable
state with IBRF near 1.2 V.

Fix
---
An NMOS in the bias cell (xmoff_ibrf, 1 um by 1 um) holds IBRF at ground while EN is low,
beside the switches that already hold the cell's own lines. Its gate comes from an inverter
of ENABLE of its own (xmhold_n, xmhold_p). The cell was redrawn with the switch and the
inverter's NMOS in its NMOS row, the inverter's PMOS at the end of its PMOS strip and one
Metal3 track more between them, and ``signoff run signoff/bias.toml`` passed on it (DRC, LVS
and the start-up row: 1.10, 1.44 and 0.80 us at tt, slow_cold and fast_hot).

The same bench after the fix, 200 us after EN fell (``signoff run signoff/klomixcore.toml``
in the clean-clone CI run of 2026-12-26, every block extracted):

=========================== ============= ================ ===============================
condition                   supply (uA)   IBRF (V)         highest V_CE, V_BE over 0.3 V
=========================== ============= ================ ===============================
fast_hot (ff, 3.6 V, 125 C) 0.30          0                0.343 V (LO buffer pair)
tt, 3.6 V, 125 C            0.26          0                0.335 V (LO buffer stack)
ss, 3.6 V, 125 C            0.25          0                0.344 V (LO buffer stack)
tt, slow_cold, slow_hot,    0.17 to 0.23  0
fast_cold
=========================== ============= ================ ===============================

Held off for 20 ms from the supply ramp at fast_hot (``make held-off``, every block
extracted, 2026-12-25), the mixer drew
0.29 uA throughout (0.31 uA at most after the first 100 us) with IBRF at 6 uV. The own rows
idd_powerdown, idd_powerdown_hot and vce_powerdown keep the case in CI, and the planted fault
ibrf_switch_astray (the switch's drain on IBIF) checks that idd_powerdown_hot catches a
floating IBRF. Every figure of the datasheet's corner, model and parameter tables kept its
printed digits except the start-up times, which rose by 0.01 to 0.02 us, the off current
before EN first rises (0.17 to 0.18 uA at slow_cold, 0.53 to 0.54 uA at fast_cold), and the
mismatch figures, whose ten seeds draw other values once the bias cell holds three devices
more.

Convergence
-----------
The first cut gated the switch from the level shift's disable line, which only a 0.5/60 um
PMOS pulls up. With it, the whole mixer's operating point at ff, 3.6 V and 125 C stopped on
"timestep too small" in two held LO states: the op bench's minus state and the model bench's
quad-steering state (LO pins 5 mV apart). Without the switch, or with its gate grounded, both
converged. The operating point in those states proved sensitive to small changes: with the
disable-gated switch it converged at some gmin values and not at others, a .nodeset of IBRF
and disable helped at one value and not at another, and later a 1 Gohm resistor from IBRF to
ground in place of the switch made the model bench's state fail as well. Trials on the
extracted netlist with the inverter added by hand converged in the op bench at all six gmin
values tried (1e-12 to 5e-11) and in the model bench's state at six of eight gmin and rshunt
values, against four of six and three of eight with the disable gate. So the switch has its
own inverter.

With the inverter drawn, two runs still stopped: the model bench's quad-steering state at
fast_hot and the power-down bench's turn-off at slow_cold. Both decks now run with
pivrel=1e-2, which converged in both and in seven of eight gmin and rshunt values tried on
the former. Where both settings converged the figures did not move: 6.92938 mA for the held
deck's first operating point at fast_hot, and the power-down off currents at the other four
corners (0.1896, 0.1871, 0.2270 and 0.2972 uA).

Every trial in this section was a hand run of a deck that ``signoff sim`` had written
(every block extracted, 2026-12-25), with one option or one netlist line changed at a time.

The power-down bench steps EN in 100 ns and runs with trtol=0.5. With the default trtol and
a 10 ns edge, ngspice stopped on "timestep too small" at several corners as the RF stage and
the LO buffer turned off. A 10 ns maximum step, with a 1 us edge and the default trtol, also
converged and gave the same held current at tt, 3.6 V and 125 C (231.95 uA), but took
2 minutes a run in place of about 15 s. The off currents include the 0.1 nS from every node
to ground that rshunt adds to the deck.
