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

Transistor figures from `signoff run signoff/klomixcore.toml` (the clean-clone CI run of
2026-12-26), five corners,
nominal devices except the mismatch rows. All five blocks are simulated from their extracted
layouts (capacitance only); the routes between them keep estimated loads in
spice/klomixcore.spice until the top cell is drawn. Model figures come from the Verilog-A model
with the parameters that its bench measured on those transistors at each corner (same run,
and `make model`). Worst and best over the corners.

| figure | specification | transistors, worst | transistors, best | model, worst to best | status |
|---|---|---|---|---|---|
| S11, 860 to 930 MHz | -10 dB or less | -13.5 dB (slow_hot) | -34.2 dB | -13.6 to -38.8 dB | met |
| conversion gain, two tones | 3 to 10 dB, spread 3 dB or less | 7.35 to 9.86 dB | spread 2.51 dB | | met |
| conversion gain, one tone at -30 dBm | 3 to 10 dB | 7.35 dB (slow_hot) | 9.86 dB (fast_cold) | 7.23 to 9.73 dB | met |
| IIP3, two tones of -25 dBm | +5 dBm or more (stretch +9) | +9.14 dBm (slow_cold) | +15.3 dBm | +7.5 to +12.5 dBm | met, stretch met |
| IIP3, ten mismatch seeds at tt | +5 dBm or more | +10.4 dBm | +13.0 dBm | | met |
| conversion gain, ten mismatch seeds at fast_cold (recorded in doc/crossings.rst, not a sign-off row) | 3 to 10 dB | 10.17 dB | 9.29 dB | | **missed** at seeds 4 and 7 |
| input P1dB | -6 dBm or more | -0.5 dBm (slow_cold) | +1.8 dBm | -2.2 to +2.7 dBm | met |
| amplifier-mode NF, estimate | 9 dB or less (stretch 7.5) | 10.46 dB (slow_hot) | 8.42 dB | equal by construction | **missed** at tt (9.17), slow_hot, fast_hot (10.12) |
| highest HBT V_CE, 3.6 V, 125 C | 1.5 V or less | 1.372 V | 1.359 V | | met |
| supply current, tt, 3.0 V, 27 C | 6 mA or less | 5.57 mA | | | met |
| start-up settling | 5 us or less | 1.44 us | 0.81 us | | met |
| IF output impedance peaking | 1 dB or less | 0 dB | 0 dB | | met |
| IF common-mode impedance peaking, 1 pF a pin (figure) | | 0.02 dB (fast_cold) | 0 dB | | |
| model against transistors, one-tone gain | 0.5 dB or less | | | 0.15 dB (slow_cold) to 0.10 dB | met |
| model against transistors, gain into 500 ohm and 2 pF (figure) | | | | -0.21 to -0.16 dB | |
| model's P1dB less the transistors' (figure) | | | | -1.8 to +1.4 dB | |
| off current 200 us after EN falls from the on state, five corners and 3.6 V, 125 C (own rows) | 10 uA or less | 0.30 uA (fast_hot) | 0.17 uA | | met |
| highest V_CE of a conducting HBT after that power-down, 3.6 V, 125 C (own row) | 1.5 V or less | 0.344 V | 0.335 V | | met |
| lowest quad V_CE at -6 dBm (own row) | 0.3 V or more | 0.45 V | 0.64 V | | met |
| highest V_BC of Q1 and Q4, two tones (own row) | 0.45 V or less | +0.34 V (slow_cold) | -0.50 V | | met |
| IIP3 at the IF pins with 1 pF (own row) | +5 dBm or more | +10.3 dBm (slow_cold) | +16.2 dBm | | met |
| IIP3 at the IF pins with 4 pF (own row) | +5 dBm or more | +5.81 dBm (fast_cold) | +8.3 dBm | | met |
| IIP3 at the quad collectors (target) | +10 dBm or more | +11.3 dBm (slow_cold) | +19.4 dBm | | met |
| drawn blocks' loss of IIP3 at the quad collectors (own target) | 1 dB or less at tt and slow_hot | 2.29 dB (slow_hot) | 0.65 dB (tt) | | **missed** at slow_hot |

The intercept is set by the quad's switching, not by the RF stage, and the load no longer
carries it. doc/linearity.rst records the runs that showed this and the changes that
followed: a smaller LO swing (about +-90 mV a side from 173 ohm), the IF pole lowered to
190 MHz, and the core redrawn around short emitter nodes. The drawn mixer holds +10 dBm at
the quad collectors at every corner. Against the schematic it loses 0.65 dB at tt and
2.29 dB at slow_hot, where the npn13G2 cells' own metal alone costs 1.57 dB; after three
recorded attempts (doc/failures/iip3-core-attempt-1.rst to -3) that loss stays in
signoff/pending. The LO route's estimated load moves it by about 1 dB at slow_hot
(doc/failures/five-blocks-extracted.rst), so the top cell's drawn route will set it. The
followers run at 1.4 mA so that their own IM3 keeps the IF pins over +9 dBm at slow_cold.

