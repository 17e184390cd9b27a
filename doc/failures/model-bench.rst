Model bench: compression, tolerance and pole fit
================================================

Three faults were met while the model bench was written. Each run below is
``signoff sim signoff/klomixcore.toml model --corner tt`` on the drawn core (rf_stage, quad
and bias extracted), 2026-12-24, unless it says otherwise.

Compression placed at the input
-------------------------------
The first model applied its cubic term to the RF input, ahead of the switch, while the bench
already referred the fitted coefficient to the IF load voltage (k3 = a3 g^2 / a1^3, about
-0.17 /V^2 at tt). The two did not belong together, and the model printed a P1dB of
+9.1 dBm at tt against +0.9 dBm on the transistors. The amplifier-mode compression run at
100 MHz showed where the compression really is: the gain stays within 0.01 dB up to -6 dBm
and then clips at about 1 V of differential IF swing, so it belongs to the IF stage. An input
cubic with the coefficient referred to the input would not serve either: in conversion the IF
swing is 2/pi of the amplifier-mode swing at the same input, so it would compress about
20 log(pi/2) = 3.9 dB too early (estimated, not run). The cubic now acts on the IF load
voltage, with the coefficient referred to it. Model P1dB reads -0.35 dBm and model IIP3
+9.3 dBm at tt, beside +0.93 and +10.1 dBm on the transistors.

Numerical intermodulation in the model decks
--------------------------------------------
With ngspice's default reltol of 1e-3 the model's IIP3 at tt moved between +6.2 and
+9.3 dBm with the LO amplitude, although no term of the model depends on it that way. At
-25 dBm a tone the model's IM3 lies near -66 dBc, under the error that the default tolerance
leaves in a 200 ns transient. The model decks now run with reltol 1e-7 and vntol 1e-10;
from 1e-6 to 1e-8 the IIP3 moves 0.1 dB, and a model transient still takes about 2 s.

Pole fit on a fixed band
------------------------
The IF pole was first fitted from 10 to 300 MHz. Under the planted IF filter fault the pole
falls to 32 MHz, and that band then reaches far past it, where the later poles bend the
curve: the fit missed a point by 7.7 % and the bench refused it (run on a patched copy of
the project). The fit now takes the points down to 3 dB below the gain at 1 MHz, which
follows the pole wherever it lies. In the CI run it misses no point by more than 0.74 %
(fast_cold), and on the patched copy by 0.09 %, against the 3 % at which the fit is refused.

Smaller slips
-------------
ngspice's ``ac lin 1`` gives scalars, which cannot be indexed (``h_small[0]`` was an error),
and ``.param`` values are not vectors in a control block (``$&tone_hz``). The record reader
took only transient files with a ``time`` column; it now takes the scale's name, so the
.ac and .noise tables are read with the same checks.

Output resistance of 1 ohm
--------------------------
The model drove IFP and IFN through a fixed 1 ohm, while the followers' own differential
output impedance is 44 to 86 ohm over the corners. On the specified 2 kohm load this costs
about 0.25 dB, which the measured follower gain (taken on that load) absorbed, so the model
bench never saw it. Into 100 ohm differential and 2 pF the transistors give 5.50 dB and that
model 8.82 dB at tt; with the measured output resistance the model gives 5.10 dB (the
conversion decks of benches/model run by hand on the parameters of the tt run below,
2026-12-25). The held deck now takes the load off, measures the followers' unloaded gain and the
impedance across IFP-IFN by a test current, and the model is given both (rout is half the
differential figure). Into 500 ohm and 2 pF the model then lies 0.17 to 0.22 dB under the
transistors at every corner (``signoff sim signoff/klomixcore.toml model --samples 0``, all
five corners, 2026-12-25, rf_stage, quad and bias extracted).

A cubic fitted jointly with the gain
------------------------------------
a1 and a3 were fitted together to the held compression record, and a1 came out at 13.88 dB
where the -30 dBm gain is 13.01 dB, because the record is flat to -6 dBm and then clips: the
joint fit tilts the line to follow the clip and refers k3 to a gain that the mixer never
has. a1 is now the lowest level's gain and a3 alone is fitted. That does not make a cubic
follow a clip. The same runs put the model's P1dB 1.4 to 1.8 dB under the transistors' at
tt, slow_cold and slow_hot, and 0.35 and 1.35 dB over it at fast_hot and fast_cold. A
single odd term cannot hold both the flat part and the knee, so the model bench prints the
difference (model_p1db_error_db) at every corner and the datasheet states it; it is a
figure, not a row.
