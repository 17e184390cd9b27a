# klomixcore

klomixcore is a double-balanced receive mixer for sub-GHz ISM radios on IHP SG13G2, built
with npn13G2 HBTs. Its input stage is Gilbert's tee-padded micromixer: a common-base device
and an emitter-degenerated current mirror, padded with R_Z = R_P, which holds a 50 ohm input
over the whole signal swing where a differential pair would compress. A four-HBT quad
switches the RF current, a resistive load with a first-order IF filter takes it, and emitter
followers drive the IF pins. A PTAT cell biases every block and a limiting buffer drives
the quad. The design holds its figures from -40 to 125 C and 2.7 to 3.6 V.

```
 VCC ──┬──────────────┬───────────────────────────────┬───────────────┐
       │        if_out: R_CM, R_L, R_L, C_IF ─► followers, hv NMOS sinks ─► IFP, IFN
 LOP ─┐│                                              │
 LON ─┴ lo_buffer ─► LOBP, LOBN ─► quad QM1..QM4 ◄── CP, CN
        (limiting, CM tracks VCC)   ▲ IOP    ▲ ION
 RFIN ─ R_Z ─► rf_stage: Q1 common base       │   Q2 diode, Q3 mirror, Q4 cascode,
                                              │   QZ1/QZ2 bias branch, decoupling
 EN ─► bias: delta-V_BE PTAT cell with start-up ─► IBRF, IBLO, IBIF
```

## Ports

| port | function |
|---|---|
| VCC, GND | supply, 2.7 to 3.6 V; GND is also the substrate |
| EN | on at 1.0 V or more, off at 0.3 V or less; may sit at VCC or above it while VCC ramps |
| RFIN | single-ended RF input, 50 ohm, biased inside at about one V_BE; AC-couple the driver |
| LOP, LON | differential LO, self-biased inside; AC-couple the driver. 0.4 V DC across the pins holds the quad in one state (amplifier mode) |
| IFP, IFN | differential IF output near VCC - 1.1 V, for 2 kohm in parallel with 2 pF |

## Results

Schematic simulations from `signoff run signoff/klomixcore.toml --only spec` (2026-12-23),
five corners, nominal devices except the mismatch rows. Worst and best over the corners.

| figure | specification | worst | best | status |
|---|---|---|---|---|
| S11, 860 to 930 MHz | -10 dB or less | -13.5 dB (slow_hot) | -36.4 dB | met |
| conversion gain, two tones | 3 to 10 dB, spread 3 dB or less | 8.01 to 9.53 dB | spread 1.52 dB | met |
| IIP3, two tones of -25 dBm | +5 dBm or more (stretch +9) | +7.4 dBm (fast_cold) | +10.4 dBm | met, stretch missed |
| IIP3, ten mismatch seeds at tt | +5 dBm or more | +8.6 dBm | +11.0 dBm | met |
| input P1dB | -6 dBm or more | -1.3 dBm (slow_cold) | +1.5 dBm | met |
| amplifier-mode NF, estimate | 9 dB or less (stretch 7.5) | 10.4 dB (slow_hot) | 8.5 dB | **missed** at tt (9.2), slow_hot, fast_hot |
| highest HBT V_CE, 3.6 V, 125 C | 1.5 V or less | 1.405 V | 1.402 V | met |
| supply current, tt, 3.0 V, 27 C | 6 mA or less | 5.53 mA | | met |
| start-up settling | 5 us or less | 1.37 us | 0.74 us | met |
| IF output impedance peaking | 1 dB or less | 0 dB | 0 dB | met |
| model against transistors | 0.5 dB or less | | | not built |

The noise figure stays in signoff/pending with its best figures; doc/failures/noise-figure.rst
records the three attempts. The datasheet (doc/datasheet.rst) gives every figure by corner.

## Commands

```
make typical    # every bench at the typical corner
make test       # the unit tests, then signoff run on each configuration in signoff/
```

Also `make tables` (npn13G2 g_m, f_T and V_BE against current density, tables/), `make
corners` (the specification rows over corners and mismatch) and `make sweep-rz` (the R_Z = R_P
sweep recorded in doc/rz_sweep.rst).

## Sign-off

The project needs the `signoff` command, installed on the machine, and ngspice 45 with the
IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is a
sign-off. `SIGNOFF OPEN` means that every failure stands in signoff/pending with its reason.
CI (`.ci/run`) installs numpy and pytest and runs `make test`, which prints the open items of
signoff/pending before the sign-off runs. On a clean clone with an empty HOME it took 10 min
38 s of wall time on 8 cores (2026-12-23, verdict SIGNOFF OPEN with function_tt met), against
an aim of 30 minutes. `make tables` also needs matplotlib.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a file: rf_stage, quad, if_out, bias, lo_buffer, and the top klomixcore |
| benches/ | ngspice testbenches, one per figure group |
| klomix/ | the measurement code the benches call after ngspice (two-tone and single-tone spectra, V_CE, start-up settling, noise by block) |
| tests/ | unit tests of klomix; tests/cases holds inputs written by the project, tests/faults the planted faults |
| tables/ | npn13G2 current-density tables and their generator |
| sweeps/ | recorded design sweeps |
| doc/ | datasheet, design review, failure notes |
| signoff/ | sign-off configuration, the locked limits and the pending list |
