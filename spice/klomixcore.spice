.subckt klomixcore VCC GND EN RFIN LOP LON IFP IFN

xrf RFIN IOP ION IBRF GND rf_stage
xquad IOPQ IONQ LOBP LOBN CP CN GND quad
xif VCC CP CN IFP IFN IBIF GND if_out
xbias VCC EN IBRF IBLO IBIF ENABLE GND bias
xlo VCC LOP LON LOBP LOBN IBLO ENABLE GND lo_buffer

* estimated wire loads of the routes between blocks, until a top cell draws them. Wiring
* inside every block comes from its extracted layout. Unless said otherwise a route is taken
* as 0.1 fF/um of Metal2 over substrate.
* rfin: about 150 um from the pad to the tee's outer head
xwrf RFIN GND cparasitic c=15f

* the quad sits in rf_stage's channel (layout/rf_stage.py, placement), where its IOP strap
* ends 2.1 um below rf_stage's IOP bus and its ION strap 3.9 um above the ION bus. Each is
* a 0.4 um Metal3 stub, 0.067 fF/um with the kit's extraction coefficients, and a via stack
* to the quad's Metal4 strap.
xwiop IOP GND cparasitic c=0.2f
xwion ION GND cparasitic c=0.3f

* the same stubs' resistance, 0.088 ohm/sq of Metal3 and two 9 ohm Via3 cuts in parallel,
* drawn as resistors so that the benches can read each quad side's emitter current
rwiop IOPQ IOP 5.0
rwion IONQ ION 5.4

* lo: about 100 um from lo_buffer's output edge to the quad's lo spines in the channel
xwlobp LOBP GND cparasitic c=10f
xwlobn LOBN GND cparasitic c=10f

* collectors: about 50 um from the quad's collector spines across rf_stage's upper row to
* if_out's CP and CN pins on its lower edge
xwcp CP GND cparasitic c=5f
xwcn CN GND cparasitic c=5f

* bias lines and enable: about 100 um each from the bias cell to the blocks
xwibrf IBRF GND cparasitic c=10f
xwiblo IBLO GND cparasitic c=10f
xwibif IBIF GND cparasitic c=10f
xwenable ENABLE GND cparasitic c=10f

.ends klomixcore