The model's noise source is taken from the transistors' amplifier-mode `.noise`, so its
noise figure equals theirs. It drives its IF pins through the followers' measured output
resistance, so it holds its gain on another load. Its IIP3 does not follow the LO level as
the transistors' does (doc/sweep_lo.rst), so its intercept holds at 0.4 V peak-to-peak a pin
only, and its single cubic term places the compression up to 1.8 dB away from the
transistors'.

Each drawn block is also signed off alone, on its own extracted layout with the others as
schematics (`signoff run signoff/BLOCK.toml`, the same CI run):

| block | row | tt | second corner | third corner | area (LVS) |
|---|---|---|---|---|---|
| rf_stage | S11, at most -10 dB | -34.2 dB | -13.5 dB (slow_hot) | -15.1 dB (fast_cold) | 55435 um2 (384 x 144 um) |
| quad | conversion gain, 3 to 10 dB | 9.11 dB | 7.40 dB (slow_hot) | 9.87 dB (fast_cold) | 1200 um2 (36 x 34 um) |
| bias | start-up, at most 5 us | 1.10 us | 1.44 us (slow_cold) | 0.80 us (fast_hot) | 6640 um2 (132 x 50 um) |
| if_out | IF output impedance peaking, at most 1 dB | 0 dB | 0 dB (slow_hot) | 0 dB (fast_cold) | 13546 um2 (163 x 83 um) |
| lo_buffer | conversion gain, 3 to 10 dB | 9.12 dB | 7.43 dB (slow_hot) | 9.88 dB (fast_cold) | 7568 um2 (81 x 94 um) |
| all five | | | | | 84388 um2, before the routes between them and the pads |

rf_stage lies in two rows around a channel that holds the quad, so that the quad's emitter
nodes IOP and ION stay short: `make wiring` prints their wiring from the extracted cells,
18.87 fF on IOP and 17.11 fF on ION with 0.64 fF between them (2026-12-25; the datasheet's
layout notes hold the breakdown). The decoupling capacitors hold 26,600 um2 of MIM in the
RF stage. if_out mirrors its loads and filter about the CP-CN axis and interleaves its
followers and sinks; lo_buffer holds its limiting pair between tied dummies and gives LOBP and
LOBN on the edge that faces the quad. Every block passes the latch-up check, and the datasheet
(Layout) has a picture of each. The noise figure stays in signoff/pending with its best figures.
doc/failures/nf-attempt-1.rst to nf-attempt-6.rst record six attempts, one a file: R_L went
to the 10 dB gain ceiling at fast_cold (255 to 273 ohm, 0.1 dB), and the sweep of the two
micromixer levers on the drawn core (`make sweep-levers`, doc/nf_levers.rst) found no step
of R_Z = R_P or of the mirror ratio that keeps the intercept rows and targets for more than
0.16 dB. doc/failures/noise-figure.rst analyses the floor: by the noise bench's breakdown at
slow_hot (an earlier CI run of 2026-12-25, core extracted) the RF stage alone would read
9.0 dB behind a noiseless IF stage, and 9 dB needs R_Z = R_P near 11 ohm, where the
intercept is lost. The datasheet (doc/datasheet.rst)
gives every figure by corner with its source, the schematic and extracted intercepts side by
side, the model and its parameters, the curves, the layout and the area, doc/sweep_lo.rst
the LO-amplitude sweep, doc/crossings.rst the range crossings and mismatch runs, and
doc/design_review.rst the review cases.

## Commands

```
make typical    # every bench at the typical corner, every block extracted; exits with make's
                # "Error 1" because the nf row misses 9 dB, not because the set-up failed
make test       # unit tests, layout and latch-up check, then signoff run on each configuration
```

Both install the Python packages of requirements.txt first (`make setup`). The unit tests
carry one listed miss, marked xfail so that it prints without failing CI: a two-tone record
whose 900 MHz tone sits a hundredth of a bin off is accepted, because both tones stay within
0.5 dB of the intended level and in their own bins while the tone's leakage swamps the IM3
bins (tests/test_twotone.py).

Other targets:

| command | does |
|---|---|
| `make model` | OpenVAF compiles model/klomixcore.va into build/model/, then the model bench compares the model with the transistors at the five corners |
| `make sweep-lo` | IIP3 and conversion gain against LO amplitude at tt and slow_cold, transistors and model (recorded in doc/sweep_lo.rst, about 20 minutes) |
| `make datasheet` | simulates and draws the datasheet's curves, doc/curve_*.png (sweeps/datasheet.py; runs make sweep-lo first if its result is missing) |
| `make area` | device-footprint area of every block, beside the drawn areas in the datasheet |
| `make layout` | draws all five blocks with layout/core.py into build/gds/, then runs layout/latchup.py on them |
| `make pictures` | renders doc/layout_*.png from that GDS and a close-up of an rf_stage unit group (layout/render.py) |
| `make wiring` | extracts rf_stage and quad with `signoff extract` and prints the quad's emitter-node wiring against the layout's budget (layout/wiring.py; also in `make test`) |
| `make corners` | the specification rows over corners and mismatch |
| `make crossings` | each block's shortest bench at the range crossings, S11 under mismatch, the off current after a power-down, and the two-tone bench under ten seeds at fast_cold and slow_cold (recorded in doc/crossings.rst) |
| `make held-off` | the mixer held off for 20 ms after a supply ramp at fast_hot (recorded in the datasheet, Off state) |
| `make tables` | npn13G2 g_m, f_T and V_BE against current density (tables/) |
| `make sweep-levers` | the noise levers R_Z = R_P and K swept on the drawn core at the five corners, recorded in doc/nf_levers.rst (not run in CI, about 55 minutes on 8 cores) |
| `make nf-floor` | the hand model of the noise figure against R_Z = R_P at slow_hot, tabled in doc/failures/noise-figure.rst |
| `make linearity` | the two-tone runs behind doc/linearity.rst: IF loads, the held quad, a forced LO of set swing, common mode and source resistance, and the held stage's V_BC onset (not run in CI) |

