* centre-tapped pickup coil for .ac and .noise, off chip
* the EMF is a plain source in series with the winding resistance, so .noise can name it
.subckt tank INP INN CT frequency=125k q=20 capacitance=225p
.param inductance={1/((6.283185307*frequency)**2*capacitance)}
.param resistance={6.283185307*frequency*inductance/q}
L1 INP N1 {inductance/2}
R1 N1 CT {resistance/2}
VEMF CT E2 dc 0 ac 1
R2 E2 N2 {resistance/2}
L2 N2 INN {inductance/2}
CTUNE INP INN {capacitance}
.ends tank
