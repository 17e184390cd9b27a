.subckt klomixcore VCC GND EN RFIN LOP LON IFP IFN

xrf RFIN IOP ION IBRF GND rf_stage
xquad IOP ION LOBP LOBN CP CN GND quad
xif VCC CP CN IFP IFN IBIF GND if_out
xbias VCC EN IBRF IBLO IBIF ENABLE GND bias
xlo VCC LOP LON LOBP LOBN IBLO ENABLE GND lo_buffer

* estimated wire loads of the routes between blocks
* 0.1 fF/um of Metal2 over substrate. Wiring inside rf_stage, quad and bias comes from
* their extracted layouts.
xwrf RFIN GND cparasitic c=15f
xwiop IOP GND cparasitic c=20f
xwion ION GND cparasitic c=20f
xwlobp LOBP GND cparasitic c=30f
xwlobn LOBN GND cparasitic c=30f
xwcp CP GND cparasitic c=20f
xwcn CN GND cparasitic c=20f
xwibrf IBRF GND cparasitic c=10f
xwiblo IBLO GND cparasitic c=10f
xwibif IBIF GND cparasitic c=10f
xwenable ENABLE GND cparasitic c=10f

.ends klomixcore