## Sign-off

The project needs the `signoff` command, installed on the machine, ngspice 45, KLayout,
Magic and netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failure
stands in signoff/pending with its reason.

There are six configurations. signoff/klomixcore.toml (kind models) holds every locked row
of the whole mixer with every block extracted, the model bench, the own rows (the off current
before EN first rises and after a power-down from the on state, the V_CE of any conducting
HBT after that power-down, the quad's headroom, Q1's V_BC, the intercept with 1 pF and 4 pF
loads, a short conversion-gain check at tt, and the collectors' intercept as a target), and
four planted circuit faults: the quad's cross-coupling straightened, the bias cell's start-up
kick left open, its IBRF off switch put on the IBIF line, and the IF filter capacitor a
decade too large. signoff/rf_stage.toml, quad.toml and bias.toml (kind
analog) each judge one drawn block: zero DRC errors in the kit's deck, an LVS match, and one
row on the extracted netlist. quad.toml also plants a layout fault (qm3 and qm4 collectors
exchanged in the layout script), which its LVS must catch. signoff/if_out.toml and
lo_buffer.toml judge the other two drawn blocks in the same way. The IF filter fault patches
the schematic, and its build redraws if_out, whose script reads the capacitor's size from it.

Two rules of the specification are measured beside signoff's DRC. The wide-metal spacing is
left to signoff's DRC, whose kit deck implements the specification's widths and runs
(M1.e, M1.f and their Metal2 to TopMetal2 counterparts). Latch-up (LU.b) is not: the kit's
rule takes any p+ Activ in PWell as a tie, the npn13G2's uncontacted ring included, and
judges only MOS N+ areas as whole shapes. layout/latchup.py therefore checks that every part
of every N+ Activ outside NWell, HBT collector contacts included, lies within 20 um of a
contacted substrate tie (p+ Activ with Cont and Metal1, that Metal1 joined through metal and
vias to the GND-labelled net). A cell with no N+ area or no tie fails, and Activ on a datatype
that the check does not judge is refused. It runs on all five blocks in `make layout` and so
in CI, and LU.b stays open in signoff/pending as a 'tool:' row.

CI (`.ci/run`) installs requirements.txt and runs `make test`, which prints the open items of
signoff/pending before the sign-off runs. On a clean clone with an empty HOME, with the
locked limits beside it, it took 33 min 50 s of wall time on 8 cores (2026-12-26; 31 min 16 s
in an earlier clean-clone run of the same circuit), over the aim of 30 minutes: signoff's run of klomixcore alone took 28 minutes, in which the model
bench ran 12 to 16 minutes a corner beside the ten mismatch records. .ci/run exited 0: 257
unit tests passed with the one listed miss, all five blocks passed the latch-up check and
`make wiring` held its budgets, rf_stage, quad, bias, if_out and lo_buffer each gave SIGNOFF
PASS, and klomixcore SIGNOFF OPEN with only nf open, every block extracted. model_gain was
met at every corner (0.10 to 0.15 dB), the own rows were met, all five planted faults were
caught, and the lock compared equal. The tables above are that run's figures.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a file: rf_stage, quad, if_out, bias, lo_buffer, and the top klomixcore |
| model/ | the Verilog-A model, klomixcore.va |
| benches/ | ngspice testbenches, one per figure group; benches/model holds the model bench's decks |
| klomix/ | the measurement code the benches call after ngspice (two-tone and single-tone spectra, V_CE, start-up settling and off current, the off state after a power-down, noise by block) and the model bench (model.py) |
| layout/ | the blocks' layout script (core.py, kit.py and one file a block), the latch-up check, the wiring report, the picture renderer and the area estimate |
| tests/ | unit tests of klomix and of the latch-up check; tests/cases holds inputs written by the project, tests/faults the planted faults |
| tables/ | npn13G2 current-density tables and their generator |
| sweeps/ | recorded design sweeps (the noise levers, LO amplitude), the noise floor's hand model, the crossing configuration and the datasheet's curves |
| doc/ | datasheet and its curves, design review, crossings, sweeps, failure notes, layout pictures |
| signoff/ | sign-off configurations, the locked limits and the pending list |
