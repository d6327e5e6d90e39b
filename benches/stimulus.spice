* bench stimulus: pickup coil, wake word field, correlator clocks

* centre-tapped coil with its tuning capacitor, off chip
* the EMF sits in series with the winding resistance, so the coil is the source impedance
.subckt coil INP INN CT ENV emf=150u frequency=125k q=20 capacitance=225p
.param inductance={1/((2*3.141592654*frequency)**2*capacitance)}
.param resistance={2*3.141592654*frequency*inductance/q}
L1 INP N1 {inductance/2}
R1 N1 E1 {resistance/2}
B1 E1 CT v={emf/2*v(ENV)*sin(2*3.141592654*frequency*time)}
B2 CT E2 v={emf/2*v(ENV)*sin(2*3.141592654*frequency*time)}
R2 E2 N2 {resistance/2}
L2 N2 INN {inductance/2}
CT INP INN {capacitance}
.ends coil

* field envelope of the wake word 0011 0101 0110 1100 (first chip first), 1 when the carrier is on
* the carrier edges take 1 us
.subckt word_field ENV start=1m chip=250u
VENV ENV 0 pwl(0 0
+ {start+2*chip} 0 {start+2*chip+1u} 1 {start+4*chip} 1 {start+4*chip+1u} 0
+ {start+5*chip} 0 {start+5*chip+1u} 1 {start+6*chip} 1 {start+6*chip+1u} 0
+ {start+7*chip} 0 {start+7*chip+1u} 1 {start+8*chip} 1 {start+8*chip+1u} 0
+ {start+9*chip} 0 {start+9*chip+1u} 1 {start+11*chip} 1 {start+11*chip+1u} 0
+ {start+12*chip} 0 {start+12*chip+1u} 1 {start+14*chip} 1 {start+14*chip+1u} 0)
.ends word_field

* 16 kHz clock behind 1 kOhm, into 50 fF of input and wiring
* A sine, not a pulse, because ngspice cuts the step tenfold after every pulse corner, which cost a
* fifth of a chain run's points for four clocks. Its rise passes 0.7 VDDD, where the correlator's
* input bridge reads a one, at delay, and it slews 90 mV/us at 1.8 V.
.subckt clock CLK VDDD VSS delay=0 period=62.5u
VCLK SRC VSS sin({vddd/2} {vddd/2} {1/period} 0 0 {(asin(0.4)-2*3.141592654*delay/period)*180/3.141592654})
RCLK SRC CLK 1k
CCLK CLK VSS 50f
.ends clock
