nf, attempt 6: the mirror scaled, with the ION feed
===================================================

What changed
------------
Q3 and Q4 were given 12 and 14 units against Q2's 10 (K = 1.2 and 1.4), and (K - 1) I_Z was
fed into ION from VCC, so that each quad side still carries I_Z. The signal at the collectors
rises by (1 + K)/2, so R_L was lowered by 2/(1 + K) (248 and 228 ohm) with the IF capacitors
raised by as much, which holds the gain at the 10 dB ceiling and the pole where it is. The
feed is an ideal source set to 10 (K - 1) times QZ2's leg current through a 0.16 Hz low-pass,
with no noise and no capacitance of its own, so these points bound the lever from above. The
plan's PMOS source, switched by EN and with its gate filtered, was not built.

Figures
-------
rf_stage (with the added units and the feed), bias, if_out and lo_buffer from their
schematics, quad extracted, nominal devices. K = 1.0 is the same set-up with the circuit as
it stands. Noise figure in dB, intercepts in dBm, the ION pair's lowest emitter current over
the two-tone record at slow_cold in mA:

===== ===== ======== ======== =========== =========== =========== =========== ========
K     NF tt NF       NF       IIP3 2 pF   IIP3 4 pF   IIP3 4 pF   IIP3 core   ION min
            slow_hot fast_hot slow_cold   slow_cold   fast_cold   slow_cold   slow_cold
===== ===== ======== ======== =========== =========== =========== =========== ========
1.0   9.17  10.46    10.12    +8.99       +5.90       +5.70       +11.57      0.16
1.2   8.99  10.25    9.93     +7.94       +5.29       +5.39       +10.46      0.10
1.4   8.83  10.07    9.76     +6.48       +4.36       +4.94       +8.53       0.05
===== ===== ======== ======== =========== =========== =========== =========== ========

K takes 0.2 dB off at 1.2 and 0.4 dB at 1.4, at every corner, less than the review's noise
cancelling was expected to give, because the gain ceiling takes back R_L. The ION pair starves
as the plan's case 15 expected (0.05 mA at K = 1.4 against 0.16 mA at K = 1), and the IF pins'
intercept falls with it: at 1.4 the 4 pF row misses +5 dBm at slow_cold and fast_cold, and at
1.2 the 4 pF row keeps 0.3 dB at slow_cold and the +9 dBm stretch row is missed there
(+7.94 dBm). Q4's highest V_CE over the two-tone record stays at 1.34 V or under at every point.

Per dB of intercept given up, K buys less than R_Z = R_P (doc/failures/nf-attempt-5.rst: 19 ohm
takes 0.16 dB off at slow_hot and keeps every row). A built feed would also add its own noise,
and each extra Q4 unit about 1.9 fF on ION (Design review of the plan, Third phase, case 17),
which these bounds leave out. The lever was not built.

The run
-------
``make sweep-levers`` (sweeps/nf_levers.py) on 2026-12-25, the K points of doc/nf_levers.rst.

The figures above are from the sweep's run of the same day before every mixer deck shunted
its nodes (doc/failures, Simulation set-up failures). The table in doc/nf_levers.rst is the
rerun with the shunts; where both runs gave a figure they agree within 0.08 dB, and the rerun
still found no operating point in six of its runs at fast_hot or at 125 C, which read failed
there.
