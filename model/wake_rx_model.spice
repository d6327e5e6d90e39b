* receiver model: the Verilog-A blocks of model/wake_chain.va, with the pins of wake_rx less the bias
* the deck gives the parameters of each block through the models amplifier, detector and slicer
.subckt wake_rx_model VDDA VSS INP INN RANGE SLICE
NAMP VDDA VSS INP INN RANGE OUTP OUTN amplifier
NDET VSS OUTP OUTN ENV REF detector
NSLC VDDA VSS ENV REF SLICE slicer
.ends wake_rx_model
